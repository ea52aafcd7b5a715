.subckt precharge blt blb eq eq_b vblp vdd vss
* EQUALISER
* low threshold: a standard NMOS with its gate at VDD measured 240 kOhm at VDD/2 at fs -40 C,
* this flavour 25 kOhm at W = 1.5 um (DC, schematic)
xequal blt eq blb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CANCELLERS
* Half the equaliser on each bitline, source tied to drain and switched by eq_b, takes back
* the charge the equaliser injects as eq falls. A canceller is also on while its bitline sits
* low, so every access it leaves the pair lower; the PMOS balancers, on while their bitline
* sits high, make that good. Low-threshold balancers overdid it at tt
xcancel_t blt eq_b blt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcancel_b blb eq_b blb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbalance_t blt eq blt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbalance_b blb eq blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LINKS TO VBLP
* NMOS and PMOS on each bitline: NMOS links alone pumped VBLP down at every equalise
xlink_nt blt eq vblp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlink_nb blb eq vblp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlink_pt blt eq_b vblp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlink_pb blb eq_b vblp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends precharge
