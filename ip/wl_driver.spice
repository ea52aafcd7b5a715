.subckt wl_driver sel wl vdd vpp vss
* select complement at VDD level
xinv_p sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_n sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level shifter: the NMOS see only VDD on the gate, so they are sized at fs cold
* against the fast PMOS with 2x margin
xshift_na high_b sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.9 as=0.9 pd=6.6 ps=6.6
xshift_nb high sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.9 as=0.9 pd=6.6 ps=6.6
xshift_pa high_b high vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
xshift_pb high high_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46

* driver for 16 access gates and the line
xdrive_p wl high_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
xdrive_n wl high_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=3.2 ps=3.2

* estimated wire load, 16 column pitches
cwire wl vss 15f
.ends wl_driver
