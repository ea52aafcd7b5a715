* retention: stored levels, read signal, store capacitance and cell leakage at 85 C
.include $ROOT/ip/column.spice
.include $ROOT/ip/array.spice
.include $ROOT/ip/line_driver.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}

* CONTROLS
* Three accesses on the sequencer's schedule, 20 ns apart from t0 = 2 ns, all on word 0
* (columns 0, 4, 8 and 12): write 0101 to row 0, write 1010 to row 1, read row 0.
.param t0=2n tw=20n edge=0.1n
.param ta={t0} tb={t0+tw} tc={t0+2*tw}
vwl_sel0 sel0_src 0 pwl(0 0 {ta} 0 {ta+edge} {vdd} {ta+12.5n} {vdd} {ta+12.5n+edge} 0
+ {tc} 0 {tc+edge} {vdd} {tc+12.5n} {vdd} {tc+12.5n+edge} 0)
vwl_sel1 sel1_src 0 pwl(0 0 {tb} 0 {tb+edge} {vdd} {tb+12.5n} {vdd} {tb+12.5n+edge} 0)
veq eq_src 0 pwl(0 {vdd} {ta} {vdd} {ta+edge} 0 {ta+13.75n} 0 {ta+13.75n+edge} {vdd}
+ {tb} {vdd} {tb+edge} 0 {tb+13.75n} 0 {tb+13.75n+edge} {vdd}
+ {tc} {vdd} {tc+edge} 0 {tc+13.75n} 0 {tc+13.75n+edge} {vdd})
vsae sae_src 0 pwl(0 0 {ta+3.75n} 0 {ta+3.75n+edge} {vdd} {ta+13.75n} {vdd} {ta+13.75n+edge} 0
+ {tb+3.75n} 0 {tb+3.75n+edge} {vdd} {tb+13.75n} {vdd} {tb+13.75n+edge} 0
+ {tc+3.75n} 0 {tc+3.75n+edge} {vdd} {tc+13.75n} {vdd} {tc+13.75n+edge} 0)
vcsel csel_src 0 pwl(0 0 {ta+5n} 0 {ta+5n+edge} {vdd} {ta+10n} {vdd} {ta+10n+edge} 0
+ {tb+5n} 0 {tb+5n+edge} {vdd} {tb+10n} {vdd} {tb+10n+edge} 0
+ {tc+10n} 0 {tc+10n+edge} {vdd} {tc+12.5n} {vdd} {tc+12.5n+edge} 0)
vwen wen_src 0 pwl(0 0 {ta+5n} 0 {ta+5n+edge} {vdd} {ta+10n} {vdd} {ta+10n+edge} 0
+ {tb+5n} 0 {tb+5n+edge} {vdd} {tb+10n} {vdd} {tb+10n+edge} 0)
vdata_even data_even_src 0 pwl(0 {vdd} {tb} {vdd} {tb+edge} 0)
vdata_odd data_odd_src 0 pwl(0 0 {tb} 0 {tb+edge} {vdd})

* kit buffers give the controls real edges and source impedance
xb_sel0 sel0_src 0 0 vddl vddl wl_sel0 sky130_fd_sc_hd__buf_2
xb_sel1 sel1_src 0 0 vddl vddl wl_sel1 sky130_fd_sc_hd__buf_2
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
xarray wl_sel0 wl_sel1 zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ eq sae csel0 zero zero zero wen wdata0 wdata1 wdata2 wdata3 dl0 dl1 dl2 dl3 vdd vpp 0 array
xload0 dl0 0 0 vddl vddl rd0 sky130_fd_sc_hd__buf_2
xload1 dl1 0 0 vddl vddl rd1 sky130_fd_sc_hd__buf_2
xload2 dl2 0 0 vddl vddl rd2 sky130_fd_sc_hd__buf_2
xload3 dl3 0 0 vddl vddl rd3 sky130_fd_sc_hd__buf_2

