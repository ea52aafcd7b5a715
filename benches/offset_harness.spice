* Amplifier offset on the bench: one column among 15 firing neighbours, the array's control path
.include $ROOT/ip/column.spice
.include $ROOT/ip/line_driver.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* ACCESSES
* One access every tw on the sequencer's schedule: eq low from T0 to T5's falling edge, sae
* from T1's falling edge to T5's falling edge. The control block steps the injection sources
* once eq is low and clears them before the latches let go.
.param t0=1n tw=20n edge=0.1n t_sae=3.75n t_close=13.75n
.param signal_gain=4 data_gain=4
veq eq_src 0 pulse({vdd} 0 {t0} {edge} {edge} {t_close-edge} {tw})
vsae sae_src 0 pulse(0 {vdd} {t0+t_sae} {edge} {edge} {t_close-t_sae-edge} {tw})
xsource_eq eq_src 0 0 vddl vddl eq_in sky130_fd_sc_hd__buf_2
xsource_sae sae_src 0 0 vddl vddl sae_in sky130_fd_sc_hd__buf_2

* CONTROL PATH AS IN THE ARRAY
xlines eq_in sae_in sae2_raw sae2_b_raw eq eq_b sae sae_b sae2 sae2_b full vdd 0 line_driver
xservo nbias nbias vblp vdd 0 servo
xvblp vblp vsl vdd 0 vblp

* TARGET COLUMN
* wordlines, select and write held off
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq eq_b sae sae_b sae2 sae2_b full nbias vblp vsl 0 0 0 dl vdd 0 column
xload dl 0 0 vddl vddl dl_out sky130_fd_sc_hd__buf_2
* the drawn column's bitline wiring, as in the array
cwire_t xcol.blt 0 35.8f
cwire_b xcol.blb 0 35.6f
cwire_pair xcol.blt xcol.blb 4.1f

* SIGNAL INJECTION
* The column has no bitline ports, so the coupling reaches them by hierarchical name.
vsignal signal 0 0
vdata data 0 0
esignal signal_step 0 signal 0 {signal_gain}
edata data_step 0 data 0 {data_gain}
vhold hold 0 0
* the number of the search that each trial belongs to, for the post to read
vsearch search 0 0
xcouple_t signal_step xcol.blt sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcouple_b hold xcol.blb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
esplit split 0 xcol.blt xcol.blb 1

* OTHER AMPLIFIERS
* The 15 neighbours share every control line and reference with the target but none of its
* devices, so they stand as one copy whose kit devices carry m = 15; their own mismatch draw
* does not enter the target's offset.
.include $ROOT/build/bench/sense_amp_x15.spice
.include $ROOT/build/bench/precharge_x15.spice
xothers_amp blt_others blb_others sae sae_b sae2 sae2_b full nbias eq eq_b vsl vdd 0 sense_amp_x15
xothers_precharge blt_others blb_others eq eq_b vblp vdd 0 precharge_x15
* rest of each column's bitline with its drawn wiring, about 45 fF, and the data coupling
xothers_load_t blt_others 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 m=15
xothers_load_b blb_others 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 m=15
xothers_couple_t data_step blt_others sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=15
xothers_couple_b hold blb_others sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=15

* THRESHOLDS
* Two more amplifiers on the same bias, input tied to output, one with only its first
* inverter fired and one with only its second. Each is its own mismatch draw, so they show
* the thresholds the servo gives, not the target's.
xfirst first first vdd 0 0 vdd 0 nbias 0 vdd vsl vdd 0 sense_amp
xsecond second second 0 vdd vdd 0 0 nbias 0 vdd vsl vdd 0 sense_amp

* KLU is a quarter faster here than the default solver. With the line driver's kit cells
* extracted it took 33 Newton iterations a time point in the first 30 ns of a tt run against 4
* without KLU, and an attofarad from every node to ground brings it back to 4.
.options klu cshunt=1e-18
.save v(vdd) v(vblp) v(split) v(signal_step) v(data_step) v(search) v(xcol.blt) v(xcol.blb) v(xcol.xamp.up1) v(xcol.xamp.dn1)
+ v(first) v(second) v(xservo.m) v(nbias) v(vsl) v(sae) v(sae2) v(full)
