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

    parameter real STEP = 2e-12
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

  real wl[16];
  real store[16][16];          // [row][column]
  real blt[16], blb[16];
  real rise_time[16], fall_time[16], fall_level[16];
  real leaked_at[16];          // last time each row's stores were brought up to date
  real sae_time, eq_time;
  logic fired, equalising, eq_seen;
  logic [15:0] selected;       // wl_sel as the last step saw it

  // ACCESS DEVICE
  // current from side a to side b, square law in triode and saturation with the bulk-charge
  // factor, body effect on the low side, and mobility falling with overdrive
  function automatic real access_current(input real gate, input real a, input real b);
    real low, high, threshold, overdrive, drop, gain, current, bulk;
    low = (a < b) ? a : b;
    high = (a < b) ? b : a;
    threshold = ACCESS_THRESHOLD + BODY_EFFECT * ($sqrt(SURFACE_POTENTIAL + low) - $sqrt(SURFACE_POTENTIAL));
    overdrive = gate - low - threshold;
    if (overdrive <= 0.0) return 0.0;
    drop = high - low;
    gain = ACCESS_GAIN / (1.0 + MOBILITY_DEGRADATION * overdrive);
    bulk = 1.0 + BODY_EFFECT / (2.0 * $sqrt(SURFACE_POTENTIAL + low));
    current = (drop < overdrive / bulk) ? gain * (overdrive - bulk * drop / 2.0) * drop : gain * overdrive * overdrive / (2.0 * bulk);
    return (a > b) ? current : -current;
  endfunction

  function automatic logic conducting(input real gate, input real a, input real b);
    real low;
    low = (a < b) ? a : b;
    return gate - low > ACCESS_THRESHOLD + BODY_EFFECT * ($sqrt(SURFACE_POTENTIAL + low) - $sqrt(SURFACE_POTENTIAL));
  endfunction

  // WORDLINE
  // A rising wordline is a constant-current ramp while the driver's PMOS is saturated, then
  // RC settling to VPP. A falling one holds through the level shifter's delay, then ramps down.
  function automatic real wordline(input int row, input real now);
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
  function automatic real leaked(input real level, input real elapsed);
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
  end

  // TIME STEP
  always #(STEP * 1e12) begin : step
    real now, level, current, charge_t, charge_b, change_t, change_b, det;
    real rising[16];
    real coupling;
    int open_rows[16];
    int open_count, row;
    real first_threshold, second_threshold;
    logic latched;
    now = $realtime * 1e-12;
    det = BITLINE_CAPACITANCE * COMPLEMENT_CAPACITANCE - PAIR_CAPACITANCE * PAIR_CAPACITANCE;
    first_threshold = VBLP + FIRST_OFFSET;
    second_threshold = VBLP + SECOND_OFFSET;

    // Control edges are taken here rather than in their own processes, so that none races
    // the step.
    if (sae && !fired) sae_time = now;
    fired = sae;
    if (eq != eq_seen) eq_time = now;
    eq_seen = eq;
    if (eq && now - eq_time >= EQUALISE_DELAY) equalising = 1'b1;
    if (!eq && now - eq_time >= EQUALISE_RELEASE) equalising = 1'b0;
    latched = fired && now - sae_time >= LEAD;
    for (int row = 0; row < 16; row++) begin
      if (wl_sel[row] && !selected[row]) begin
        for (int column = 0; column < 16; column++)
          store[row][column] = leaked(store[row][column], now - leaked_at[row]);
        rise_time[row] = now;
      end
      if (!wl_sel[row] && selected[row]) begin
        fall_time[row] = now;
        fall_level[row] = wl[row];
      end
    end
    selected = wl_sel;

    // wordlines, only those selected or still falling
    open_count = 0;
    for (int row = 0; row < 16; row++) begin
      if (selected[row] || wl[row] > 1e-6) begin
        level = wordline(row, now);
        rising[row] = level - wl[row];
        wl[row] = level;
        leaked_at[row] = now;
        open_rows[open_count++] = row;
      end else wl[row] = 0.0;
    end

    for (int column = 0; column < 16; column++) begin
      charge_t = 0.0;
      charge_b = 0.0;

      // charge sharing through each open cell, with its gate's coupling
      for (int open = 0; open < open_count; open++) begin
        row = open_rows[open];
        current = access_current(wl[row], store[row][column], blt[column]) * STEP;
        store[row][column] -= current / STORE_CAPACITANCE;
        charge_t += current;
        coupling = conducting(wl[row], store[row][column], blt[column]) ? GATE_COUPLING_ON / 2.0 : GATE_COUPLING_OFF;
        store[row][column] += coupling * rising[row] / STORE_CAPACITANCE;
        charge_t += coupling * rising[row];
      end

      // release of the equaliser's channel charge, and the cancellers taking it back
      if (!eq && now - eq_time >= RELEASE_START && now - eq_time < RELEASE_END) begin
        charge_t += RELEASE_CHARGE * STEP / (RELEASE_END - RELEASE_START);
        charge_b += RELEASE_CHARGE * STEP / (RELEASE_END - RELEASE_START);
      end
      if (!eq && now - eq_time >= CANCEL_START && now - eq_time < CANCEL_END) begin
        charge_t += CANCEL_CHARGE * STEP / (CANCEL_END - CANCEL_START);
        charge_b += CANCEL_CHARGE * STEP / (CANCEL_END - CANCEL_START);
      end

      // equaliser and links to VBLP, once the line driver passes eq
      if (equalising) begin
        charge_t += ((blb[column] - blt[column]) / EQUALISER_RESISTANCE + (VBLP - blt[column]) / LINK_RESISTANCE) * STEP;
        charge_b += ((blt[column] - blb[column]) / EQUALISER_RESISTANCE + (VBLP - blb[column]) / LINK_RESISTANCE) * STEP;
      end

      // first inverter over the lead, at its gain about the servoed threshold
      if (fired && !latched)
        charge_b += COMPLEMENT_CAPACITANCE * FIRST_GAIN * (first_threshold - blt[column]) * STEP / LEAD;

      // latch resolution and restore, to the rails, with the open cell following its bitline
      if (latched) begin
        charge_b += COMPLEMENT_CAPACITANCE * (first_threshold - blt[column]) * STEP / LATCH_TIME_CONSTANT;
        charge_t += BITLINE_CAPACITANCE * (second_threshold - blb[column]) * STEP / LATCH_TIME_CONSTANT;
      end

      // write driver pulls one side to VSS
      if (wen && csel[column % 4]) begin
        if (wdata[column / 4]) charge_b -= blb[column] / WRITE_RESISTANCE * STEP;
        else charge_t -= blt[column] / WRITE_RESISTANCE * STEP;
      end

      // coupled pair, each total including the pair capacitance
      change_t = (COMPLEMENT_CAPACITANCE * charge_t + PAIR_CAPACITANCE * charge_b) / det;
      change_b = (PAIR_CAPACITANCE * charge_t + BITLINE_CAPACITANCE * charge_b) / det;
      blt[column] = rail(blt[column] + change_t);
      blb[column] = rail(blb[column] + change_b);
    end

    // COLUMN MUX
    // bit b of word c is column 4b+c, and a data line keeps its level between reads
    for (int bit_index = 0; bit_index < 4; bit_index++)
      for (int word = 0; word < 4; word++)
        if (csel[word] && !wen) dl[bit_index] = blt[4 * bit_index + word] > VBLP;
  end

  // the amplifier's devices hold the bitlines within the rails
  function automatic real rail(input real level);
    return level < 0.0 ? 0.0 : level > VDD ? VDD : level;
  endfunction

endmodule
