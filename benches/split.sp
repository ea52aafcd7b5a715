* split: bitline signal after a write and after a restore, and wordline-to-split time
.include $ROOT/ip/column.spice
.include $ROOT/ip/array.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}

* CONTROLS
* Four accesses of row 3 on the sequencer's schedule, 20 ns apart from t0 = 2 ns: a write
* of 0101 to word 0, two reads, and a read with the amplifier held off.
.param t0=2n tw=20n edge=0.1n
vwl_sel wl_sel_src 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+15n} {vdd} {t0+15n+edge} 0
+ {t0+tw} 0 {t0+tw+edge} {vdd} {t0+tw+15n} {vdd} {t0+tw+15n+edge} 0
+ {t0+2*tw} 0 {t0+2*tw+edge} {vdd} {t0+2*tw+15n} {vdd} {t0+2*tw+15n+edge} 0
+ {t0+3*tw} 0 {t0+3*tw+edge} {vdd} {t0+3*tw+15n} {vdd} {t0+3*tw+15n+edge} 0)
veq eq_src 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {t0+16.25n} 0 {t0+16.25n+edge} {vdd}
+ {t0+tw} {vdd} {t0+tw+edge} 0 {t0+tw+16.25n} 0 {t0+tw+16.25n+edge} {vdd}
+ {t0+2*tw} {vdd} {t0+2*tw+edge} 0 {t0+2*tw+16.25n} 0 {t0+2*tw+16.25n+edge} {vdd}
+ {t0+3*tw} {vdd} {t0+3*tw+edge} 0 {t0+3*tw+16.25n} 0 {t0+3*tw+16.25n+edge} {vdd})
vsae sae_src 0 pwl(0 0 {t0+5n} 0 {t0+5n+edge} {vdd} {t0+16.25n} {vdd} {t0+16.25n+edge} 0
+ {t0+tw+5n} 0 {t0+tw+5n+edge} {vdd} {t0+tw+16.25n} {vdd} {t0+tw+16.25n+edge} 0
+ {t0+2*tw+5n} 0 {t0+2*tw+5n+edge} {vdd} {t0+2*tw+16.25n} {vdd} {t0+2*tw+16.25n+edge} 0)
vcsel csel_src 0 pwl(0 0 {t0+7.5n} 0 {t0+7.5n+edge} {vdd} {t0+15n} {vdd} {t0+15n+edge} 0
+ {t0+tw+10n} 0 {t0+tw+10n+edge} {vdd} {t0+tw+15n} {vdd} {t0+tw+15n+edge} 0
+ {t0+2*tw+10n} 0 {t0+2*tw+10n+edge} {vdd} {t0+2*tw+15n} {vdd} {t0+2*tw+15n+edge} 0)
vwen wen_src 0 pwl(0 0 {t0+7.5n} 0 {t0+7.5n+edge} {vdd} {t0+12.5n} {vdd} {t0+12.5n+edge} 0)
vone one_src 0 {vdd}

* kit buffers give the controls real edges and source impedance
xb_sel wl_sel_src 0 0 vddl vddl wl_sel3 sky130_fd_sc_hd__buf_2
xb_eq eq_src 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
xb_sae sae_src 0 0 vddl vddl sae sky130_fd_sc_hd__buf_2
xb_csel csel_src 0 0 vddl vddl csel0 sky130_fd_sc_hd__buf_2
xb_wen wen_src 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xb_one one_src 0 0 vddl vddl one sky130_fd_sc_hd__buf_2
xb_zero 0 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2

* ARRAY
* Data 0101 on wdata3..0. Unused selects and rows are held low by the zero buffer.
xarray zero zero zero wl_sel3 zero zero zero zero zero zero zero zero zero zero zero zero
+ eq sae csel0 zero zero zero wen one zero one zero dl0 dl1 dl2 dl3 vdd vpp 0 array

* data lines load the sequencer's flops
xload0 dl0 0 0 vddl vddl rd0 sky130_fd_sc_hd__buf_2
xload1 dl1 0 0 vddl vddl rd1 sky130_fd_sc_hd__buf_2
xload2 dl2 0 0 vddl vddl rd2 sky130_fd_sc_hd__buf_2
xload3 dl3 0 0 vddl vddl rd3 sky130_fd_sc_hd__buf_2

.save v(vdd) v(vpp) v(xarray.wl3) v(xarray.sae_a) v(xarray.xcol0.blt) v(xarray.xcol0.blb) v(xarray.xcol4.blt) v(xarray.xcol4.blb)
.control
tran 100p 80n
let half = v(vdd)[0]/2
let wl10 = v(vpp)[0]/10
let one = v(xarray.xcol0.blt)-v(xarray.xcol0.blb)
let zero = v(xarray.xcol4.blb)-v(xarray.xcol4.blt)

* SIGNAL AT FIRING
* UP1/DN1 start to fire at the buffered sae's half-VDD crossing
meas tran tfire_w when v(xarray.sae_a)=$&half rise=1 from=22n
meas tran tfire_r when v(xarray.sae_a)=$&half rise=1 from=42n
meas tran one_w find one at=$&tfire_w
meas tran zero_w find zero at=$&tfire_w
meas tran one_r find one at=$&tfire_r
meas tran zero_r find zero at=$&tfire_r
let signal = 1000*min(min(one_w, zero_w), min(one_r, zero_r))
echo "signal_mv = $&signal"

* SPLIT WITH THE AMPLIFIER OFF
meas tran twl when v(xarray.wl3)=$&wl10 rise=1 from=62n
meas tran one_end find one at=75n
meas tran zero_end find zero at=75n
let one90 = 0.9*one_end
let zero90 = 0.9*zero_end
meas tran tone when one=$&one90 rise=1 from=$&twl
meas tran tzero when zero=$&zero90 rise=1 from=$&twl
let split = 1e9*(max(tone, tzero) - twl)
echo "wl_to_split_ns = $&split"
.endc
.end
