.subckt bitcell bl wl vss
* access device: thick oxide so a VPP wordline stores a full VDD
xaccess bl wl store vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
* store: 3.4 um square MIM, about 25 fF
xstore store vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
.ends bitcell
