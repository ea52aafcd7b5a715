// Writes 0101 to word 0 of row 3, reads it back with the amplifier held off, and records the bitlines.
`timescale 1ps / 1fs

module split_bench;
  localparam real RECORD = 5.0;           // ps between recorded points
  localparam real FIRST = 2000.0;         // ps, T0 of the write
  localparam real ACCESS = 20000.0;       // ps, one access

  logic [15:0] wl_sel = '0;
  logic eq = 1'b1;
  logic sae = 1'b0;
  logic [3:0] csel = '0;
  logic wen = 1'b0;
  logic [3:0] wdata = 4'b0101;
  logic [3:0] dl;
  string path;
  int file;

  array_model #(
`include "model_parameters.svh"
  ) array (.*);

  // ACCESS
  // the sequencer's schedule from T0, every edge on time
  task automatic access(input real start, input logic fire, input logic write);
    #(start - $realtime);
    wl_sel[3] = 1'b1;
    eq = 1'b0;
    #3750 sae = fire;
    #1250 if (write) {csel[0], wen} = 2'b11;
    #5000 {csel[0], wen} = 2'b00;
    #2500 wl_sel[3] = 1'b0;
    #1250 {eq, sae} = 2'b10;
  endtask

  initial begin
    if (!$value$plusargs("waves=%s", path)) $fatal(1, "split_bench: no +waves=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "split_bench: cannot write %s", path);
    $fdisplay(file, "time vpp xarray.wl3 xarray.xcol0.blt xarray.xcol0.blb xarray.xcol4.blt xarray.xcol4.blb",
              " xarray.xcol8.blt xarray.xcol8.blb xarray.xcol12.blt xarray.xcol12.blb",
              " xarray.xcol0.xcell3.store xarray.xcol4.xcell3.store");
    access(FIRST, 1'b1, 1'b1);
    access(FIRST + ACCESS, 1'b0, 1'b0);
    #(FIRST + 2.0 * ACCESS - $realtime);
    $fclose(file);
    $finish;
  end

  // RECORD
  always #(RECORD)
    $fdisplay(file, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e",
              $realtime * 1e-12, array.VPP, array.wl[3],
              array.blt[0], array.blb[0], array.blt[4], array.blb[4],
              array.blt[8], array.blb[8], array.blt[12], array.blb[12],
              array.store[3][0], array.store[3][4]);
endmodule
