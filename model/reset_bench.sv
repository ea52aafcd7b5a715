// RST_N at every clock and half clock of reads and writes, counting sequencer outputs left unknown.
`timescale 1ps / 1fs

module reset_bench;
  localparam real PERIOD = 2500.0;          // ps
  localparam int OUTPUTS = 33;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        req = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  row = '0;
  logic [1:0]  col = '0;
  logic [3:0]  din = '0;
  logic [3:0]  rdata = '0;

  wire         ready;
  wire  [3:0]  dout;
  wire         dvalid;
  wire  [15:0] wl_sel;
  wire         eq;
  wire         sae;
  wire  [3:0]  csel;
  wire         wen;
  wire  [3:0]  wdata;

  sequencer dut (.*);

  always #(PERIOD / 2.0) clk = !clk;

  int seed = 20261224;
  int unknowns = 0;
  int resets = 0;
  int failures = 0;
  logic watching = 1'b0;
  logic requesting = 1'b0;
  logic [OUTPUTS - 1:0] seen;               // outputs found unknown in this reset

  function automatic int pick(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // random but known data on every input the sequencer samples
  always @(negedge clk) begin
    rdata = pick(16);
    if (!requesting) we = pick(2);
    row = pick(16);
    col = pick(4);
    din = pick(16);
  end

  // OUTPUT CHECK
  // Each output is sampled a quarter period after every edge while a reset is watched.
  always @(clk) begin
    logic [OUTPUTS - 1:0] outputs;
    #(PERIOD / 4.0);
    outputs = {ready, dout, dvalid, wl_sel, eq, sae, csel, wen, wdata};
    if (watching)
      for (int index = 0; index < OUTPUTS; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) seen[index] = 1'b1;
  end

  task automatic close_watch(input string name);
    int count;
    count = 0;
    for (int index = 0; index < OUTPUTS; index++) count += seen[index];
    if (count > 0) $display("reset_bench: %s: %0d outputs unknown, mask %b", name, count, seen);
    unknowns += count;
    watching = 1'b0;
  endtask

  task automatic fail(input string message);
    failures++;
    $display("reset_bench: %s", message);
  endtask

  // RESET DURING AN ACCESS
  // RST_N falls a whole number of clocks after the access is taken, and a half clock more
  // where late is set, then stays low for the given clocks. The outputs are watched from
  // the fall until ten clocks after the release.
  task automatic reset_during(input logic write, input int clock, input logic late, input int low_clocks);
    @(negedge clk);
    while (ready !== 1'b1) @(negedge clk);
    requesting = 1'b1;
    req = 1'b1;
    we = write;
    @(posedge clk);
    #(PERIOD / 4.0);
    req = 1'b0;
    requesting = 1'b0;
    if (ready !== 1'b0) fail($sformatf("access not taken before the reset at clock %0d", clock));
    repeat (clock) @(posedge clk);
    if (late) @(negedge clk);
    #(PERIOD / 8.0);
    seen = '0;
    watching = 1'b1;
    resets++;
    rst_n = 1'b0;
    repeat (low_clocks) @(posedge clk);
    #(PERIOD / 8.0);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #(PERIOD / 8.0);
    close_watch($sformatf("%s, clock %0d%s, %0d clocks low", write ? "write" : "read", clock,
                          late ? " and a half" : "", low_clocks));
    if (ready !== 1'b1) fail($sformatf("not ready after the reset at clock %0d", clock));
  endtask

  initial begin
    // POWER-UP
    // Every register starts unknown with RST_N low, and is watched from the eighth clock.
    repeat (8) @(posedge clk);
    seen = '0;
    watching = 1'b1;
    resets++;
    #(PERIOD / 8.0);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    close_watch("power-up");

    for (int write = 0; write < 2; write++)
      for (int clock = 0; clock < 8; clock++)
        for (int late = 0; late < 2; late++) begin
          reset_during(write, clock, late, 1);
          reset_during(write, clock, late, 3);
          reset_during(write, clock, late, 9);
        end

    $display("reset_bench: %0d resets, %0d checks failed", resets, failures);
    $display("logic.x_after_reset = %0d", unknowns);
    if (failures > 0) $fatal(1, "reset_bench: %0d checks failed", failures);
    if (unknowns > 0) $fatal(1, "reset_bench: %0d outputs unknown after reset", unknowns);
    $finish;
  end

  // a sequencer that never becomes ready must not hang the bench
  initial begin
    #(PERIOD * 4000.0);
    $fatal(1, "reset_bench: not ready again after %0d resets", resets);
  end
endmodule
