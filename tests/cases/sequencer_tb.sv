`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 2.5;
  localparam real SETTLE = 1.1;  // sample late in each half clock, past the kit models' unit delay
  localparam int  MAX_REPORTS = 20;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        req   = 1'b0;
  logic        we    = 1'b0;
  logic [3:0]  row   = '0;
  logic [1:0]  col   = '0;
  logic [3:0]  din   = '0;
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

  int failures = 0;
  int checks = 0;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = !clk;

  always @(negedge clk)
    rdata = $urandom;

`ifdef GATE_LEVEL
  // The mapped counter has no default branch to clear X, so hold it at its
  // idle code for the first edge.
  initial begin
    force dut.phase = 3'b100;
    #(PERIOD);
    release dut.phase;
  end
`endif

  // REFERENCE MODEL
  int         step = -1;            // clocks since T0, -1 when idle
  int         released = 0;         // rising edges seen with rst_n high
  logic       synced_before = 1'b0; // first synchroniser stage at the edge before
  int         accesses = 0;
  realtime    start_time = 0;
  realtime    previous_start_time = 0;
  logic       model_we = 1'b0;
  logic [3:0] model_row = '0;
  logic [1:0] model_col = '0;
  logic [3:0] model_wdata = '0;
  logic [3:0] model_dout = '0;

  function automatic logic model_run();
    return rst_n && released >= 2;
  endfunction

  function automatic logic model_ready();
    return model_run() && (step < 0 || step == 7);
  endfunction

  always @(posedge clk) begin
    logic taken;

    taken = req && model_ready();

    // The banks' clear is registered a clock ahead from the first
    // synchroniser stage, so it follows a fall of rst_n by one edge.
    if ((step < 0 || step == 7) && !synced_before) begin
      model_wdata = '0;
      model_dout  = '0;
    end

    if (step == 4 && !model_we)
      model_dout = rdata;

    if (taken) begin
      step      = 0;
      model_we  = we;
      model_row = row;
      model_col = col;
      if (we)
        model_wdata = din;
      accesses++;
      previous_start_time = start_time;
      start_time = $realtime;
    end else if (step >= 0 && step < 7) begin
      step++;
    end else begin
      step = -1;
    end

    synced_before = rst_n && released >= 1;
    if (!rst_n)
      released = 0;
    else if (released < 2)
      released++;
  end

  // CHECKS
  task automatic report(input string message);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("ERROR at %0.2f ns, step %0d: %s", $realtime, step, message);
  endtask

  task automatic expect_bits(input string name, input logic [15:0] actual, input logic [15:0] expected);
    checks++;
    if (actual !== expected)
      report($sformatf("%s is %h, expected %h", name, actual, expected));
  endtask

  task automatic check_known(input string when);
    // Icarus 13 misreports $isunknown on some concatenations, so reduce instead.
    checks++;
    if ((^{ready, dout, dvalid, wl_sel, eq, sae, csel, wen, wdata}) === 1'bx)
      report($sformatf("unknown output %s: ready %b dout %b dvalid %b wl_sel %b eq %b sae %b csel %b wen %b wdata %b",
                       when, ready, dout, dvalid, wl_sel, eq, sae, csel, wen, wdata));
  endtask

  task automatic check_outputs(input bit second_half);
    logic active;
    logic bit_lines_open;
    logic sensing;
    logic column_open;

    // bit lines released from T0 to the falling edge after T5, sense from the falling edge after T1
    active = step >= 0;
    bit_lines_open = active && (step <= 4 || (step == 5 && !second_half));
    sensing = bit_lines_open && (step >= 2 || (step == 1 && second_half));
    column_open = active && (model_we ? step >= 2 && step <= 3 : step >= 3 && step <= 4);

    check_known("during operation");
    expect_bits("ready",  ready,  model_ready());
    expect_bits("wl_sel", wl_sel, active && step <= 4 ? 16'b1 << model_row : '0);
    expect_bits("eq",     eq,     !bit_lines_open);
    expect_bits("sae",    sae,    sensing);
    expect_bits("csel",   csel,   column_open ? 4'b1 << model_col : '0);
    expect_bits("wen",    wen,    column_open && model_we);
    expect_bits("dvalid", dvalid, active && !model_we && step == 5 && model_run());
    expect_bits("wdata",  wdata,  model_wdata);
    expect_bits("dout",   dout,   model_dout);
  endtask

  logic checking = 1'b0;

  always @(posedge clk)
    if (checking) begin
      #(SETTLE);
      check_outputs(1'b0);
    end

  always @(negedge clk)
    if (checking) begin
      #(SETTLE);
      check_outputs(1'b1);
    end

  // STIMULUS
  task automatic scramble();
    we  = $urandom;
    row = $urandom;
    col = $urandom;
    din = $urandom;
  endtask

  task automatic present(input logic write, input logic [3:0] access_row, input logic [1:0] access_col,
                         input logic [3:0] data);
    req = 1'b1;
    we  = write;
    row = access_row;
    col = access_col;
    din = data;
  endtask

  task automatic wait_ready();
    @(negedge clk);
    while (!ready)
      @(negedge clk);
  endtask

  task automatic single_access(input logic write, input logic [3:0] access_row, input logic [1:0] access_col,
                               input logic [3:0] data);
    int earlier;

    wait_ready();
    earlier = accesses;
    present(write, access_row, access_col, data);
    @(negedge clk);
    req = 1'b0;
    scramble();
    if (accesses != earlier + 1)
      report("request not taken while ready");
    repeat (9) begin
      @(negedge clk);
      scramble();
    end
  endtask

  task automatic back_to_back(input int count);
    int first;

    wait_ready();
    first = accesses;
    for (int n = 0; n < count; n++) begin
      present(n % 2 == 0, $urandom, $urandom, $urandom);
      @(negedge clk);
      if (accesses != first + n + 1)
        report("back-to-back request not taken");
      if (n > 0 && start_time - previous_start_time != 8 * PERIOD)
        report($sformatf("back-to-back starts %0.2f ns apart", start_time - previous_start_time));
      repeat (7) begin
        scramble();
        @(negedge clk);
      end
    end
    req = 1'b0;
    repeat (10) @(negedge clk);
  endtask

  task automatic reset_during_access(input logic write, input int fall_step);
    int earlier;

    wait_ready();
    earlier = accesses;
    present(write, $urandom, $urandom, $urandom);
    @(negedge clk);
    while (step != fall_step) begin
      scramble();
      @(negedge clk);
    end

    rst_n = 1'b0;
    repeat (12) begin
      scramble();
      @(negedge clk);
    end
    if (accesses != earlier + 1)
      report("access taken while rst_n was low");
    if (step >= 0)
      report("sequencer not idle after reset");

    rst_n = 1'b1;
    @(negedge clk);
    if (ready)
      report("ready one clock after rst_n rose");
    @(negedge clk);
    if (!ready)
      report("ready low two clocks after rst_n rose");
    req = 1'b0;
    repeat (10) @(negedge clk);
  endtask

  task automatic random_traffic(input int clocks);
    for (int n = 0; n < clocks; n++) begin
      @(negedge clk);
      req = ($urandom % 4) != 0;
      scramble();
      if ($urandom % 40 == 0)
        rst_n = !rst_n;
    end
    req = 1'b0;
    rst_n = 1'b1;
    repeat (12) @(negedge clk);
  endtask

  initial begin
    int expected;

    // POWER-UP WITH RESET LOW
    scramble();
    #(2 * PERIOD);
    check_known("two clocks after power-up");
    checking = 1'b1;
    repeat (2) @(negedge clk);
    if (ready)
      report("ready high while rst_n low");
    rst_n = 1'b1;

    // SINGLE WRITE AND READ
    single_access(1'b1, 4'd5, 2'd2, 4'ha);
    single_access(1'b0, 4'd5, 2'd2, 4'h3);
    single_access(1'b0, 4'd15, 2'd3, 4'h0);
    single_access(1'b1, 4'd0, 2'd0, 4'hf);

    // BACK TO BACK WITH REQ HELD
    back_to_back(5);

    // RESET DURING ACCESS
    reset_during_access(1'b1, 1);
    reset_during_access(1'b0, 4);
    reset_during_access(1'b0, 7);

    // RANDOM TRAFFIC
    expected = accesses;
    random_traffic(400);
    if (accesses <= expected + 10)
      report("random traffic started too few accesses");

    $display("sequencer_tb: %0d accesses, %0d checks, %0d failed", accesses, checks, failures);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
