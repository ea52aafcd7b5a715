.subckt servo nbias fb vblp vdd vss
* fb is the replica's foot gate. The array ties it to nbias; the loop bench breaks the
* loop there.

* REPLICA
* One amplifier inverter as fired, input tied to output, so m sits at its threshold
xhead up vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp m m up vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn m m dn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xfire dn vdd foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoot foot fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ERROR AMPLIFIER
* PMOS pair, since the inputs sit at VDD/2 and an NMOS pair has no tail headroom at fs
* cold. m above VBLP raises nbias. Large pair for a small offset.
xtail tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_m mirror m tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_ref nbias vblp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_m mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ref nbias mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole, and the store for 33 foot gates
xcomp nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends servo
