loops: servo and VBLP buffer phase margins, each loop broken at its error amplifier's output, and start-up
* SUPPLIES
* the AC run's at their level, the start-up runs' ramped
.param ramp=100n
vdd vdd 0 {vdd}
vramp vramp 0 pwl(0 0 {ramp} {vdd})

* SERVO LOOP FOR THE AC RUN
* The error amplifier's output keeps its own loads (its capacitor and the feet of 16
* amplifiers); the replica's foot gate on the other side is driven by the injection.
xservo ota fb vblp vdd 0 servo
xvblp vblp vsl vdd 0 vblp
lbreak ota fb 1g
cinject fb inject 1
vinject inject 0 dc 0 ac 1
.subckt feet nbias vblp vsl vdd vss
xamp vblp vblp vss vdd vss vdd vss nbias vdd vss vsl vdd vss sense_amp
.ends feet
xfeet0 ota vblp vsl vdd 0 feet
xfeet1 ota vblp vsl vdd 0 feet
xfeet2 ota vblp vsl vdd 0 feet
xfeet3 ota vblp vsl vdd 0 feet
xfeet4 ota vblp vsl vdd 0 feet
xfeet5 ota vblp vsl vdd 0 feet
xfeet6 ota vblp vsl vdd 0 feet
xfeet7 ota vblp vsl vdd 0 feet
xfeet8 ota vblp vsl vdd 0 feet
xfeet9 ota vblp vsl vdd 0 feet
xfeet10 ota vblp vsl vdd 0 feet
xfeet11 ota vblp vsl vdd 0 feet
xfeet12 ota vblp vsl vdd 0 feet
xfeet13 ota vblp vsl vdd 0 feet
xfeet14 ota vblp vsl vdd 0 feet
xfeet15 ota vblp vsl vdd 0 feet

* VBLP LOOP FOR THE AC RUN
* A circuit of its own, so one injection sees one open loop. The break opens both the
* main loop and the one through the compensation to VBLP. The error amplifier's output
* keeps copies of its loads (the series RC and the output stage's gates), held at VDD/2 as
* the decoupled VBLP is; the buffer's own are driven by the injection. The bitlines
* are left off VBLP, since their capacitance would only lower the crossover. The buffer has
* a supply of its own so that its static current can be read.
vdd_buffer vdd_buffer 0 {vdd}
xbuffer_ac vblp_ac vsl_ac drive_ac gate_ac vdd_buffer 0 vblp_buffer
xservo_ac nbias_ac nbias_ac vblp_ac vdd 0 servo
lbreak_vblp drive_ac gate_ac 1g
cinject_vblp gate_ac inject_vblp 1
vinject_vblp inject_vblp 0 dc 0 ac 1
xsink_copy gate_copy drive_ac 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsense_copy gate_copy drive_ac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzero_copy drive_ac zero_copy 0 sky130_fd_pr__res_high_po w=0.35 l=300
xzero_cap_copy zero_copy gate_copy sky130_fd_pr__cap_mim_m3_1 w=26 l=26
vgate_copy gate_copy 0 {vdd/2}

* START-UP FROM VSS AND FROM VDD
* Two closed pairs of loops, each with its own VBLP buffer and loads. One starts with every
* node at VSS, the other with the loops' nodes at the final VDD.
xlow nbias_low nbias_low vblp_low vramp 0 servo
xvblp_low vblp_low vsl_ramp vramp 0 vblp
xhigh nbias_high nbias_high vblp_high vramp 0 servo
* .ic does not reach a node two subcircuits down, so this start takes the buffer itself with
* drive and gate tied as in the cell
xvblp_high vblp_high vsl_high drive_high drive_high vramp 0 vblp_buffer
xfeet_low0 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low1 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low2 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low3 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low4 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low5 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low6 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low7 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low8 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low9 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low10 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low11 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low12 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low13 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low14 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_low15 nbias_low vblp_low vsl_ramp vramp 0 feet
xfeet_high0 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high1 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high2 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high3 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high4 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high5 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high6 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high7 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high8 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high9 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high10 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high11 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high12 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high13 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high14 nbias_high vblp_high vsl_high vramp 0 feet
xfeet_high15 nbias_high vblp_high vsl_high vramp 0 feet
.ic v(nbias_high)={vdd} v(xhigh.m)={vdd} v(xhigh.up)={vdd} v(xhigh.dn)={vdd} v(xhigh.foot)={vdd}
+ v(xhigh.tail)={vdd} v(xhigh.mirror)={vdd} v(vblp_high)={vdd} v(vsl_high)={vdd}
.ic v(drive_high)={vdd} v(xvblp_high.zero)={vdd} v(xvblp_high.mirror)={vdd}
+ v(xvblp_high.tail)={vdd} v(xvblp_high.bias)={vdd} v(xvblp_high.ref)={vdd} v(xvblp_high.split)={vdd}
+ v(xvblp_high.pgate)={vdd}

.save i(vdd_buffer) v(vramp) v(xservo.mirror) v(ota) v(fb) v(drive_ac) v(gate_ac) v(xlow.m) v(xhigh.m) v(vblp_low) v(vblp_high)
.control
op
let nbias_v = v(ota)
let mirror_v = v(xservo.mirror)
let vblp_static_ua = -i(vdd_buffer) * 1e6
echo "nbias_v = $&nbias_v"
echo "mirror_v = $&mirror_v"
echo "vblp_static_ua = $&vblp_static_ua"
ac dec 20 1 1g
let servo_re = real(-v(ota)/v(fb))
let servo_im = imag(-v(ota)/v(fb))
let vblp_re = real(-v(drive_ac)/v(gate_ac))
let vblp_im = imag(-v(drive_ac)/v(gate_ac))
set wr_singlescale
set wr_vecnames
wrdata loops_ac.dat servo_re servo_im vblp_re vblp_im
tran 5n 5.2u uic
wrdata loops_tran.dat v(vramp) v(xlow.m) v(xhigh.m) v(vblp_low) v(vblp_high)
.endc
.end
