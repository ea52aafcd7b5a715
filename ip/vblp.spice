.subckt vblp vblp vsl vdd vss
* REFERENCE
* VDD/2 from high poly, about 0.55 uA at 1.8 V. Only the buffer's input gate loads it.
xref_upper vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=1600
xref_lower ref vss vss sky130_fd_pr__res_high_po w=0.35 l=1600
xref_cap ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BIAS
* The current follows VDD - Vsg over the poly resistor, not VDD squared as a device with its
* gate at VSS would (that drew 4 to 12 uA from 1.62 to 1.98 V).
xbias bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_r bias vss vss sky130_fd_pr__res_high_po w=0.35 l=2150

* ERROR AMPLIFIER
* PMOS pair, VBLP on the mirror side, so drive rises with VBLP
xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_fb mirror vblp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref drive ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_fb mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ref drive mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The output node is the dominant pole. Above the zero the series resistor sets the
* amplifier's gain, so drive's own pole stays above the loop's crossover.
xzero drive zero vss sky130_fd_pr__res_high_po w=0.35 l=1500
xzero_cap zero vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* OUTPUT
* Driven sink and a mirrored source. The bitlines' net charge runs either way by corner
* and data, and the source covers the largest pull-up that a run of reads asks for.
xsource vblp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink vblp drive vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DECOUPLER
* 4 pF of MIM and about 8 pF of low-threshold gate, which is inverted at VDD/2 at every corner
xdecouple vblp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5
xgate_cap vss vblp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SENSE LINES' MID-RAIL
* A divider of its own, so the sense lines' charge stays off the reference
xvsl_upper vdd vsl vss sky130_fd_pr__res_high_po w=0.35 l=300
xvsl_lower vsl vss vss sky130_fd_pr__res_high_po w=0.35 l=300
xvsl_decouple vsl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends vblp
