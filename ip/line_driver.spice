.subckt line_driver up1 dn1 sae sae_b eq eq_b vblp vdd vss
* pull-up and pull-down for 16 first inverters: 20 mV drop at 16 x 40 uA
xup1 up1 sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdn1 dn1 sae vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* lines shorted by a full transmission gate, since UP1 starts at VDD. No link to VBLP,
* for the reason given in sense_amp
xeq1_n up1 eq dn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeq1_p up1 eq_b dn1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load, 16 column pitches of line each
cwire_up1 up1 vss 20f
cwire_dn1 dn1 vss 20f
.ends line_driver
