// Access sequencer for the 16x16 eDRAM macro.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        req,
  input  logic        we,
  input  logic [3:0]  row,
  input  logic [1:0]  col,
  input  logic [3:0]  din,
  input  logic [3:0]  rdata,
  output logic        ready,
  output logic [3:0]  dout,
  output logic        dvalid,
  output logic [15:0] wl_sel,
  output logic        eq,
  output logic        sae,
  output logic [3:0]  csel,
  output logic        wen,
  output logic [3:0]  wdata
);

  // PHASE CODES
  localparam logic [2:0] PHASE0 = 3'b000;
  localparam logic [2:0] PHASE1 = 3'b001;
  localparam logic [2:0] PHASE2 = 3'b011;
  localparam logic [2:0] PHASE3 = 3'b010;
  localparam logic [2:0] PHASE4 = 3'b110;
  localparam logic [2:0] PHASE5 = 3'b111;
  localparam logic [2:0] PHASE6 = 3'b101;
  localparam logic [2:0] IDLE   = 3'b100;  // also the last clock of an access

  // kept by name in the netlist, where a gate-level bench sets it
  (* keep *)
  logic [2:0] phase;
  logic [2:0] phase_ahead;                 // next phase unless an access starts
  logic [2:0] phase_next;
  logic [1:0] reset_sync;
  logic       run;                         // reset released, synchronised
  logic       idle_next;
  logic       loading;                     // copy of ready for the banks
  logic       clear;
  logic       clear_next;

  logic       access_early;
  logic       strobe_early;
  logic       strobe_early_next;
  logic       data_early;

  logic       access_enable;
  logic       access_clk;
  logic       strobe_enable;
  logic       strobe_clk;
  logic       data_enable;
  logic       data_clk;

  logic       we_held;
  logic       writing;                     // we_held a clock later, on the free clock
  logic [1:0] col_held;
  logic       open;                        // T0 to T6
  logic       close;                       // falling edge after T5 to the one after T6
  logic       read_done;
  logic       sae_early;
  logic       close_early;

  // HANDSHAKE
  // rst_n resets only the synchroniser, the ready registers and the strobe
  // bank's gate term, so READY drops at once. The banks are cleared through
  // their gates while the counter idles with run low, so an access in flight
  // when rst_n falls still closes its row and equalises.
  assign run   = reset_sync[1];
  assign clear = phase == IDLE && !run;

  // PHASE COUNTER
  // The counter has no reset: every code reaches IDLE within seven clocks. An
  // unknown code at power-up takes the default branch with start low, which
  // clears X in simulation after the first edge.
  always_comb begin
    case (phase)
      PHASE0:  phase_ahead = PHASE1;
      PHASE1:  phase_ahead = PHASE2;
      PHASE2:  phase_ahead = PHASE3;
      PHASE3:  phase_ahead = PHASE4;
      PHASE4:  phase_ahead = PHASE5;
      PHASE5:  phase_ahead = PHASE6;
      PHASE6:  phase_ahead = IDLE;
      default: phase_ahead = IDLE;
    endcase
  end

  // PHASE0 and IDLE differ in bit 2 alone, so REQ reaches the counter through
  // a single gate.
  late_clear start_clear (.late({req, ready}), .keep(phase_ahead[2]), .result(phase_next[2]));
  assign phase_next[1:0] = phase_ahead[1:0];

  // Each phase bit drives about ten decodes, so its flop is a kit cell of
  // four times the drive.
  phase_register counter (.clk, .d(phase_next), .q(phase));

  // READY
  // ready is phase == IDLE && run, registered a clock ahead so that the gate
  // enables see it one clock-to-output after the edge. It has two copies, since
  // the banks' data inputs would load the enables' copy fivefold. The next
  // phase is IDLE after PHASE6, or after IDLE without a start. REQ meets the
  // rest in one kit cell, as in the gate enables.
  late_clear ready_clear (.late({req, ready}), .keep(reset_sync[0] && (phase == PHASE6 || phase == IDLE)),
                          .result(idle_next));

  ready_register #(.DRIVE(1)) ready_copy (.clk, .rst_n, .d(idle_next), .q(ready));
  ready_register #(.DRIVE(4)) loading_copy (.clk, .rst_n, .d(idle_next), .q(loading));

  // GATE ENABLES
  // Each gate's own terms are registered a clock ahead, so that an enable is
  // one register and one kit cell from the clock. They are decoded from the
  // present phase: the next one is PHASE4 after PHASE3, and IDLE after PHASE6
  // or after IDLE without a start. While the first synchroniser stage is low
  // READY is too, so no start can come then. A reset that falls between edges
  // therefore clears the banks a clock later. The strobe bank's term covers
  // T1 to T6 and skips T7, which changes nothing there. rst_n sets it at once,
  // as its next state would, so the strobe bank is clocked from the first edge
  // after power-up.
  assign clear_next = (phase == PHASE6 || phase == IDLE) && !reset_sync[0];

  // we_held leaves its gate late in the routed tree, so data_early reads a
  // copy of it on the free clock, which holds from T1 to T6.
  always_ff @(posedge clk) begin
    writing      <= we_held;
    access_early <= phase == PHASE3 || clear_next;
    data_early   <= phase == PHASE3 && !writing || clear_next;
  end

  late_enable #(.LATE(2)) strobe_next (.late({req, ready}),
                                       .early(!reset_sync[0] || phase == PHASE0 || phase == PHASE1
                                              || phase == PHASE2 || phase == PHASE3 || phase == PHASE4),
                                       .enable(strobe_early_next));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) strobe_early <= 1'b1;
    else        strobe_early <= strobe_early_next;

  // RESET SYNCHRONISER
  // It feeds READY and every gate term, so it takes the free clock. Behind a
  // gate it would launch a gate and its subtree late.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  // ACCESS BANK
  // Clocked at T0, at T5 and while held in reset. we_held and col_held are last
  // used at T5 and clear there along with the word line. ready is low at T5 and
  // in reset, so at these edges it marks a start without REQ.
  late_enable #(.LATE(2)) access_start (.late({req, ready}), .early(access_early),
                                        .enable(access_enable));

  clock_gate #(.DRIVE(4)) access_gate (.clk, .enable(access_enable), .gated_clk(access_clk));

  always_ff @(posedge access_clk) begin
    if (loading) begin
      wl_sel   <= 16'b1 << row;
      we_held  <= we;
      col_held <= col;
    end else begin
      wl_sel   <= '0;
      we_held  <= 1'b0;
      col_held <= '0;
    end
  end

  // STROBE BANK
  // Every register here takes its full next state, so the extra clocks while
  // rst_n is low are harmless.
  late_enable #(.LATE(2)) strobe_start (.late({req, ready}), .early(strobe_early),
                                        .enable(strobe_enable));

  clock_gate strobe_gate (.clk, .enable(strobe_enable), .gated_clk(strobe_clk));

  always_ff @(posedge strobe_clk) begin
    open      <= loading || phase == PHASE0 || phase == PHASE1 || phase == PHASE2
                       || phase == PHASE3 || phase == PHASE4;
    wen       <= we_held && (phase == PHASE1 || phase == PHASE2);
    read_done <= !we_held && phase == PHASE4;
    // A read selects its column from T3, two clocks ahead of rdata's register,
    // so the array's select buffer and the data line have more than a clock.
    if (we_held ? phase == PHASE1 || phase == PHASE2 : phase == PHASE2 || phase == PHASE3)
      csel <= 4'b1 << col_held;
    else
      csel <= '0;

    // sae and close are decoded here from the phase that starts at this edge,
    // so the half-clock path to the falling edge is flop to flop. A start moves
    // the counter to PHASE0 instead of IDLE, and both decode low.
    sae_early   <= phase_ahead == PHASE1 || phase_ahead == PHASE2 || phase_ahead == PHASE3
                || phase_ahead == PHASE4;
    close_early <= phase_ahead == PHASE5;
  end

  // sae and close change on falling edges. They map to dfxtp behind an inverter
  // on the gated clock rather than dfrtn, which would need a tie cell for its
  // unused reset.
  always_ff @(negedge strobe_clk) begin
    sae   <= sae_early;
    close <= close_early;
  end

  // EQUALISE
  // open and close never change in the same half clock, so this gate cannot
  // glitch.
  assign eq = !open || close;

  // An access left running at power-up still finishes, so its strobe is held off
  // until the reset is released.
  assign dvalid = read_done && run;

  // DATA BANK
  // The gate opens for exactly one of clear, a write's T0 or a read's T5. A
  // reset clears dout too; otherwise it holds until the next read. ready marks
  // the write's T0, as in the access bank.
  late_enable #(.LATE(3)) data_start (.late({req, we, ready}), .early(data_early),
                                      .enable(data_enable));

  clock_gate data_gate (.clk, .enable(data_enable), .gated_clk(data_clk));

  always_ff @(posedge data_clk) begin
    if (clear) begin
      wdata <= '0;
      dout  <= '0;
    end else if (loading) begin
      wdata <= din;
    end else begin
      dout  <= rdata;
    end
  end

