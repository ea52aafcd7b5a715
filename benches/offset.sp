offset: split-driving-line amplifier offset after a full access, bisection over consecutive accesses
.include $ROOT/benches/offset_harness.spice

* LEAD
xlead sae sae2_raw sae2_b_raw vdd 0 lead_delay

.control
let bracket = 0.064
let steps = 7
.include $ROOT/benches/offset_search.spice
.endc
.end
