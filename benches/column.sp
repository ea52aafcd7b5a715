* column: bitline signal of the drawn column, after a write and after a restore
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

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}

* CONTROLS
* Six accesses 20 ns apart from t0, on cell A (row 3) and cell B (row 12) of column 0:
* write A = 1, read A, write B = 0, read B, read A, read B. The last two read a restored
* cell after an access of the other value.
.param t0=2n tw=20n edge=0.1n
.param ta={t0} tb={t0+tw} tc={t0+2*tw} td={t0+3*tw} te={t0+4*tw} tf={t0+5*tw}
veq eq_src 0 pulse({vdd} 0 {t0} {edge} {edge} {13.75n-edge} {tw})
vsae sae_src 0 pulse(0 {vdd} {t0+3.75n} {edge} {edge} {10n-edge} {tw})
vrow_a row_a_src 0 pwl(0 0 {ta} 0 {ta+edge} {vdd} {ta+12.5n} {vdd} {ta+12.5n+edge} 0
+ {tb} 0 {tb+edge} {vdd} {tb+12.5n} {vdd} {tb+12.5n+edge} 0
+ {te} 0 {te+edge} {vdd} {te+12.5n} {vdd} {te+12.5n+edge} 0)
vrow_b row_b_src 0 pwl(0 0 {tc} 0 {tc+edge} {vdd} {tc+12.5n} {vdd} {tc+12.5n+edge} 0
+ {td} 0 {td+edge} {vdd} {td+12.5n} {vdd} {td+12.5n+edge} 0
+ {tf} 0 {tf+edge} {vdd} {tf+12.5n} {vdd} {tf+12.5n+edge} 0)
vwrite write_src 0 pwl(0 0 {ta+5n} 0 {ta+5n+edge} {vdd} {ta+10n} {vdd} {ta+10n+edge} 0
+ {tc+5n} 0 {tc+5n+edge} {vdd} {tc+10n} {vdd} {tc+10n+edge} 0)
vread read_src 0 pwl(0 0 {tb+10n} 0 {tb+10n+edge} {vdd} {tb+12.5n} {vdd} {tb+12.5n+edge} 0
+ {td+10n} 0 {td+10n+edge} {vdd} {td+12.5n} {vdd} {td+12.5n+edge} 0
+ {te+10n} 0 {te+10n+edge} {vdd} {te+12.5n} {vdd} {te+12.5n+edge} 0
+ {tf+10n} 0 {tf+10n+edge} {vdd} {tf+12.5n} {vdd} {tf+12.5n+edge} 0)
vwdata wdata_src 0 pwl(0 {vdd} {tb} {vdd} {tb+edge} 0)

* kit cells give the controls real edges and source impedance
xb_row_a row_a_src 0 0 vddl vddl wl_sel3 sky130_fd_sc_hd__buf_2
xb_row_b row_b_src 0 0 vddl vddl wl_sel12 sky130_fd_sc_hd__buf_2
xb_eq eq_src 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
xb_sae sae_src 0 0 vddl vddl sae sky130_fd_sc_hd__buf_2
xb_csel read_src write_src 0 0 vddl vddl csel0 sky130_fd_sc_hd__or2_4
xb_wen write_src 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xb_wdata wdata_src 0 0 vddl vddl wdata sky130_fd_sc_hd__buf_4
xb_zero 0 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2

* ARRAY
* Word 0 only: columns 0, 4, 8 and 12 are written, the rest read and restore. Column 0 is
* the drawn one, on the array's own nets.
xarray zero zero zero wl_sel3 zero zero zero zero zero zero zero zero wl_sel12 zero zero zero
+ eq sae csel0 zero zero zero wen wdata wdata wdata wdata dl0 dl1 dl2 dl3 vdd vpp 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ eq_a eq_b sae_a sae_b sae2 sae2_b full full_b nbias vblp vsl csel0_a wen_a wdata0_a array_column
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ eq_a eq_b sae_a sae_b sae2 sae2_b full full_b nbias vblp vsl csel0_a wen_a wdata0_a dl0 vdd 0 column

* data lines load the sequencer's flops
xload0 dl0 0 0 vddl vddl rd0 sky130_fd_sc_hd__buf_2
xload1 dl1 0 0 vddl vddl rd1 sky130_fd_sc_hd__buf_2
xload2 dl2 0 0 vddl vddl rd2 sky130_fd_sc_hd__buf_2
xload3 dl3 0 0 vddl vddl rd3 sky130_fd_sc_hd__buf_2

.save v(xcol0.blt) v(xcol0.blb) v(xcol0.xamp.up1) v(xcol0.xamp.dn1)
.control
tran 50p 122n
set wr_singlescale
set wr_vecnames
let blt = v(xcol0.blt)
let blb = v(xcol0.blb)
let up1 = v(xcol0.xamp.up1)
let dn1 = v(xcol0.xamp.dn1)
wrdata column.dat blt blb up1 dn1
.endc
.end
