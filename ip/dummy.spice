.subckt dummy bl vss
* same drain and overlap as bitcell access, gate held off
xaccess bl vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends dummy