* LEAKAGE CELLS
* Copies of the cell's access device with the wordline off and the bitline at VDD/2, where
* VBLP holds an idle bitline. Each store is held on a grid of levels around VSS and VDD,
* because a swept operating point of the whole array took 2.5 to 6 minutes of CPU a corner
* (retention bench, schematic).
vleak_bl leak_bl 0 {vdd/2}
xleak_low0 leak_bl 0 0 leak_low0 bitcell_probe
vleak_low0 leak_low0 0 -0.100
xleak_low1 leak_bl 0 0 leak_low1 bitcell_probe
vleak_low1 leak_low1 0 -0.075
xleak_low2 leak_bl 0 0 leak_low2 bitcell_probe
vleak_low2 leak_low2 0 -0.050
xleak_low3 leak_bl 0 0 leak_low3 bitcell_probe
vleak_low3 leak_low3 0 -0.025
xleak_low4 leak_bl 0 0 leak_low4 bitcell_probe
vleak_low4 leak_low4 0 0
xleak_low5 leak_bl 0 0 leak_low5 bitcell_probe
vleak_low5 leak_low5 0 0.025
xleak_low6 leak_bl 0 0 leak_low6 bitcell_probe
vleak_low6 leak_low6 0 0.050
xleak_high0 leak_bl 0 0 leak_high0 bitcell_probe
vleak_high0 leak_high0 0 {vdd-0.200}
xleak_high1 leak_bl 0 0 leak_high1 bitcell_probe
vleak_high1 leak_high1 0 {vdd-0.175}
xleak_high2 leak_bl 0 0 leak_high2 bitcell_probe
vleak_high2 leak_high2 0 {vdd-0.150}
xleak_high3 leak_bl 0 0 leak_high3 bitcell_probe
vleak_high3 leak_high3 0 {vdd-0.125}
xleak_high4 leak_bl 0 0 leak_high4 bitcell_probe
vleak_high4 leak_high4 0 {vdd-0.100}
xleak_high5 leak_bl 0 0 leak_high5 bitcell_probe
vleak_high5 leak_high5 0 {vdd-0.075}
xleak_high6 leak_bl 0 0 leak_high6 bitcell_probe
vleak_high6 leak_high6 0 {vdd-0.050}
xleak_high7 leak_bl 0 0 leak_high7 bitcell_probe
vleak_high7 leak_high7 0 {vdd-0.025}
xleak_high8 leak_bl 0 0 leak_high8 bitcell_probe
vleak_high8 leak_high8 0 {vdd}
xleak_high9 leak_bl 0 0 leak_high9 bitcell_probe
vleak_high9 leak_high9 0 {vdd+0.025}
xleak_high10 leak_bl 0 0 leak_high10 bitcell_probe
vleak_high10 leak_high10 0 {vdd+0.050}
.subckt bitcell_probe bl wl vss store
xaccess bl wl store vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends bitcell_probe

* STORE CAPACITANCE
* The cell's MIM alone, ramped 1 V in 10 ns.
xstore_copy ramp 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
vramp ramp 0 pwl(0 0 4n 0 14n 1)

* Each node inside a column is saved under its schematic name and its extracted one. Only the
* node that exists is kept, so the deck serves both views.
.save v(vdd) v(vpp) v(ramp) i(vramp) v(xarray.wl0)
+ v(xarray.xcol0.blt) v(xarray.xcol0.blb) v(xarray.xcol0.xamp.up1) v(xarray.xcol0.xamp.dn1) v(xarray.xcol0.xcell0.store)
+ v(xarray.xcol0.xamp_up1) v(xarray.xcol0.xamp_dn1) v(xarray.xcol0.xcell0_store)
+ v(xarray.xcol4.blt) v(xarray.xcol4.blb) v(xarray.xcol4.xamp.up1) v(xarray.xcol4.xamp.dn1) v(xarray.xcol4.xcell0.store)
+ v(xarray.xcol4.xamp_up1) v(xarray.xcol4.xamp_dn1) v(xarray.xcol4.xcell0_store)
+ v(leak_low0) i(vleak_low0) v(leak_low1) i(vleak_low1) v(leak_low2) i(vleak_low2)
+ v(leak_low3) i(vleak_low3) v(leak_low4) i(vleak_low4) v(leak_low5) i(vleak_low5)
+ v(leak_low6) i(vleak_low6) v(leak_high0) i(vleak_high0) v(leak_high1) i(vleak_high1)
+ v(leak_high2) i(vleak_high2) v(leak_high3) i(vleak_high3) v(leak_high4) i(vleak_high4)
+ v(leak_high5) i(vleak_high5) v(leak_high6) i(vleak_high6) v(leak_high7) i(vleak_high7)
+ v(leak_high8) i(vleak_high8) v(leak_high9) i(vleak_high9) v(leak_high10) i(vleak_high10)
* KLU took the sf 85 C run from 26.8 s to 18.5 s of CPU on the schematic and from 94.7 s to
* 32.2 s with the column extracted, with the same figures
.options klu
.tran 100p {tc+tw}
.control
run
set wr_singlescale
set wr_vecnames
wrdata retention.dat all
.endc
.end
