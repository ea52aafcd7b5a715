* split: bitline signal after a write and after a restore, and wordline-to-split time
.include $ROOT/ip/column.spice
.include $ROOT/ip/array.spice
.include $ROOT/ip/line_driver.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}

* CONTROLS
* Five accesses on the sequencer's schedule, 20 ns apart from t0 = 2 ns, all on word 0
* (columns 0, 4, 8 and 12): write 0101 to row 3, write 1010 to row 5, read row 5, read row 3,
* and read row 5 with the amplifier held off. The read of row 3 and the held-off read so
* follow an access that left the opposite data on their bitlines.
.param t0=2n tw=20n edge=0.1n
.param ta={t0} tb={t0+tw} tc={t0+2*tw} td={t0+3*tw} te={t0+4*tw}
vwl_sel3 sel3_src 0 pwl(0 0 {ta} 0 {ta+edge} {vdd} {ta+12.5n} {vdd} {ta+12.5n+edge} 0
+ {td} 0 {td+edge} {vdd} {td+12.5n} {vdd} {td+12.5n+edge} 0)
vwl_sel5 sel5_src 0 pwl(0 0 {tb} 0 {tb+edge} {vdd} {tb+12.5n} {vdd} {tb+12.5n+edge} 0
+ {tc} 0 {tc+edge} {vdd} {tc+12.5n} {vdd} {tc+12.5n+edge} 0
+ {te} 0 {te+edge} {vdd} {te+12.5n} {vdd} {te+12.5n+edge} 0)
veq eq_src 0 pwl(0 {vdd} {ta} {vdd} {ta+edge} 0 {ta+13.75n} 0 {ta+13.75n+edge} {vdd}
+ {tb} {vdd} {tb+edge} 0 {tb+13.75n} 0 {tb+13.75n+edge} {vdd}
+ {tc} {vdd} {tc+edge} 0 {tc+13.75n} 0 {tc+13.75n+edge} {vdd}
+ {td} {vdd} {td+edge} 0 {td+13.75n} 0 {td+13.75n+edge} {vdd}
+ {te} {vdd} {te+edge} 0 {te+13.75n} 0 {te+13.75n+edge} {vdd})
vsae sae_src 0 pwl(0 0 {ta+3.75n} 0 {ta+3.75n+edge} {vdd} {ta+13.75n} {vdd} {ta+13.75n+edge} 0
+ {tb+3.75n} 0 {tb+3.75n+edge} {vdd} {tb+13.75n} {vdd} {tb+13.75n+edge} 0
+ {tc+3.75n} 0 {tc+3.75n+edge} {vdd} {tc+13.75n} {vdd} {tc+13.75n+edge} 0
+ {td+3.75n} 0 {td+3.75n+edge} {vdd} {td+13.75n} {vdd} {td+13.75n+edge} 0)
vcsel csel_src 0 pwl(0 0 {ta+5n} 0 {ta+5n+edge} {vdd} {ta+10n} {vdd} {ta+10n+edge} 0
+ {tb+5n} 0 {tb+5n+edge} {vdd} {tb+10n} {vdd} {tb+10n+edge} 0
+ {tc+10n} 0 {tc+10n+edge} {vdd} {tc+12.5n} {vdd} {tc+12.5n+edge} 0
+ {td+10n} 0 {td+10n+edge} {vdd} {td+12.5n} {vdd} {td+12.5n+edge} 0)
vwen wen_src 0 pwl(0 0 {ta+5n} 0 {ta+5n+edge} {vdd} {ta+10n} {vdd} {ta+10n+edge} 0
+ {tb+5n} 0 {tb+5n+edge} {vdd} {tb+10n} {vdd} {tb+10n+edge} 0)
vdata_even data_even_src 0 pwl(0 {vdd} {tb} {vdd} {tb+edge} 0)
vdata_odd data_odd_src 0 pwl(0 0 {tb} 0 {tb+edge} {vdd})

