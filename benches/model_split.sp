* model_split: wordline-to-split time of the transistors, as the split bench takes it
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/column.spice
.include $ROOT/ip/array.spice
.include $ROOT/ip/line_driver.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}

* CONTROLS
* Two accesses of row 3 on the sequencer's schedule from t0: write 0101 to word 0 (columns
* 0, 4, 8 and 12), then read it with the amplifier held off.
.param t0=2n tw=20n edge=0.1n
.param ta={t0} tb={t0+tw}
vwl_sel3 sel3_src 0 pwl(0 0 {ta} 0 {ta+edge} {vdd} {ta+12.5n} {vdd} {ta+12.5n+edge} 0
+ {tb} 0 {tb+edge} {vdd} {tb+12.5n} {vdd} {tb+12.5n+edge} 0)
veq eq_src 0 pwl(0 {vdd} {ta} {vdd} {ta+edge} 0 {ta+13.75n} 0 {ta+13.75n+edge} {vdd}
+ {tb} {vdd} {tb+edge} 0 {tb+13.75n} 0 {tb+13.75n+edge} {vdd})
vsae sae_src 0 pwl(0 0 {ta+3.75n} 0 {ta+3.75n+edge} {vdd} {ta+13.75n} {vdd} {ta+13.75n+edge} 0)
vwrite write_src 0 pwl(0 0 {ta+5n} 0 {ta+5n+edge} {vdd} {ta+10n} {vdd} {ta+10n+edge} 0)
xb_sel3 sel3_src 0 0 vddl vddl wl_sel3 sky130_fd_sc_hd__buf_2
xb_eq eq_src 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
xb_sae sae_src 0 0 vddl vddl sae sky130_fd_sc_hd__buf_2
xb_csel write_src 0 0 vddl vddl csel0 sky130_fd_sc_hd__buf_2
xb_wen write_src 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xb_one vddl 0 0 vddl vddl one sky130_fd_sc_hd__buf_2
xb_zero 0 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2

* ARRAY
xarray zero zero zero wl_sel3 zero zero zero zero zero zero zero zero zero zero zero zero
+ eq sae csel0 zero zero zero wen one zero one zero dl0 dl1 dl2 dl3 vdd vpp 0 array
xload0 dl0 0 0 vddl vddl rd0 sky130_fd_sc_hd__buf_2
xload1 dl1 0 0 vddl vddl rd1 sky130_fd_sc_hd__buf_2
xload2 dl2 0 0 vddl vddl rd2 sky130_fd_sc_hd__buf_2
xload3 dl3 0 0 vddl vddl rd3 sky130_fd_sc_hd__buf_2

.save v(vpp) v(xarray.wl3)
+ v(xarray.xcol0.blt) v(xarray.xcol0.blb) v(xarray.xcol4.blt) v(xarray.xcol4.blb)
+ v(xarray.xcol8.blt) v(xarray.xcol8.blb) v(xarray.xcol12.blt) v(xarray.xcol12.blb)
+ v(xarray.xcol0.xcell3.store) v(xarray.xcol4.xcell3.store)
.options klu
.tran 100p {tb+tw}
.control
run
set wr_singlescale
set wr_vecnames
wrdata $SIGNOFF_DIR/model_split.dat all
.endc
.end
