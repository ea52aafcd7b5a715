// Long records through the macro's port, the sequencer as RTL driving the array model.
`timescale 1ps / 1fs

module records_bench;
  localparam real PERIOD = 2500.0;          // ps
  localparam int MAX_REPORTS = 20;
  localparam int WORDS = 64;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        req = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  row = '0;
  logic [1:0]  col = '0;
  logic [3:0]  din = '0;

  wire         ready;
  wire  [3:0]  dout;
  wire         dvalid;
  wire  [15:0] wl_sel;
  wire         eq;
  wire         sae;
  wire  [3:0]  csel;
  wire         wen;
  wire  [3:0]  wdata;
  wire  [3:0]  rdata;

  sequencer dut (.clk, .rst_n, .req, .we, .row, .col, .din, .rdata, .ready, .dout, .dvalid,
                 .wl_sel, .eq, .sae, .csel, .wen, .wdata);

  // The corner's parameters come from the model bench. The steps are those of the logic bench,
  // on the clock's half periods.
  array_model #(
    .STEP(50e-12),
    .COARSE_STEP(1250e-12),
    .FINE_WINDOW(1.25e-9),
`include "model_parameters.svh"
  ) array (.wl_sel, .eq, .sae, .csel, .wen, .wdata, .dl(rdata));

  // CLOCK
  // A pause stops the clock low after a falling edge, so an idle gap of any length costs no
  // events. The sequencer then holds eq high and every wordline low.
  real pause_ps = 0.0;
  event resumed;

  always begin
    #(PERIOD / 2.0) clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
    if (pause_ps > 0.0) begin
      #(pause_ps);
      pause_ps = 0.0;
      -> resumed;
    end
  end

  // REFERENCE AND CHECKS
  logic [3:0] memory[16][4];
  int bit_errors = 0;
  int reads = 0;
  int writes = 0;
  int reports = 0;

  // reads taken and not yet delivered, oldest first
  logic [3:0] pending_row[$];
  logic [1:0] pending_col[$];
  logic [3:0] pending_word[$];

  task automatic report(input string message);
    if (reports++ < MAX_REPORTS) $display("records_bench: %0.3f ns: %s", $realtime / 1000.0, message);
  endtask

  // Every bit read wrong is counted, and a read that never delivers counts all four.
  always @(negedge clk)
    if (dvalid === 1'b1) begin
      if (pending_word.size() == 0) begin
        report("DVALID with no read in flight");
        bit_errors += 4;
      end else begin
        logic [3:0] expected, wrong;
        logic [3:0] r;
        logic [1:0] c;
        expected = pending_word.pop_front();
        r = pending_row.pop_front();
        c = pending_col.pop_front();
        wrong = dout ^ expected;
        for (int b = 0; b < 4; b++)
          if (wrong[b] !== 1'b0) begin
            bit_errors++;
            report($sformatf("row %0d column %0d read %b, expected %b", r, 4 * b + c, dout[b], expected[b]));
          end
      end
    end else if (dvalid !== 1'b0) begin
      report("DVALID unknown");
      bit_errors += 4;
    end

  // PORT
  // Inputs change on falling edges. A request is held until the sequencer takes it.
  task automatic access(input logic write, input int address, input logic [3:0] data);
    logic taken;
    req = 1'b1;
    we = write;
    row = address / 4;
    col = address % 4;
    din = data;
    do begin
      @(posedge clk);
      taken = ready;
    end while (!taken);
    if (write) begin
      memory[address / 4][address % 4] = data;
      writes++;
    end else begin
      pending_row.push_back(address / 4);
      pending_col.push_back(address % 4);
      pending_word.push_back(memory[address / 4][address % 4]);
      reads++;
    end
    @(negedge clk);
    req = 1'b0;
  endtask

  task automatic write_word(input int address, input logic [3:0] data);
    access(1'b1, address, data);
  endtask

  task automatic read_word(input int address);
    access(1'b0, address, 'x);
  endtask

  // wait for the last access to deliver and the sequencer to go idle
  task automatic drain();
    req = 1'b0;
    repeat (10) @(negedge clk);
  endtask

  task automatic idle_for(input real gap_ps);
    drain();
    pause_ps = gap_ps;
    @(resumed);
    @(negedge clk);
  endtask

  // PATTERNS
  // bit b of word c in row r is column 4b+c, so the checkerboard's words are all 0s or all 1s
  function automatic logic [3:0] checkerboard(input int address, input logic inverse);
    return ((address / 4 + address % 4) % 2 ? 4'b1111 : 4'b0000) ^ {4{inverse}};
  endfunction

  task automatic fill_checkerboard(input logic inverse);
    for (int address = 0; address < WORDS; address++) write_word(address, checkerboard(address, inverse));
  endtask

  task automatic read_all();
    for (int address = 0; address < WORDS; address++) read_word(address);
  endtask

  // MARCH C-
  // {w0} up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) {r0}, on words, with 0 the background
  task automatic march_element(input logic down, input int reads_of, input int writes_of,
                               input logic [3:0] background);
    int address;
    for (int step = 0; step < WORDS; step++) begin
      address = down ? WORDS - 1 - step : step;
      if (reads_of >= 0) begin
        if (memory[address / 4][address % 4] !== (reads_of ? ~background : background))
          $fatal(1, "records_bench: march element reads a word it did not write");
        read_word(address);
      end
      if (writes_of >= 0) write_word(address, writes_of ? ~background : background);
    end
  endtask

  task automatic march(input logic [3:0] background);
    $display("records_bench: March C- on background %b", background);
    march_element(1'b0, -1, 0, background);
    march_element(1'b0, 0, 1, background);
    march_element(1'b0, 1, 0, background);
    march_element(1'b1, 0, 1, background);
    march_element(1'b1, 1, 0, background);
    march_element(1'b0, 0, -1, background);
  endtask

  // WALKING PATTERN
  // One cell at a time is set against a solid background, and every word is read before it
  // is cleared again.
  task automatic walking(input logic one);
    logic [3:0] background;
    int address;
    background = {4{!one}};
    for (address = 0; address < WORDS; address++) write_word(address, background);
    for (int position = 0; position < 4 * WORDS; position++) begin
      address = (position / 16) * 4 + position % 4;           // position is row * 16 + column
      write_word(address, background ^ (4'b0001 << ((position % 16) / 4)));
      read_all();
      write_word(address, background);
    end
  endtask

  // RUN
  initial begin
    string record;
    real gap_ns;
    for (int r = 0; r < 16; r++)
      for (int word = 0; word < 4; word++) memory[r][word] = 'x;
    if (!$value$plusargs("record=%s", record)) $fatal(1, "records_bench: no +record=NAME");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    if (record == "march") begin
      march(4'b0000);
      march(4'b0101);
      march(4'b0011);
    end else if (record == "checkerboard" || record == "inverse") begin
      fill_checkerboard(record == "inverse");
      read_all();
    end else if (record == "walking_1" || record == "walking_0") begin
      walking(record == "walking_1");
    end else if (record == "hold") begin
      if (!$value$plusargs("gap_ns=%f", gap_ns) || !(gap_ns >= 0.0))
        $fatal(1, "records_bench: hold needs +gap_ns=NANOSECONDS");
      for (int inverse = 0; inverse < 2; inverse++) begin
        fill_checkerboard(inverse);
        idle_for(gap_ns * 1000.0);
        read_all();
      end
    end else $fatal(1, "records_bench: no record named %s", record);
    drain();

    if (pending_word.size() != 0) begin
      report($sformatf("%0d reads never delivered", pending_word.size()));
      bit_errors += 4 * pending_word.size();
    end
    $display("records_bench: %s, %0d writes and %0d reads", record, writes, reads);
    $display("records.reads = %0d", reads);
    $display("records.bit_errors = %0d", bit_errors);
    $finish;
  end
endmodule