* kit buffers give the controls real edges and source impedance
xb_sel3 sel3_src 0 0 vddl vddl wl_sel3 sky130_fd_sc_hd__buf_2
xb_sel5 sel5_src 0 0 vddl vddl wl_sel5 sky130_fd_sc_hd__buf_2
xb_eq eq_src 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
xb_sae sae_src 0 0 vddl vddl sae sky130_fd_sc_hd__buf_2
xb_csel csel_src 0 0 vddl vddl csel0 sky130_fd_sc_hd__buf_2
xb_wen wen_src 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xb_data0 data_even_src 0 0 vddl vddl wdata0 sky130_fd_sc_hd__buf_2
xb_data1 data_odd_src 0 0 vddl vddl wdata1 sky130_fd_sc_hd__buf_2
xb_data2 data_even_src 0 0 vddl vddl wdata2 sky130_fd_sc_hd__buf_2
xb_data3 data_odd_src 0 0 vddl vddl wdata3 sky130_fd_sc_hd__buf_2
xb_zero 0 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2

* ARRAY
* Unused selects and rows are held low by the zero buffer.
xarray zero zero zero wl_sel3 zero wl_sel5 zero zero zero zero zero zero zero zero zero zero
+ eq sae csel0 zero zero zero wen wdata0 wdata1 wdata2 wdata3 dl0 dl1 dl2 dl3 vdd vpp 0 array

* data lines load the sequencer's flops
xload0 dl0 0 0 vddl vddl rd0 sky130_fd_sc_hd__buf_2
xload1 dl1 0 0 vddl vddl rd1 sky130_fd_sc_hd__buf_2
xload2 dl2 0 0 vddl vddl rd2 sky130_fd_sc_hd__buf_2
xload3 dl3 0 0 vddl vddl rd3 sky130_fd_sc_hd__buf_2

* Each sense line is saved under its schematic name and its extracted one. Only the node
* that exists is kept, so the deck serves both views.
.save v(vpp) v(sae) v(vdd) v(xarray.wl3) v(xarray.wl5)
+ v(xarray.xcol0.blt) v(xarray.xcol0.blb)
+ v(xarray.xcol0.xamp.up1) v(xarray.xcol0.xamp.dn1) v(xarray.xcol0.xamp.up2) v(xarray.xcol0.xamp.dn2)
+ v(xarray.xcol0.xamp_up1) v(xarray.xcol0.xamp_dn1) v(xarray.xcol0.xamp_up2) v(xarray.xcol0.xamp_dn2)
+ v(xarray.xcol4.blt) v(xarray.xcol4.blb)
+ v(xarray.xcol4.xamp.up1) v(xarray.xcol4.xamp.dn1) v(xarray.xcol4.xamp.up2) v(xarray.xcol4.xamp.dn2)
+ v(xarray.xcol4.xamp_up1) v(xarray.xcol4.xamp_dn1) v(xarray.xcol4.xamp_up2) v(xarray.xcol4.xamp_dn2)
+ v(xarray.xcol8.blt) v(xarray.xcol8.blb)
+ v(xarray.xcol8.xamp.up1) v(xarray.xcol8.xamp.dn1)
+ v(xarray.xcol8.xamp_up1) v(xarray.xcol8.xamp_dn1)
+ v(xarray.xcol12.blt) v(xarray.xcol12.blb)
+ v(xarray.xcol12.xamp.up1) v(xarray.xcol12.xamp.dn1)
+ v(xarray.xcol12.xamp_up1) v(xarray.xcol12.xamp_dn1)
* KLU took the extracted split run at fs 85 C from 97 s to 39 s of CPU, nearly all of it saved
* in factoring the coupling capacitors of the drawn columns
.options klu
.tran 100p {te+tw}
.control
run
set wr_singlescale
set wr_vecnames
wrdata split.dat all
.endc
.end
