* lead: sae2 after sae, back to back and after an idle time
.include $ROOT/benches/schedule.spice
.include $ROOT/ip/line_driver.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vhalf half 0 {vdd/2}
vone one 0 {vdd}

* CONTROLS
* Two back-to-back accesses from t0, then one after tidle without any
.param t0=2n tidle=1u
.param tfire={tcq+tsae_rise} twidth={tsae_fall-tsae_rise-tedge}
.param tlate={t0+2*taccess+tidle}
vsae sae_src 0 pwl(0 0 {t0+tfire} 0 {t0+tfire+tedge} {vdd} {t0+tfire+twidth} {vdd}
+ {t0+tfire+twidth+tedge} 0 {t0+taccess+tfire} 0 {t0+taccess+tfire+tedge} {vdd}
+ {t0+taccess+tfire+twidth} {vdd} {t0+taccess+tfire+twidth+tedge} 0 {tlate+tfire} 0
+ {tlate+tfire+tedge} {vdd} {tlate+tfire+twidth} {vdd} {tlate+tfire+twidth+tedge} 0)
xb_sae sae_src 0 0 vddl vddl sae sky130_fd_sc_hd__buf_2

* LEAD AS IN THE ARRAY
* The line driver buffers sae and the lead's outputs onto the column lines, with their
* estimated wire loads
xb_eq one 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
xlines eq sae sae2_raw sae2_b_raw eq_a eq_b sae_a sae_b sae2 sae2_b full vdd 0 line_driver
xlead sae_a sae2_raw sae2_b_raw vdd 0 lead_delay

* LOADS
* switch gates of 16 columns on each line, estimated
cload_sae sae_a 0 40f
cload_sae_b sae_b 0 40f
cload_sae2 sae2 0 40f
cload_sae2_b sae2_b 0 40f

.save v(half) v(sae_a) v(sae2) v(sae2_b)
.tran 20p {tlate+taccess}
.control
run
let half = v(half)[0]
meas tran first trig v(sae_a) val=$&half rise=1 targ v(sae2) val=$&half rise=1
meas tran second trig v(sae_a) val=$&half rise=2 targ v(sae2) val=$&half rise=2
meas tran idle trig v(sae_a) val=$&half rise=3 targ v(sae2) val=$&half rise=3
let lead_ns = 1e9*second
let lead_first_ns = 1e9*first
let lead_idle_ns = 1e9*idle
let lead_idle_pct = 100*(idle - second)/second
echo "lead_ns = $&lead_ns"
echo "lead_first_ns = $&lead_first_ns"
echo "lead_idle_ns = $&lead_idle_ns"
echo "lead_idle_pct = $&lead_idle_pct"
.endc
.end
