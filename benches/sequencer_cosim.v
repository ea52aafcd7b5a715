// Synthesised sequencer wrapped for ngspice's d_cosim, one bit a port.
`timescale 1ns / 1ps

module sequencer_cosim (
  input  clk, rst_n, req, we,
  input  row0, row1, row2, row3, col0, col1,
  input  din0, din1, din2, din3, rdata0, rdata1, rdata2, rdata3,
  output ready, dout0, dout1, dout2, dout3, dvalid,
  output wl_sel0, wl_sel1, wl_sel2, wl_sel3, wl_sel4, wl_sel5, wl_sel6, wl_sel7,
  output wl_sel8, wl_sel9, wl_sel10, wl_sel11, wl_sel12, wl_sel13, wl_sel14, wl_sel15,
  output eq, sae, csel0, csel1, csel2, csel3, wen, wdata0, wdata1, wdata2, wdata3
);

  sequencer dut (
    .clk(clk), .rst_n(rst_n), .req(req), .we(we),
    .row({row3, row2, row1, row0}), .col({col1, col0}),
    .din({din3, din2, din1, din0}), .rdata({rdata3, rdata2, rdata1, rdata0}),
    .ready(ready), .dout({dout3, dout2, dout1, dout0}), .dvalid(dvalid),
    .wl_sel({wl_sel15, wl_sel14, wl_sel13, wl_sel12, wl_sel11, wl_sel10, wl_sel9, wl_sel8,
             wl_sel7, wl_sel6, wl_sel5, wl_sel4, wl_sel3, wl_sel2, wl_sel1, wl_sel0}),
    .eq(eq), .sae(sae), .csel({csel3, csel2, csel1, csel0}), .wen(wen),
    .wdata({wdata3, wdata2, wdata1, wdata0})
  );

  // POWER-UP STATE
  // The mapped counter has no branch that clears X, so it starts at its idle code,
  // one of the states a real power-up can take.
  initial begin
    force dut.phase = 3'b100;
    #2.5;
    release dut.phase;
  end

`ifdef SHOW_ACCESSES
  // ACCESS LOG
  // An access is printed at the eighth clock after it is taken, when its restore is done.
  integer taken = 0;
  integer clocks_left = 0;
  reg       access_we;
  reg [3:0] access_row;
  reg [1:0] access_col;
  reg [3:0] access_din;
  reg [3:0] read_word;

  always @(posedge dvalid)
    read_word = {dout3, dout2, dout1, dout0};

  always @(posedge clk) begin
    if (clocks_left == 1) begin
      if (access_we)
        $display("access %0d done at %0.2f ns: write row %0d word %0d 0x%h",
                 taken, $realtime, access_row, access_col, access_din);
      else
        $display("access %0d done at %0.2f ns: read row %0d word %0d 0x%h",
                 taken, $realtime, access_row, access_col, read_word);
    end
    if (clocks_left > 0)
      clocks_left = clocks_left - 1;
    if (req && ready) begin
      taken = taken + 1;
      clocks_left = 8;
      access_we = we;
      access_row = {row3, row2, row1, row0};
      access_col = {col1, col0};
      access_din = {din3, din2, din1, din0};
    end
  end
`endif

endmodule
