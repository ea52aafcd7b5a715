.subckt lead_delay sae sae2 sae2_b vdd vss
* BIAS
* About 1.8 uA in each branch, mirrored one to two into the starved devices. It stays on
* between accesses: started at each access from eq, it made the first cut's lead grow
* from cold. Half the first cut's current with the same current in the starved stages,
* so the always-on bias draws less than the gated one did
xbias_r vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=570
xbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror_n pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1, falling edge starved
xs1_p fall sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1_n fall sae foot1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1_starve foot1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2, rising edge starved
xs2_starve head2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_p rise fall head2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2_n rise fall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sae and delayed sae, so only the firing edge is delayed
xnand_pa sae2_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_pb sae2_b rise vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_na sae2_b sae mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_nb mid rise vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p sae2 sae2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n sae2 sae2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lead_delay
