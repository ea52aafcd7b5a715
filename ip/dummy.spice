.subckt dummy bl vss
* the column's 16 dummies as one kit device: their mismatch draw does not matter, and one
* instance is a quarter faster to simulate
xaccess bl vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 m=16
.ends dummy
