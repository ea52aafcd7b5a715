* column: bitline signal of the drawn column, after a write and after a restore, and its
* wordline-to-split time with the amplifier held off
.include $ROOT/ip/bitcell.spice
.include $ROOT/ip/dummy.spice
.include $ROOT/ip/precharge.spice
.include $ROOT/ip/sense_amp.spice
.include $ROOT/ip/column_io.spice
.include $ROOT/ip/column.spice
.include $ROOT/ip/line_driver.spice
.include $ROOT/ip/servo.spice
.include $ROOT/ip/lead_delay.spice
.include $ROOT/ip/vblp.spice
.include $ROOT/ip/wl_driver.spice
.include $ROOT/build/bench/array_column.spice
.include $ROOT/benches/schedule.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}

* CONTROLS
* Seven accesses from t0 on cell A (row 3) and cell B (row 12) of column 0: write A = 1, read A,
* write B = 0, read B, read A, read B, and read A with sae held low. Reads five and six read a
* restored cell after an access of the other value, and the held-off read follows the other
* value too, as the split bench's does. Row and data change half a clock before each T0, as the
* sequencer's do. The read starts are repeated in the post command.
.param t0=2n
.param tnext={t0-tclk/2}
vwrite write_src 0 pwl(0 0 {tnext-tedge} 0 {tnext} {vdd} {tnext+taccess} {vdd} {tnext+taccess+tedge} 0
+ {tnext+2*taccess-tedge} 0 {tnext+2*taccess} {vdd} {tnext+3*taccess} {vdd} {tnext+3*taccess+tedge} 0)
vrow_a row_a_src 0 pwl(0 {vdd} {tnext+2*taccess} {vdd} {tnext+2*taccess+tedge} 0
+ {tnext+4*taccess-tedge} 0 {tnext+4*taccess} {vdd} {tnext+5*taccess} {vdd} {tnext+5*taccess+tedge} 0
+ {tnext+6*taccess-tedge} 0 {tnext+6*taccess} {vdd})
vwdata wdata_src 0 pwl(0 {vdd} {tnext+2*taccess} {vdd} {tnext+2*taccess+tedge} 0)
xb_write write_src 0 0 vddl vddl write sky130_fd_sc_hd__buf_2
xb_row_a row_a_src 0 0 vddl vddl row_a sky130_fd_sc_hd__buf_2
xb_row_b row_a_src 0 0 vddl vddl row_b sky130_fd_sc_hd__inv_2
xb_wdata wdata_src 0 0 vddl vddl wdata sky130_fd_sc_hd__buf_4
xb_zero 0 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2
xschedule write wl_sel eq sae_schedule csel_schedule wen vddl 0 schedule t0={t0}
* The held-off read opens neither the amplifier nor the column select, whose read path would
* pull the floating pair, as the split bench's held-off read. sae takes the schedule's edges
* for the first six accesses only, through the same kit buffer, and the select passes a kit
* AND gate that the seventh access closes.
vselect select_src 0 pwl(0 {vdd} {tnext+6*taccess-tedge} {vdd} {tnext+6*taccess} 0)
xb_select select_src 0 0 vddl vddl select sky130_fd_sc_hd__buf_2
xgate_csel csel_schedule select 0 0 vddl vddl csel0 sky130_fd_sc_hd__and2_1
.param tsae={t0+tcq+tsae_rise} tsae_on={tsae_fall-tsae_rise}
vsae sae_src 0 pwl(0 0 {tsae} 0 {tsae+tedge} {vdd} {tsae+tsae_on} {vdd} {tsae+tsae_on+tedge} 0
+ {tsae+taccess} 0 {tsae+taccess+tedge} {vdd} {tsae+taccess+tsae_on} {vdd} {tsae+taccess+tsae_on+tedge} 0
+ {tsae+2*taccess} 0 {tsae+2*taccess+tedge} {vdd} {tsae+2*taccess+tsae_on} {vdd} {tsae+2*taccess+tsae_on+tedge} 0
+ {tsae+3*taccess} 0 {tsae+3*taccess+tedge} {vdd} {tsae+3*taccess+tsae_on} {vdd} {tsae+3*taccess+tsae_on+tedge} 0
+ {tsae+4*taccess} 0 {tsae+4*taccess+tedge} {vdd} {tsae+4*taccess+tsae_on} {vdd} {tsae+4*taccess+tsae_on+tedge} 0
+ {tsae+5*taccess} 0 {tsae+5*taccess+tedge} {vdd} {tsae+5*taccess+tsae_on} {vdd} {tsae+5*taccess+tsae_on+tedge} 0)
xb_sae sae_src 0 0 vddl vddl sae sky130_fd_sc_hd__buf_2
xsel_a wl_sel row_a 0 0 vddl vddl wl_sel3 sky130_fd_sc_hd__and2_1
xsel_b wl_sel row_b 0 0 vddl vddl wl_sel12 sky130_fd_sc_hd__and2_1

* ARRAY
* Word 0 only: columns 0, 4, 8 and 12 are written, the rest read and restore. Column 0 is
* the drawn one, on the array's own nets.
xarray zero zero zero wl_sel3 zero zero zero zero zero zero zero zero wl_sel12 zero zero zero
+ eq sae csel0 zero zero zero wen wdata wdata wdata wdata dl0 dl1 dl2 dl3 vdd vpp 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel0_a wen_a wdata0_a array_column
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel0_a wen_a wdata0_a dl0 vdd 0 column

* data lines load the sequencer's flops
xload0 dl0 0 0 vddl vddl rd0 sky130_fd_sc_hd__buf_2
xload1 dl1 0 0 vddl vddl rd1 sky130_fd_sc_hd__buf_2
xload2 dl2 0 0 vddl vddl rd2 sky130_fd_sc_hd__buf_2
xload3 dl3 0 0 vddl vddl rd3 sky130_fd_sc_hd__buf_2

.save v(xcol0.blt) v(xcol0.blb) v(xcol0.xamp.up1) v(xcol0.xamp.dn1) v(wl3) v(vpp)
* On the extracted column at tt, KLU gave the same signal to 0.01 mV in two thirds of the CPU,
* and a 100 ps step in place of 50 ps moved it by 0.08 mV at -40 C and 0.04 mV at 85 C in
* 42 s against 74 to 80 s (2026-12-25); the split bench takes the same step.
.options klu
.tran 100p {t0+7*taccess+tcq}
.control
run
* named vectors, so that the columns read alike for the schematic and the extracted column
let blt = v(xcol0.blt)
let blb = v(xcol0.blb)
let up1 = v(xcol0.xamp.up1)
let dn1 = v(xcol0.xamp.dn1)
let wl = v(wl3)
let rail = v(vpp)
set wr_singlescale
set wr_vecnames
wrdata column.dat blt blb up1 dn1 wl rail
.endc
.end
