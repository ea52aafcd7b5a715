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
.include $ROOT/benches/offset_search.spice
.endc
.end
