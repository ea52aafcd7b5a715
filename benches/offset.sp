offset: split-driving-line amplifier offset after a full access, bisection over consecutive accesses
.include $ROOT/benches/offset_harness.spice

* LEAD
xlead sae sae2_raw sae2_b_raw vdd 0 lead_delay

.control
* 11 of 200 runs fell outside half this bracket once VBLP was buffered and the lines drawn
let bracket = 0.128
let steps = 8
.include $ROOT/benches/offset_search.spice
.endc
.end
