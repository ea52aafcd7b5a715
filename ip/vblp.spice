.subckt vblp vblp vdd vss
* VDD/2 divider: 2 x 280 kOhm of high poly, 3 uA at 1.8 V
xupper vdd vblp vss sky130_fd_pr__res_high_po w=0.35 l=300
xlower vblp vss vss sky130_fd_pr__res_high_po w=0.35 l=300
* decoupler holds VBLP against one access's charge, 20 x 20 um, about 0.8 pF
xdecouple vblp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends vblp
