* SCHEDULE
* Edges of rtl/sequencer.sv's outputs from T0, before clock-to-output
.param tclk=2.5n taccess={8*tclk}
.param twl_rise=0 twl_fall={5*tclk}
.param teq_fall=0 teq_rise={5.5*tclk}
.param tsae_rise={1.5*tclk} tsae_fall={5.5*tclk}
.param twrite_rise={2*tclk} twrite_fall={4*tclk}
.param tread_rise={3*tclk} tread_fall={5*tclk}
.param tdout={5*tclk} tready={7*tclk}

* flop clock-to-output at ss_100C_1v60, and the edge of the ideal sources
.param tcq=0.7n tedge=0.1n

* ACCESS CONTROLS
* One access every taccess from t0, for as long as the run lasts. The bench holds write high
* from half a clock before the T0 of each write to half a clock before the next T0, as the
* sequencer's we_held does. Every output leaves a kit cell on VDDL.
.subckt schedule write wl_sel eq sae csel wen vddl vss params: t0=2n
vwl_sel wl_sel_src vss pulse(0 {vdd} {t0+tcq+twl_rise} {tedge} {tedge} {twl_fall-twl_rise-tedge} {taccess})
veq eq_src vss pulse({vdd} 0 {t0+tcq+teq_fall} {tedge} {tedge} {teq_rise-teq_fall-tedge} {taccess})
vsae sae_src vss pulse(0 {vdd} {t0+tcq+tsae_rise} {tedge} {tedge} {tsae_fall-tsae_rise-tedge} {taccess})
vwrite_sel write_sel_src vss pulse(0 {vdd} {t0+tcq+twrite_rise} {tedge} {tedge} {twrite_fall-twrite_rise-tedge} {taccess})
vread_sel read_sel_src vss pulse(0 {vdd} {t0+tcq+tread_rise} {tedge} {tedge} {tread_fall-tread_rise-tedge} {taccess})
xb_wl_sel wl_sel_src vss vss vddl vddl wl_sel sky130_fd_sc_hd__buf_2
xb_eq eq_src vss vss vddl vddl eq sky130_fd_sc_hd__buf_2
xb_sae sae_src vss vss vddl vddl sae sky130_fd_sc_hd__buf_2
xb_csel read_sel_src write_sel_src write vss vss vddl vddl csel sky130_fd_sc_hd__mux2_1
xb_wen write write_sel_src vss vss vddl vddl wen sky130_fd_sc_hd__and2_1
.ends schedule
