offset: split-driving-line amplifier offset after a full access, bisection over consecutive accesses
.include $ROOT/benches/offset_harness.spice

* LEAD
xlead sae sae2_raw sae2_b_raw vdd 0 lead_delay

.control
* 11 of 200 runs fell outside half this bracket once VBLP was buffered and the lines drawn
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
