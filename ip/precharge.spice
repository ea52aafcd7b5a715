.subckt precharge blt blb eq vblp vss
* equaliser carries the restore charge, so it is the wide one
xequal blt eq blb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* VBLP links trim the residue left by unequal bitlines within the 3.75 ns of eq
xlink_t blt eq vblp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_b blb eq vblp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends precharge
