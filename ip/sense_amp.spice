.subckt sense_amp blt blb up1 dn1 sae2 sae2_b eq eq_b vblp vdd vss
* first inverter, BLT in and BLB out: long L halves the skew of its threshold. The
* low-threshold PMOS is needed because a standard one at L = 1 um leaves the switching
* point 190 mV under VDD/2 at any width; W = 1 centres it at tt
xmp1 blb blt up1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 blb blt dn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* part of the first inverter's PMOS gate load copied onto BLB, source tied to drain so it
* never conducts. Half width, not a full copy: a full copy of both gates puts about 136 fF
* (estimated) of data-dependent channel on UP1 and left the bitlines 85 mV off VDD/2 after
* reads of all 0s; half of the PMOS alone, with xcap_dn2, leaves them within 14 mV for either
* value (precharge bench, tt, schematic)
xbal_p up1 blb up1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* second inverter, BLB in and BLT out: fired after the lead, so speed first
xmp2 blt blb up2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 blt blb dn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* own UP2/DN2 switches, floating from eq low until sae2
xup2 up2 sae2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 dn2 sae2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UP2/DN2 shorted by a full transmission gate, since UP2 starts at VDD. No link to VBLP:
* the pair settles inside one threshold of VBLP, where MP2 and MN2 are off, and a link
* would dump the DN2 charge into VBLP before the UP2 charge arrives
xeq2_n up2 eq dn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeq2_p up2 eq_b dn2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate capacitance on DN2, about 5 fF while DN2 is below VDD - |VTP|, to match UP2's larger
* PMOS junctions, whose surplus charge the floating pair otherwise hands to the bitlines at
* each equalise. With no balance copy the bitlines settled 48 mV off VDD/2 without it and
* 31 mV with it (precharge bench, tt, schematic)
xcap_dn2 vdd dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense_amp
