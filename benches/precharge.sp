* precharge: bitline level after back-to-back reads of all 1s and of all 0s
.include $ROOT/ip/column.spice
.include $ROOT/ip/array.spice
.include $ROOT/ip/line_driver.spice
.include $ROOT/benches/schedule.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}

* CONTROLS
* Sixteen accesses of row 3 from t0: a write of all 1s and seven reads, then a write of
* all 0s and seven reads. The list is repeated in the post command.
.param t0=2n
vwrite write_src 0 pwl(0 0 {t0-tclk/2-tedge} 0 {t0-tclk/2} {vdd} {t0+taccess-tclk/2} {vdd}
+ {t0+taccess-tclk/2+tedge} 0 {t0+8*taccess-tclk/2-tedge} 0 {t0+8*taccess-tclk/2} {vdd}
+ {t0+9*taccess-tclk/2} {vdd} {t0+9*taccess-tclk/2+tedge} 0)
vwdata wdata_src 0 pwl(0 {vdd} {t0+8*taccess-tclk/2} {vdd} {t0+8*taccess-tclk/2+tedge} 0)
xb_write write_src 0 0 vddl vddl write sky130_fd_sc_hd__buf_2
xb_wdata wdata_src 0 0 vddl vddl wdata sky130_fd_sc_hd__buf_4
xb_zero 0 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2
xschedule write wl_sel3 eq sae csel0 wen vddl 0 schedule t0={t0}

* ARRAY
* Writes select all four words, so every column is written, and reads select word 0
xarray zero zero zero wl_sel3 zero zero zero zero zero zero zero zero zero zero zero zero
+ eq sae csel0 wen wen wen wen wdata wdata wdata wdata dl0 dl1 dl2 dl3 vdd vpp 0 array

* data lines load the sequencer's flops
xload0 dl0 0 0 vddl vddl rd0 sky130_fd_sc_hd__buf_2
xload1 dl1 0 0 vddl vddl rd1 sky130_fd_sc_hd__buf_2
xload2 dl2 0 0 vddl vddl rd2 sky130_fd_sc_hd__buf_2
xload3 dl3 0 0 vddl vddl rd3 sky130_fd_sc_hd__buf_2

* Each sense line is saved under its schematic name and its extracted one. Only the
* node that exists is kept, so the deck serves both views.
.save v(vdd) v(vpp) v(xarray.wl3) v(xarray.vblp) v(xarray.xcol0.xamp.up1) v(xarray.xcol0.xamp.dn1)
+ v(xarray.xcol0.xamp_up1) v(xarray.xcol0.xamp_dn1)
+ v(xarray.xcol0.blt) v(xarray.xcol0.blb) v(xarray.xcol15.blt) v(xarray.xcol15.blb)
.options klu
.tran 100p {t0+16*taccess+tcq}
.control
run
set wr_singlescale
set wr_vecnames
wrdata precharge.dat all
.endc
.end
