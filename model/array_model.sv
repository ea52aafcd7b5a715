// Real-number model of the 16 x 16 array, its columns, wordlines, amplifiers and column mux.
`timescale 1ps / 1fs

module array_model #(
    // SUPPLIES AND CORNER
    parameter real VDD = 1.8,
    parameter real VPP = 3.3,
    parameter real TEMPERATURE = 27.0,               // C

    // CELL
    parameter real STORE_CAPACITANCE = 26.2e-15,
    parameter real ACCESS_RESISTANCE = 4.47e3,       // at VPP, low side at 0 V, small drop
    parameter real ACCESS_THRESHOLD = 0.85,          // V, low side at 0 V
    parameter real BODY_EFFECT = 0.5,                // V^0.5
    parameter real SURFACE_POTENTIAL = 0.8,          // V, twice the Fermi potential
    parameter real MOBILITY_DEGRADATION = 0.3,       // 1/V of overdrive
    parameter real GATE_COUPLING_OFF = 0.15e-15,     // gate to each side, device off
    parameter real GATE_COUPLING_ON = 0.85e-15,      // gate to its channel, device on
    parameter real LEAKAGE_AT_ZERO = 1.3e-12,        // A into a store at 0 V, wordline low
    parameter real LEAKAGE_AT_VDD = -1.8e-12,        // A into a store at VDD, wordline low
    parameter real LEAKAGE_TEMPERATURE = 27.0,       // C, where both leakages were taken
    parameter real LEAKAGE_DOUBLING = 10.0,          // C per doubling

    // BITLINES
    parameter real BITLINE_CAPACITANCE = 59.3e-15,   // BLT, the pair coupling included
    parameter real COMPLEMENT_CAPACITANCE = 58.0e-15, // BLB, the pair coupling included
    parameter real PAIR_CAPACITANCE = 5.1e-15,
    parameter real EQUALISER_RESISTANCE = 1.8e3,
    parameter real LINK_RESISTANCE = 4.5e3,          // each bitline to VBLP
    parameter real EQUALISE_DELAY = 2.0e-9,          // eq to the equaliser's line, rising
    parameter real EQUALISE_RELEASE = 0.26e-9,       // eq to the equaliser's line, falling
    parameter real RELEASE_CHARGE = -1.3e-15,        // into each bitline as the equaliser's line falls
    parameter real RELEASE_START = 0.16e-9,          // from eq falling
    parameter real RELEASE_END = 0.40e-9,
    parameter real CANCEL_CHARGE = 1.0e-15,          // into each bitline as eq_b rises
    parameter real CANCEL_START = 0.40e-9,           // from eq falling
    parameter real CANCEL_END = 0.79e-9,

    // WORDLINE DRIVER
    parameter real WORDLINE_DELAY = 140e-12,         // select at half swing to 10% of VPP
    parameter real WORDLINE_RAMP = 130e-12,          // 10% to 50% of VPP
    parameter real WORDLINE_SETTLE = 210e-12,        // 50% to 90% of VPP
    parameter real WORDLINE_FALL = 0.96e-9,          // select at half swing to 50% of VPP, falling
    parameter real WORDLINE_FALL_TIME = 0.2e-9,      // 90% to 10% of VPP, falling

    // AMPLIFIER AND COLUMN I/O
    parameter real FIRST_OFFSET = 0.5e-3,            // first inverter's threshold less VDD/2, servoed
    parameter real SECOND_OFFSET = 0.5e-3,           // second inverter's threshold less VDD/2
    parameter real LEAD = 1.19e-9,                   // sae to sae2
    parameter real FIRST_GAIN = 1.05,                // BLB's move over the lead per volt on BLT
    parameter real LATCH_TIME_CONSTANT = 1.1e-9,
    parameter real WRITE_RESISTANCE = 1.5e3,         // write driver, bitline to VSS

    // STEPPING
    parameter real STEP = 2e-12,                     // while the charge shares and a wordline moves
    parameter real COARSE_STEP = 20e-12,             // elsewhere, while anything moves
    parameter real FINE_WINDOW = 2.0e-9,             // from a wordline's select or eq falling
    parameter real SETTLED = 1e-6                    // V from VBLP, where an idle array stops stepping
) (
    input  logic [15:0] wl_sel,
    input  logic        eq,
    input  logic        sae,
    input  logic [3:0]  csel,
    input  logic        wen,
    input  logic [3:0]  wdata,
    output logic [3:0]  dl
);

  localparam real VBLP = VDD / 2.0;
  localparam real ACCESS_OVERDRIVE = VPP - ACCESS_THRESHOLD;
  localparam real ACCESS_GAIN = (1.0 + MOBILITY_DEGRADATION * ACCESS_OVERDRIVE) /
                                (ACCESS_RESISTANCE * ACCESS_OVERDRIVE);
  localparam real WORDLINE_TAIL = WORDLINE_SETTLE / 1.6094379;   // ln 5, 50% to 90%
  localparam real ROOT_SURFACE = $sqrt(SURFACE_POTENTIAL);
  localparam real DET = BITLINE_CAPACITANCE * COMPLEMENT_CAPACITANCE - PAIR_CAPACITANCE * PAIR_CAPACITANCE;
  localparam real SHARED_CAPACITANCE = STORE_CAPACITANCE * BITLINE_CAPACITANCE /
                                       (STORE_CAPACITANCE + BITLINE_CAPACITANCE);

  // equaliser and links as dV/dt = -A (V - VBLP), for the closed form over a coarse step
  localparam real SHORT = 1.0 / EQUALISER_RESISTANCE;
  localparam real SELF = 1.0 / EQUALISER_RESISTANCE + 1.0 / LINK_RESISTANCE;
  localparam real A11 = (COMPLEMENT_CAPACITANCE * SELF - PAIR_CAPACITANCE * SHORT) / DET;
  localparam real A12 = (PAIR_CAPACITANCE * SELF - COMPLEMENT_CAPACITANCE * SHORT) / DET;
  localparam real A21 = (PAIR_CAPACITANCE * SELF - BITLINE_CAPACITANCE * SHORT) / DET;
  localparam real A22 = (BITLINE_CAPACITANCE * SELF - PAIR_CAPACITANCE * SHORT) / DET;
  localparam real SPREAD = $sqrt((A11 - A22) * (A11 - A22) / 4.0 + A12 * A21);
  localparam real FAST_RATE = (A11 + A22) / 2.0 + SPREAD;
  localparam real SLOW_RATE = (A11 + A22) / 2.0 - SPREAD;

  real wl[16];
  real store[16][16];          // [row][column]
  real blt[16], blb[16];
  real rise_time[16], fall_time[16], fall_level[16];
  real leaked_at[16];          // last time each row's stores were brought up to date
  real sae_time, eq_time;
  logic fired, equalising, eq_seen;
  logic [15:0] selected;       // wl_sel as the last step saw it
  logic [15:0] moving;         // rows selected or still falling
  real last_step, fine_until;
  logic idle;
  event never;

  // ACCESS DEVICE
  // current from side a to side b, square law in triode and saturation with the bulk-charge
  // factor, body effect on the low side, and mobility falling with overdrive
  function real access_current(input real gate, input real a, input real b);
    real low, high, root, threshold, overdrive, drop, gain, current, bulk;
    low = (a < b) ? a : b;
    high = (a < b) ? b : a;
    root = $sqrt(SURFACE_POTENTIAL + low);
    threshold = ACCESS_THRESHOLD + BODY_EFFECT * (root - ROOT_SURFACE);
    overdrive = gate - low - threshold;
    if (overdrive <= 0.0) return 0.0;
    drop = high - low;
    gain = ACCESS_GAIN / (1.0 + MOBILITY_DEGRADATION * overdrive);
    bulk = 1.0 + BODY_EFFECT / (2.0 * root);
    current = (drop < overdrive / bulk) ? gain * (overdrive - bulk * drop / 2.0) * drop : gain * overdrive * overdrive / (2.0 * bulk);
    return (a > b) ? current : -current;
  endfunction

  function logic conducting(input real gate, input real a, input real b);
    real low;
    low = (a < b) ? a : b;
    return gate - low > ACCESS_THRESHOLD + BODY_EFFECT * ($sqrt(SURFACE_POTENTIAL + low) - ROOT_SURFACE);
  endfunction

  // WORDLINE
  // A rising wordline is a constant-current ramp while the driver's PMOS is saturated, then
  // RC settling to VPP. A falling one holds through the level shifter's delay, then ramps down.
  function real wordline(input int row, input real now);
    real since, level;
    if (selected[row]) begin
      since = now - rise_time[row] - WORDLINE_DELAY;
      level = 0.1 * VPP + 0.4 * VPP * since / WORDLINE_RAMP;
      if (level <= 0.0) return 0.0;
      if (level <= 0.5 * VPP) return level;
      return VPP - 0.5 * VPP * $exp(-(since - WORDLINE_RAMP) / WORDLINE_TAIL);
    end
    since = now - fall_time[row] - WORDLINE_FALL;
    level = fall_level[row] * (0.5 - 0.8 * since / WORDLINE_FALL_TIME);
    return level < 0.0 ? 0.0 : level > fall_level[row] ? fall_level[row] : level;
  endfunction

  // LEAKAGE
  // Wordline low, a store leaks linearly in its own level towards where the two leakages
  // balance, and doubles every LEAKAGE_DOUBLING. It is brought up to date in closed form
  // when its row opens, so idle rows cost nothing a step.
  function real leaked(input real level, input real elapsed);
    real scale, slope, balance;
    scale = 2.0 ** ((TEMPERATURE - LEAKAGE_TEMPERATURE) / LEAKAGE_DOUBLING);
    slope = (LEAKAGE_AT_ZERO - LEAKAGE_AT_VDD) * scale / (VDD * STORE_CAPACITANCE);
    if (slope <= 0.0) return level;
    balance = LEAKAGE_AT_ZERO * scale / (STORE_CAPACITANCE * slope);
    return balance + (level - balance) * $exp(-slope * elapsed);
  endfunction

  // INITIAL STATE
  initial begin
    sae_time = 0.0;
    eq_time = -1.0;
    fired = 1'b0;
    equalising = 1'b1;
    eq_seen = 1'b1;
    selected = '0;
    dl = 4'b0;
    for (int column = 0; column < 16; column++) begin
      blt[column] = VBLP;
      blb[column] = VBLP;
    end
    for (int row = 0; row < 16; row++) begin
      wl[row] = 0.0;
      rise_time[row] = -1.0;
      fall_time[row] = -1.0;
      fall_level[row] = 0.0;
      leaked_at[row] = 0.0;
      for (int column = 0; column < 16; column++) store[row][column] = 0.0;
    end
    moving = '0;
    last_step = 0.0;
    fine_until = -1.0;
    idle = 1'b1;
  end

  // STEPPING
  // The array steps at STEP through the fine window and while a wordline falls, and in whole
  // multiples of it up to COARSE_STEP elsewhere. Every step lands on the STEP grid, and a coarse
  // step stops at the last grid point before the lead, the equaliser's delays or the start of
  // a wordline's fall, so those are seen at the same step as with STEP throughout. An input
  // change ends a step at once. Once the array is equalised with nothing driven, it waits for
  // the next input change.
  localparam int COARSE_STEPS = COARSE_STEP / STEP < 1.0 ? 1 : $rtoi(COARSE_STEP / STEP + 0.5);

  initial begin : stepping
    real pause_for;
    pause_for = STEP;
    if (FINE_WINDOW < CANCEL_END) $fatal(1, "array_model: FINE_WINDOW ends before the cancellers do");
    forever begin
      begin : pause
        if (idle) @(never);
        else #(pause_for * 1e12);
      end
      if (idle) last_step = $realtime * 1e-12 - STEP;
      advance();
      pause_for = next_step();
    end
  end

  always @(wl_sel, eq, sae, csel, wen, wdata) disable stepping.pause;

  function real next_step();
    real now;
    int steps;
    now = $realtime * 1e-12;
    if (now < fine_until) return STEP;
    steps = COARSE_STEPS;
    if ((moving & ~selected) != 0)
      for (int row = 0; row < 16; row++) if (!selected[row] && wl[row] > 0.0) begin
        if (now >= fall_time[row] + WORDLINE_FALL - 0.625 * WORDLINE_FALL_TIME) return STEP;
        steps = short_of(steps, fall_time[row] + WORDLINE_FALL - 0.625 * WORDLINE_FALL_TIME - now);
      end
    if (fired && now - sae_time < LEAD) steps = short_of(steps, sae_time + LEAD - now);
    if (eq && !equalising) steps = short_of(steps, eq_time + EQUALISE_DELAY - now);
    if (!eq && equalising) steps = short_of(steps, eq_time + EQUALISE_RELEASE - now);
    return steps * STEP;
  endfunction

  // whole steps that stop short of a boundary this far ahead, at least one
  function int short_of(input int steps, input real remaining);
    int whole;
    if (remaining <= 0.0) return steps;
    whole = $rtoi($ceil(remaining / STEP)) - 1;
    if (whole < 1) return 1;
    return whole < steps ? whole : steps;
  endfunction

  // TIME STEP
  task advance();
    real now, dt, level, current, share, charge_t, charge_b, change_t, change_b, keep_t, keep_b, pulled;
    real rising[16];
    real coupling, fast, slow, m11, m12, m21, m22, x, y, farthest;
    int open_rows[16];
    int open_count, row;
    real first_threshold, second_threshold;
    logic latched, closed_form, releasing, cancelling;
    now = $realtime * 1e-12;
    dt = now - last_step;
    last_step = now;
    first_threshold = VBLP + FIRST_OFFSET;
    second_threshold = VBLP + SECOND_OFFSET;

    // Control edges are taken here rather than in their own processes, so that none races
    // the step.
    if (sae && !fired) sae_time = now;
    fired = sae;
    if (eq != eq_seen) begin
      eq_time = now;
      if (!eq) fine_until = now + FINE_WINDOW;
    end
    eq_seen = eq;
    if (eq && now - eq_time >= EQUALISE_DELAY) equalising = 1'b1;
    if (!eq && now - eq_time >= EQUALISE_RELEASE) equalising = 1'b0;
    latched = fired && now - sae_time >= LEAD;
    if (wl_sel != selected) for (int row = 0; row < 16; row++) begin
      if (wl_sel[row] && !selected[row]) begin
        for (int column = 0; column < 16; column++)
          store[row][column] = leaked(store[row][column], now - leaked_at[row]);
        rise_time[row] = now;
        fine_until = now + FINE_WINDOW;
      end
      if (!wl_sel[row] && selected[row]) begin
        fall_time[row] = now;
        fall_level[row] = wl[row];
      end
    end
    selected = wl_sel;

    // wordlines, only those selected or still falling
    open_count = 0;
    moving = moving | selected;
    if (moving != 0) for (int row = 0; row < 16; row++) begin
      if (selected[row] || wl[row] > 1e-6) begin
        level = wordline(row, now);
        rising[row] = level - wl[row];
        wl[row] = level;
        leaked_at[row] = now;
        open_rows[open_count++] = row;
      end else begin
        wl[row] = 0.0;
        moving[row] = 1'b0;
      end
    end

    // Euler would overshoot the equaliser over a coarse step, so such a step takes it in
    // closed form after the other charges.
    closed_form = equalising && dt > STEP;
    if (closed_form) begin
      fast = $exp(-FAST_RATE * dt);
      slow = $exp(-SLOW_RATE * dt);
      m11 = (fast * (A11 - SLOW_RATE) - slow * (A11 - FAST_RATE)) / (FAST_RATE - SLOW_RATE);
      m12 = (fast - slow) * A12 / (FAST_RATE - SLOW_RATE);
      m21 = (fast - slow) * A21 / (FAST_RATE - SLOW_RATE);
      m22 = (fast * (A22 - SLOW_RATE) - slow * (A22 - FAST_RATE)) / (FAST_RATE - SLOW_RATE);
    end
    releasing = !eq && now - eq_time >= RELEASE_START && now - eq_time < RELEASE_END;
    cancelling = !eq && now - eq_time >= CANCEL_START && now - eq_time < CANCEL_END;
    keep_t = $exp(-dt * COMPLEMENT_CAPACITANCE / (WRITE_RESISTANCE * DET));
    keep_b = $exp(-dt * BITLINE_CAPACITANCE / (WRITE_RESISTANCE * DET));
    farthest = 0.0;

    // A step of no length, where an input changes just as a step ends, moves nothing.
    if (dt > 0.0) for (int column = 0; column < 16; column++) begin
      charge_t = 0.0;
      charge_b = 0.0;

      // charge sharing through each open cell, with its gate's coupling, and never past the
      // level where store and bitline meet
      for (int open = 0; open < open_count; open++) begin
        row = open_rows[open];
        current = access_current(wl[row], store[row][column], blt[column]) * dt;
        share = (store[row][column] - blt[column]) * SHARED_CAPACITANCE;
        if (current * share > 0.0 && current * current > share * share) current = share;
        store[row][column] -= current / STORE_CAPACITANCE;
        charge_t += current;
        if (rising[row] != 0.0) begin
          coupling = conducting(wl[row], store[row][column], blt[column]) ? GATE_COUPLING_ON / 2.0 : GATE_COUPLING_OFF;
          store[row][column] += coupling * rising[row] / STORE_CAPACITANCE;
          charge_t += coupling * rising[row];
        end
      end

      // release of the equaliser's channel charge, and the cancellers taking it back
      if (releasing) begin
        charge_t += RELEASE_CHARGE * dt / (RELEASE_END - RELEASE_START);
        charge_b += RELEASE_CHARGE * dt / (RELEASE_END - RELEASE_START);
      end
      if (cancelling) begin
        charge_t += CANCEL_CHARGE * dt / (CANCEL_END - CANCEL_START);
        charge_b += CANCEL_CHARGE * dt / (CANCEL_END - CANCEL_START);
      end

      // equaliser and links to VBLP, once the line driver passes eq
      if (equalising && !closed_form) begin
        charge_t += ((blb[column] - blt[column]) / EQUALISER_RESISTANCE + (VBLP - blt[column]) / LINK_RESISTANCE) * dt;
        charge_b += ((blt[column] - blb[column]) / EQUALISER_RESISTANCE + (VBLP - blb[column]) / LINK_RESISTANCE) * dt;
      end

      // first inverter over the lead, at its gain about the servoed threshold
      if (fired && !latched)
        charge_b += COMPLEMENT_CAPACITANCE * FIRST_GAIN * (first_threshold - blt[column]) * dt / LEAD;

      // latch resolution and restore, to the rails, with the open cell following its bitline
      if (latched) begin
        charge_b += COMPLEMENT_CAPACITANCE * (first_threshold - blt[column]) * dt / LATCH_TIME_CONSTANT;
        charge_t += BITLINE_CAPACITANCE * (second_threshold - blb[column]) * dt / LATCH_TIME_CONSTANT;
      end

      // coupled pair, each total including the pair capacitance
      change_t = (COMPLEMENT_CAPACITANCE * charge_t + PAIR_CAPACITANCE * charge_b) / DET;
      change_b = (PAIR_CAPACITANCE * charge_t + BITLINE_CAPACITANCE * charge_b) / DET;
      // the amplifier's devices hold the bitlines within the rails
      level = blt[column] + change_t;
      blt[column] = level < 0.0 ? 0.0 : level > VDD ? VDD : level;
      level = blb[column] + change_b;
      blb[column] = level < 0.0 ? 0.0 : level > VDD ? VDD : level;

      // The write driver pulls one side to VSS after the step's other charges, and decays it
      // as an RC. Taken with the other charges, it stalled a coarse step against the latch,
      // which puts back more than a bitline's level each step, and a 0 was not written.
      if (wen && csel[column % 4]) begin
        if (wdata[column / 4]) begin
          pulled = blb[column] * (1.0 - keep_b);
          blb[column] -= pulled;
          blt[column] -= pulled * PAIR_CAPACITANCE / BITLINE_CAPACITANCE;
        end else begin
          pulled = blt[column] * (1.0 - keep_t);
          blt[column] -= pulled;
          blb[column] -= pulled * PAIR_CAPACITANCE / COMPLEMENT_CAPACITANCE;
        end
      end

      if (closed_form) begin
        x = blt[column] - VBLP;
        y = blb[column] - VBLP;
        blt[column] = VBLP + m11 * x + m12 * y;
        blb[column] = VBLP + m21 * x + m22 * y;
      end
      if (closed_form) begin
        x = blt[column] > VBLP ? blt[column] - VBLP : VBLP - blt[column];
        y = blb[column] > VBLP ? blb[column] - VBLP : VBLP - blb[column];
        if (x > farthest) farthest = x;
        if (y > farthest) farthest = y;
      end
    end

    // COLUMN MUX
    // bit b of word c is column 4b+c, and a data line keeps its level between reads
    if (csel != 0 && !wen)
      for (int bit_index = 0; bit_index < 4; bit_index++)
        for (int word = 0; word < 4; word++)
          if (csel[word]) dl[bit_index] = blt[4 * bit_index + word] > VBLP;

    // the array idles once a coarse step leaves it equalised with nothing else driven
    idle = closed_form && open_count == 0 && eq && !fired && !(wen && csel != 0) && farthest < SETTLED;
  endtask


endmodule
