* equalise: precharge and VBLP on 16 bitline pairs, restored by kit drivers in place of the amplifiers
.include $ROOT/benches/schedule.spice
.include $ROOT/ip/line_driver.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vhalf half 0 {vdd/2}

* CONTROLS
* Sixteen accesses from t0, eight restoring 1s and eight restoring 0s
.param t0=2n
vdata data_src 0 pwl(0 {vdd} {t0+8*taccess-tclk/2} {vdd} {t0+8*taccess-tclk/2+tedge} 0)
xb_data data_src 0 0 vddl vddl data sky130_fd_sc_hd__buf_4
xb_data_b data_src 0 0 vddl vddl data_b sky130_fd_sc_hd__inv_4
xb_zero 0 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2
xschedule zero wl_sel eq sae csel wen vddl 0 schedule t0={t0}

* CONTROL BUFFERS AND LEAD AS IN THE ARRAY
xlines eq sae sae2_raw sae2_b_raw eq_a eq_b sae_a sae_b sae2 sae2_b full vdd 0 line_driver
xlead sae_a sae2_raw sae2_b_raw vdd 0 lead_delay
xvblp vblp vsl vdd 0 vblp

* BITLINE PAIRS
* Each pair carries its column's cells, dummies, column_io and precharge. A kit tristate
* driver stands in for the amplifier: it holds the pair at the rails while sae is high and
* lets go as sae falls, and about 8 fF on each bitline (estimated from the amplifier's
* gates and drains) for its load. An amplifier held off in its place is no load to judge
* by, since its floating sense lines share charge with the bitlines.
.subckt pair data data_b sae_b eq eq_b vblp vdd vss
xcell0 blt vss vss bitcell
xcell1 blt vss vss bitcell
xcell2 blt vss vss bitcell
xcell3 blt vss vss bitcell
xcell4 blt vss vss bitcell
xcell5 blt vss vss bitcell
xcell6 blt vss vss bitcell
xcell7 blt vss vss bitcell
xcell8 blt vss vss bitcell
xcell9 blt vss vss bitcell
xcell10 blt vss vss bitcell
xcell11 blt vss vss bitcell
xcell12 blt vss vss bitcell
xcell13 blt vss vss bitcell
xcell14 blt vss vss bitcell
xcell15 blt vss vss bitcell
xdummy blb vss dummy
xprecharge blt blb eq eq_b vblp vdd vss precharge
xio blt blb dl vss vss vss vdd vss column_io
xrestore_t data sae_b vss vss vdd vdd blt sky130_fd_sc_hd__ebufn_2
xrestore_b data_b sae_b vss vss vdd vdd blb sky130_fd_sc_hd__ebufn_2
xamp_t blt vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xamp_b blb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cwire_t blt vss 15f
cwire_b blb vss 15f
.ends pair

xpair0 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair1 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair2 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair3 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair4 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair5 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair6 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair7 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair8 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair9 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair10 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair11 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair12 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair13 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair14 data data_b sae_b eq_a eq_b vblp vdd 0 pair
xpair15 data data_b sae_b eq_a eq_b vblp vdd 0 pair

.save v(half) v(eq_a) v(eq_b) v(vblp) v(xpair0.blt) v(xpair0.blb) v(xpair15.blt) v(xpair15.blb)
.tran 100p {t0+16*taccess+tcq}
.control
run
let h = v(half)[0]
let cm = (v(xpair0.blt) + v(xpair0.blb))/2
let err = max(abs(v(xpair0.blt) - v(xpair0.blb)), abs(cm - v(vblp)))
let level = max(abs(v(xpair0.blt) - v(vblp)), abs(v(xpair0.blb) - v(vblp)))
let vblp_error = abs(v(vblp) - h)
let tacc = 20n
let tfire = 0.7n + 3.75n

* EQUALISE, the last restore of each value and the release after it
let eq_ns = 0
let release_mv = 0
let firing_mv = 0
let vblp_mv = 0
let window_ns = 100
foreach k 7 14
  let start = 2n + $k*tacc
  let next = start + tacc
  let after = next + 1n
  meas tran t_rise when v(eq_a)=$&h rise=1 from=$&start
  meas tran t_fall when v(eq_a)=$&h fall=1 from=$&next
  meas tran t_done when err=0.01 fall=last from=$&t_rise to=$&after
  let before = t_fall - 0.3n
  meas tran cm_held find cm at=$&before
  let fire = next + tfire
  meas tran cm_fire find cm at=$&fire
  meas tran level_fire find level at=$&fire
  meas tran vblp_fire find vblp_error at=$&fire
  meas tran vblp_end find vblp_error at=$&next
  let eq_ns = max(eq_ns, 1e9*(t_done - t_rise))
  let window_ns = min(window_ns, 1e9*(t_fall - t_rise))
  let release_mv = max(release_mv, 1e3*abs(cm_fire - cm_held))
  let firing_mv = max(firing_mv, 1e3*level_fire)
  let vblp_mv = max(vblp_mv, 1e3*max(vblp_fire, vblp_end))
end
echo "eq_ns = $&eq_ns"
echo "window_ns = $&window_ns"
echo "release_mv = $&release_mv"
echo "firing_mv = $&firing_mv"
echo "vblp_mv = $&vblp_mv"
.endc
.end
