// Constrained-random accesses through the macro's port, the sequencer as RTL driving the array model.
`timescale 1ps / 1fs

module logic_bench;
  localparam real PERIOD = 2500.0;          // ps
  parameter int ACCESSES = 10240;           // compared accesses to reach
  localparam int MAX_REPORTS = 20;
  localparam real VDD = 1.8;                // the model's default
  localparam real RESTORE_MARGIN = 0.18;    // V short of its rail that a restored cell may stop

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

  // The model runs on its own defaults, which are near the tt parameters that the model bench
  // extracts but not equal to them. Its steps fall on the clock's half periods.
  array_model #(
    .STEP(50e-12),
    .COARSE_STEP(1250e-12),
    .FINE_WINDOW(0.8e-9)
  ) array (.wl_sel, .eq, .sae, .csel, .wen, .wdata, .dl(rdata));

  always #(PERIOD / 2.0) clk = !clk;

  // REFERENCE
  logic [3:0] memory[16][4];                // X where the word is unknown
  int seed = 20261224;
  int cycle = 0;
  int mismatches = 0;
  int compared = 0;
  int taken = 0;
  int unknown_reads = 0;
  int cut = 0;
  int resets = 0;
  int hits[2][16][4];                       // accesses taken by direction, row and word
  int bits[2][2];                           // data bits by direction and value

  // the access in flight, from the edge that takes it to the one that may take the next
  logic       busy = 1'b0;
  logic       spoilt;
  int         started;
  logic       access_we;
  logic [3:0] access_row;
  logic [1:0] access_col;
  logic [3:0] access_din;
  logic [3:0] expected;
  logic       delivered;
  logic       checked;
  logic       wrong;

  function automatic int pick(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic report(input string message);
    if (mismatches < MAX_REPORTS) $display("logic_bench: %0.3f ns: %s", $realtime / 1000.0, message);
  endtask

  task automatic mismatch(input string message);
    report(message);
    mismatches++;
  endtask

  // An access is wrong once, however many of its checks fail.
  task automatic access_wrong(input string message);
    report(message);
    wrong = 1'b1;
  endtask

  // ROW CHECK
  // Once the row has closed, every cell whose word the reference knows must hold its bit,
  // restored to within RESTORE_MARGIN of its rail, since every access restores its whole row.
  task automatic finish_access();
    real level;
    logic bit_value;
    if (!busy) return;
    busy = 1'b0;
    if (spoilt) return;
    if (!access_we && !delivered) access_wrong($sformatf("read of row %0d word %0d never delivered", access_row, access_col));
    for (int column = 0; column < 16; column++) begin
      bit_value = memory[access_row][column % 4][column / 4];
      if (bit_value !== 1'bx) begin
        checked = 1'b1;
        level = array.store[access_row][column];
        if (bit_value ? level < VDD - RESTORE_MARGIN : level > RESTORE_MARGIN)
          access_wrong($sformatf("row %0d column %0d holds %.3f V after %s word %0d, for a %b",
                                 access_row, column, level, access_we ? "a write to" : "a read of", access_col, bit_value));
      end
    end
    if (checked || !access_we && delivered) compared++;
    if (wrong) mismatches++;
  endtask

  // PORT MONITOR
  // The sequencer takes an access where REQ and READY are both high at a rising edge.
  always @(posedge clk) begin
    cycle++;
    if (busy && cycle - started >= 8) finish_access();
    if (req && ready) begin
      if (busy) begin
        mismatch("access taken before the last clock of the one in flight");
        finish_access();
      end
      taken++;
      busy = 1'b1;
      spoilt = 1'b0;
      delivered = 1'b0;
      checked = 1'b0;
      wrong = 1'b0;
      started = cycle;
      access_we = we;
      access_row = row;
      access_col = col;
      access_din = din;
      expected = memory[row][col];
      if (we) memory[row][col] = din;
      hits[we][row][col]++;
      for (int b = 0; b < 4; b++)
        if (we) bits[1][din[b]]++;
        else if (expected[b] !== 1'bx) bits[0][expected[b]]++;
    end
  end

  // DVALID is high for one clock, so it is seen at exactly one falling edge.
  always @(negedge clk)
    if (dvalid === 1'b1) begin
      if (!busy || access_we || delivered) mismatch("DVALID with no read in flight");
      else if (!spoilt) begin
        delivered = 1'b1;
        if ((^expected) === 1'bx) unknown_reads++;
        else if (dout !== expected)
          access_wrong($sformatf("read of row %0d word %0d gave %h, expected %h", access_row, access_col, dout, expected));
      end
    end else if (dvalid !== 1'b0) mismatch("DVALID unknown");

  // RESET
  // The row open when RST_N falls keeps no defined data until each word is written again.
  task automatic reset_for(input int clocks);
    resets++;
    rst_n = 1'b0;
    if (busy && !spoilt) begin
      spoilt = 1'b1;
      cut++;
      for (int word = 0; word < 4; word++) memory[access_row][word] = 'x;
    end
    repeat (clocks) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // STIMULUS
  // Inputs change on falling edges. A request is held until it is taken.
  task automatic request(input logic write, input logic [3:0] word_row, input logic [1:0] word, input logic [3:0] data);
    int earlier;
    earlier = taken;
    req = 1'b1;
    we = write;
    row = word_row;
    col = word;
    din = data;
    do @(negedge clk); while (taken == earlier);
  endtask

  task automatic scramble();
    we = pick(2);
    row = pick(16);
    col = pick(4);
    din = pick(16);
  endtask

  initial begin
    int fewest;
    for (int r = 0; r < 16; r++)
      for (int word = 0; word < 4; word++) memory[r][word] = 'x;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // every word written once, back to back, in both data values
    for (int r = 0; r < 16; r++)
      for (int word = 0; word < 4; word++) request(1'b1, r, word, (r + word) % 2 ? 4'b0101 : 4'b1010);

    while (compared < ACCESSES) begin
      // a burst back to back, then an idle gap or none
      repeat (1 + pick(8)) begin
        request(pick(2), pick(16), pick(4), pick(16));

        // RST_N falls in one access in sixty, at any of its clocks
        if (pick(60) == 0) begin
          req = 1'b0;
          repeat (pick(8)) @(negedge clk);
          reset_for(1 + pick(4));
        end
      end
      req = 1'b0;
      repeat (pick(6)) begin
        scramble();
        @(negedge clk);
      end
    end
    req = 1'b0;
    repeat (10) @(negedge clk);

    // COVERAGE
    fewest = hits[0][0][0];
    foreach (hits[direction, r, word]) if (hits[direction][r][word] < fewest) fewest = hits[direction][r][word];
    foreach (bits[direction, value]) if (bits[direction][value] < fewest) fewest = bits[direction][value];
    if (fewest == 0) $fatal(1, "logic_bench: a row, word, direction or data value was never taken");
    $display("logic_bench: every row, word and direction taken, and each data value read and written, at least %0d times", fewest);

    $display("logic_bench: %0d accesses taken, %0d compared, %0d reads of unknown words, %0d resets, %0d accesses cut",
             taken, compared, unknown_reads, resets, cut);
    $display("logic.mismatches = %0d", mismatches);
    $display("logic.accesses = %0d", compared);
    $finish;
  end

  // a sequencer that stops taking requests must not hang the bench
  initial begin
    #(PERIOD * 40.0 * ACCESSES);
    $fatal(1, "logic_bench: %0d accesses compared when the time ran out", compared);
  end
endmodule
