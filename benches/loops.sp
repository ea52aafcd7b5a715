loops: servo phase margin with the loop broken at the error amplifier's output, and start-up
* SUPPLIES
* the AC run's at their level, the start-up runs' ramped
.param ramp=100n
vdd vdd 0 {vdd}
vramp vramp 0 pwl(0 0 {ramp} {vdd})

* LOOP FOR THE AC RUN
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

* START-UP FROM VSS AND FROM VDD
* Two closed loops, each with its own divider and loads. One starts with every node at
* VSS, the other with the servo's nodes at the final VDD.
xlow nbias_low nbias_low vblp_low vramp 0 servo
xvblp_low vblp_low vsl_ramp vramp 0 vblp
xhigh nbias_high nbias_high vblp_high vramp 0 servo
xvblp_high vblp_high vsl_high vramp 0 vblp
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
xfeet_high0 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high1 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high2 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high3 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high4 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high5 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high6 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high7 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high8 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high9 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high10 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high11 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high12 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high13 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high14 nbias_high vblp_high vsl_ramp vramp 0 feet
xfeet_high15 nbias_high vblp_high vsl_ramp vramp 0 feet
.ic v(nbias_high)={vdd} v(xhigh.m)={vdd} v(xhigh.up)={vdd} v(xhigh.dn)={vdd} v(xhigh.foot)={vdd}
+ v(xhigh.tail)={vdd} v(xhigh.mirror)={vdd} v(vblp_high)={vdd}

.save v(vblp) v(xservo.m) v(xservo.tail) v(xservo.mirror) v(vramp) v(ota) v(fb) v(xlow.m) v(xhigh.m) v(vblp_low) v(vblp_high)
.control
op
let nbias_v = v(ota)
let mirror_v = v(xservo.mirror)
echo "nbias_v = $&nbias_v"
echo "mirror_v = $&mirror_v"
ac dec 20 1 1g
let loop_re = real(-v(ota)/v(fb))
let loop_im = imag(-v(ota)/v(fb))
set wr_singlescale
set wr_vecnames
wrdata loops_ac.dat loop_re loop_im
tran 5n 5.2u uic
wrdata loops_tran.dat v(vramp) v(xlow.m) v(xhigh.m) v(vblp_low) v(vblp_high)
.endc
.end
