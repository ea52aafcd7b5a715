conventional: the same amplifier fired as a conventional latch, all four lines at once
.include $ROOT/benches/offset_harness.spice

* NO LEAD
* The second inverter's lines take sae itself, one kit inverter making the complement
xno_lead_b sae_in 0 0 vdd vdd sae2_b_raw sky130_fd_sc_hd__inv_1
vno_lead sae2_raw sae_in 0

.control
* 4 of 40 latches at tt fell outside half this bracket
let bracket = 0.128
let steps = 8
* most boundaries lie within the first window; the second case's boundary lay from 6.5 mV of
* trial below the first's (fs) to 10 mV above it (ff) in the CI run of bab8c42, where a window
* of 8 mV either side missed it 34 times in 40 at ff and cost the full bracket's 8 accesses
let first_half = 0.064
let first_steps = 7
let near_half = 0.016
let near_steps = 5
.include $ROOT/benches/offset_search.spice
.endc
.end
