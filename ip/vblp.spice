.subckt vblp_buffer vblp vsl drive gate vdd vss
* drive is the error amplifier's output, and gate the output stage's input with the
* compensation. The cell vblp ties them; the loops bench breaks both loops there.

* REFERENCE
* VDD/2 from high poly, about 0.25 uA at 1.8 V. Only the buffer's input gate loads it, and
* the capacitor is kept small, since a larger one slowed VBLP's start-up from the reference.
xref_upper vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=3600
xref_lower ref vss vss sky130_fd_pr__res_high_po w=0.35 l=3600
xref_cap ref vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* BIAS
* The current follows VDD - Vsg over the poly resistor, not VDD squared as a device with its
* gate at VSS would (that drew 4 to 12 uA from 1.62 to 1.98 V).
xbias bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_r bias vss vss sky130_fd_pr__res_high_po w=0.35 l=4000

* ERROR AMPLIFIER
* PMOS pair, VBLP on the mirror side, so drive rises with VBLP
xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_fb mirror vblp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_ref drive ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_fb mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ref drive mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
* Series RC from the output stage's input to VBLP rather than to VSS. To VSS the capacitor
* sat at VSS while VBLP rose at power-up, and its slow recharge through the amplifier let
* VBLP overshoot by a third of a volt at ss -40 C (the cell alone, schematic).
xzero gate zero vss sky130_fd_pr__res_high_po w=0.35 l=300
xzero_cap zero vblp sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* OUTPUT
* Class AB. The sink takes drive directly. Two thirds of its current, copied by the sense
* device, is taken from a fixed feed, and what is left is mirrored up to the source at 16
* times, 2 in the NMOS mirror and 8 in the PMOS one. The source so rises to about 8.6 uA at
* tt as drive falls to VSS, and both devices carry about 1.0 uA at rest (operating points
* of the cell alone, schematic). A source mirrored from the bias alone left VBLP 146 mV
* short 5 us after power-up (loops bench, tt, -40 C). A first cut with a smaller feed and
* both mirror gains in the PMOS let VBLP sag 13 mV under a run of reads at fs -40 C
* (precharge bench), as the source's gate node was slow.
xsink vblp gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsense split gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed split bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsplit split split vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull pgate split vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgate pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource vblp pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DECOUPLER
* 4 pF of MIM and about 8 pF of low-threshold gate, which is inverted at VDD/2 at every corner
xdecouple vblp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5
xgate_cap vss vblp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SENSE LINES' MID-RAIL
* A divider of its own, so the sense lines' charge stays off the reference
xvsl_upper vdd vsl vss sky130_fd_pr__res_high_po w=0.35 l=300
xvsl_lower vsl vss vss sky130_fd_pr__res_high_po w=0.35 l=300
xvsl_decouple vsl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends vblp_buffer

.subckt vblp vblp vsl vdd vss
xbuffer vblp vsl drive drive vdd vss vblp_buffer
.ends vblp
