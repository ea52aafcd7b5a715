.subckt sense_amp blt blb sae sae_b sae2 sae2_b full nbias eq eq_b vsl vdd vss
* FIRST INVERTER, BLT IN, BLB OUT
xmp1 blb blt up1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 blb blt dn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* head and foot, fired at sae
* The servo sets only the foot. A starved head as well would make both sides current
* sources, and the inverter would lose its gain over the lead. The head is a plain switch,
* since its gate swings every access on 16 columns.
xhead1 up1 sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire1 dn1 sae foot1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoot1 foot1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND INVERTER, BLB IN, BLT OUT
* Same devices as the first, on the same bias, so the two thresholds track.
xmp2 blt blb up2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 blt blb dn2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* head and foot, fired at sae2
xhead2 up2 sae2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire2 dn2 sae2 foot2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoot2 foot2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KICK CANCELLERS
* A line left floating when its head or foot switches off was kicked 0.15 V past the rail
* by the switch's own gate edge (UP1 2.15 V at ff -40 C). Each device, shorted across its
* line and driven by the opposite edge, takes most of that charge back. W 0.7 left less
* overshoot than W 0.5 (stress bench, ff, schematic).
xkick_up1 up1 sae up1 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
xkick_dn1 dn1 sae_b dn1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
xkick_up2 up2 sae2 up2 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
xkick_dn2 dn2 sae2_b dn2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98

* RESTORE
* The feet are starved, so full-on devices beside them close once the latch has decided.
* The heads already switch at full strength.
xfull_n1 dn1 full vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfull_n2 dn2 full vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SENSE LINES AT REST
* Each pair is shorted while eq is high and linked to VSL, a mid-rail of its own, so every
* access starts near the same level whatever the last data, where none of the four
* amplifier devices conducts. A rest level left to the pair alone followed the data, 0.63 V
* after a 1 and 1.24 V after a 0, and moved the offset by 9 mV from one access to the next
* (offset bench, tt, schematic).
* The short is an NMOS alone. It leaves UP up to 0.25 V above DN after a swing to VDD at
* ss and fs -40 C, which gives MP1 at most 0.38 V of source-gate voltage before its firing,
* about the 0.38 V that MN1 saw at fs -40 C with transmission gates (split bench, schematic).
* The PMOS halves cost 0.075 pJ an access on eq_b (energy bench, tt), and without them the
* offset fell by 2.6 to 6.7 mV at every corner (offset bench, 4 samples, schematic).
xrest_n1 up1 eq dn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlink1 dn1 eq vsl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrest_n2 up2 eq dn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlink2 dn2 eq vsl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sense_amp
