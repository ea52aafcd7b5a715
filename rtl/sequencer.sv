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

  // Without the attribute Yosys re-encodes the counter one-hot, so eight flops
  // would see every clock.
  (* fsm_encoding = "none" *)
  logic [2:0] phase;
  logic [2:0] phase_ahead;                 // next phase unless an access starts
  logic [2:0] phase_next;
  logic [1:0] reset_sync;
  logic       run;                         // reset released, synchronised
  logic       start;
  logic       clear;

  logic       access_enable;
  logic       access_clk;
  logic       strobe_enable;
  logic       strobe_busy;
  logic       strobe_clk;
  logic       data_enable;
  logic       data_clk;

  logic       we_held;
  logic [1:0] col_held;
  logic       open;                        // T0 to T6
  logic       close;                       // falling edge after T5 to the one after T6
  logic       read_done;
  logic       sae_early;
  logic       close_early;

  // HANDSHAKE
  // rst_n resets only the synchroniser, so READY drops at once. The banks are
  // cleared through their gates while the counter idles with run low, so an
  // access in flight when rst_n falls still closes its row and equalises.
  assign run   = reset_sync[1];
  assign ready = phase == IDLE && run;
  assign start = req && ready;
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

  always_ff @(posedge clk)
    phase <= phase_next;

  // RESET SYNCHRONISER
  // run feeds every gate enable and the counter. It takes the free clock
  // because behind a gate it would launch a gate and its subtree late.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  // ACCESS BANK
  // Clocked at T0, at T5 and while held in reset. we_held and col_held are last
  // used at T5 and clear there along with the word line.
  late_enable #(.LATE(2)) access_start (.late({req, ready}), .early(phase == PHASE4 || clear),
                                        .enable(access_enable));

  clock_gate access_gate (.clk, .enable(access_enable), .gated_clk(access_clk));

  always_ff @(posedge access_clk) begin
    if (start) begin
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
  // rst_n is low are harmless. T3 and T7 change nothing, so the gate skips them.
  assign strobe_busy = phase[2] ? phase[1] : !(phase[1] && phase[0]);  // not IDLE, PHASE2 or PHASE6

  late_enable #(.LATE(2)) strobe_start (.late({req, ready}), .early(!run || strobe_busy),
                                        .enable(strobe_enable));

  clock_gate strobe_gate (.clk, .enable(strobe_enable), .gated_clk(strobe_clk));

  always_ff @(posedge strobe_clk) begin
    open      <= start || phase == PHASE0 || phase == PHASE1 || phase == PHASE2
                       || phase == PHASE3 || phase == PHASE4;
    wen       <= we_held && (phase == PHASE1 || phase == PHASE2);
    read_done <= !we_held && phase == PHASE4;
    if (we_held ? phase == PHASE1 || phase == PHASE2 : phase == PHASE3)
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
  // reset clears dout too; otherwise it holds until the next read.
  late_enable #(.LATE(3)) data_start (.late({req, we, ready}), .early((phase == PHASE4 && !we_held) || clear),
                                      .enable(data_enable));

  clock_gate data_gate (.clk, .enable(data_enable), .gated_clk(data_clk));

  always_ff @(posedge data_clk) begin
    if (clear) begin
      wdata <= '0;
      dout  <= '0;
    end else if (start) begin
      wdata <= din;
    end else begin
      dout  <= rdata;
    end
  end

endmodule

// CLOCK GATE
// Synthesis defines SKY130_CELLS to place the kit cell; without it Icarus runs
// the equivalent latch model.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SKY130_CELLS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated_clk = clk && enable_latched;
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