endmodule

// CLOCK GATE
// Synthesis defines SKY130_CELLS to place the kit cell; without it Icarus runs
// the equivalent latch model. DRIVE picks the cell for the bank's size.
module clock_gate #(
  parameter int DRIVE = 2
) (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SKY130_CELLS
  if (DRIVE == 4) begin : drive_four
    sky130_fd_sc_hd__dlclkp_4 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
  end else begin : drive_two
    sky130_fd_sc_hd__dlclkp_2 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
  end
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated_clk = clk && enable_latched;
`endif

endmodule

// PHASE REGISTER
// No reset, and placed as kit cells of wide drive.
module phase_register (
  input  logic       clk,
  input  logic [2:0] d,
  output logic [2:0] q
);

`ifdef SKY130_CELLS
  for (genvar index = 0; index < 3; index++) begin : bits
    sky130_fd_sc_hd__dfxtp_4 flop (.CLK(clk), .D(d[index]), .Q(q[index]));
  end
`else
  always_ff @(posedge clk)
    q <= d;
`endif

endmodule

// READY REGISTER
// Placed as a kit cell so that synthesis keeps both copies of ready.
module ready_register #(
  parameter int DRIVE = 1
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

`ifdef SKY130_CELLS
  if (DRIVE == 4) begin : drive_four
    sky130_fd_sc_hd__dfrtp_4 flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));
  end else begin : drive_one
    sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));
  end
`else
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else        q <= d;
`endif

endmodule

// LATE ENABLE
// REQ and WE come from outside a fifth of a clock after the registers' clock,
// while a clock gate and the phase counter take theirs near the root of the
// tree. Their product therefore meets the other terms in one kit cell, which
// the synthesis cannot restructure.
module late_enable #(
  parameter int LATE = 2
) (
  input  logic [LATE-1:0] late,
  input  logic            early,
  output logic            enable
);

`ifdef SKY130_CELLS
  if (LATE == 2) begin : pair
    sky130_fd_sc_hd__a21o_1 gate (.A1(late[1]), .A2(late[0]), .B1(early), .X(enable));
  end else begin : triple
    sky130_fd_sc_hd__a31o_1 gate (.A1(late[2]), .A2(late[1]), .A3(late[0]), .B1(early), .X(enable));
  end
`else
  assign enable = &late || early;
`endif

endmodule

// LATE CLEAR
// keep, cleared by the product of the late inputs, in one kit cell as above
module late_clear (
  input  logic [1:0] late,
  input  logic       keep,
  output logic       result
);

`ifdef SKY130_CELLS
  sky130_fd_sc_hd__a21boi_1 gate (.A1(late[1]), .A2(late[0]), .B1_N(keep), .Y(result));
`else
  assign result = keep && !(&late);
`endif

endmodule
