`timescale 1ns / 1ps

module schedule_tb;

  localparam real PERIOD = 2.5;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        req   = 1'b0;
  logic        we    = 1'b0;
  logic [3:0]  row   = 4'd6;
  logic [1:0]  col   = 2'd1;
  logic [3:0]  din   = 4'h9;
  logic [3:0]  rdata = 4'h5;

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

  always #(PERIOD / 2) clk = !clk;

  // EDGES FROM THE LATEST T0
  realtime start = 0;
  string   kind = "none";

  always @(posedge clk)
    if (req && ready) begin
      start = $realtime;
      kind  = we ? "write" : "read";
      $display("start %s %0.3f", kind, start);
    end

  task automatic edge_of(input string name, input logic level);
    if (kind != "none")
      $display("%s %s %s %0.3f", kind, name, level ? "rise" : "fall", $realtime - start);
  endtask

  always @(eq)      edge_of("eq", eq);
  always @(sae)     edge_of("sae", sae);
  always @(|wl_sel) edge_of("wl_sel", |wl_sel);
  always @(|csel)   edge_of("csel", |csel);
  always @(wen)     edge_of("wen", wen);
  always @(dvalid)  edge_of("dvalid", dvalid);
  always @(ready)   edge_of("ready", ready);

  // A WRITE, THEN A READ BACK TO BACK
  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    req = 1'b1;
    we  = 1'b1;
    @(negedge clk);
    we  = 1'b0;
    repeat (8) @(negedge clk);
    req = 1'b0;
    repeat (10) @(negedge clk);
    $display("DONE");
    $finish;
  end

endmodule
