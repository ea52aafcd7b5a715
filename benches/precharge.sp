* precharge: bitline level after back-to-back reads of all 1s and of all 0s
.include $ROOT/ip/column.spice
.include $ROOT/ip/array.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}

* CONTROLS
* Sixteen accesses of row 3 on the sequencer's schedule, 20 ns apart from t0: a write of
* all 1s and seven reads, then a write of all 0s and seven reads.
.param t0=2n tw=20n edge=0.1n
vwl_sel wl_sel_src 0 pulse(0 {vdd} {t0} {edge} {edge} {15n-edge} {tw})
veq eq_src 0 pulse({vdd} 0 {t0} {edge} {edge} {16.25n-edge} {tw})
vsae sae_src 0 pulse(0 {vdd} {t0+5n} {edge} {edge} {11.25n-edge} {tw})
vcsel_read csel_read_src 0 pulse(0 {vdd} {t0+10n} {edge} {edge} {5n-edge} {tw})
vcsel_write csel_write_src 0 pwl(0 0 {t0+7.5n} 0 {t0+7.5n+edge} {vdd} {t0+15n} {vdd} {t0+15n+edge} 0
+ {t0+8*tw+7.5n} 0 {t0+8*tw+7.5n+edge} {vdd} {t0+8*tw+15n} {vdd} {t0+8*tw+15n+edge} 0)
vwen wen_src 0 pwl(0 0 {t0+7.5n} 0 {t0+7.5n+edge} {vdd} {t0+12.5n} {vdd} {t0+12.5n+edge} 0
+ {t0+8*tw+7.5n} 0 {t0+8*tw+7.5n+edge} {vdd} {t0+8*tw+12.5n} {vdd} {t0+8*tw+12.5n+edge} 0)
vwdata wdata_src 0 pwl(0 {vdd} {t0+8*tw} {vdd} {t0+8*tw+edge} 0)

* kit cells give the controls real edges and source impedance
xb_sel wl_sel_src 0 0 vddl vddl wl_sel3 sky130_fd_sc_hd__buf_2
xb_eq eq_src 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
xb_sae sae_src 0 0 vddl vddl sae sky130_fd_sc_hd__buf_2
xb_csel0 csel_read_src csel_write_src 0 0 vddl vddl csel0 sky130_fd_sc_hd__or2_4
xb_csel csel_write_src 0 0 vddl vddl csel sky130_fd_sc_hd__buf_4
xb_wen wen_src 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xb_wdata wdata_src 0 0 vddl vddl wdata sky130_fd_sc_hd__buf_4
xb_zero 0 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2

* ARRAY
* Writes select all four words, so every column is written, and reads select word 0
xarray zero zero zero wl_sel3 zero zero zero zero zero zero zero zero zero zero zero zero
+ eq sae csel0 csel csel csel wen wdata wdata wdata wdata dl0 dl1 dl2 dl3 vdd vpp 0 array

* data lines load the sequencer's flops
xload0 dl0 0 0 vddl vddl rd0 sky130_fd_sc_hd__buf_2
xload1 dl1 0 0 vddl vddl rd1 sky130_fd_sc_hd__buf_2
xload2 dl2 0 0 vddl vddl rd2 sky130_fd_sc_hd__buf_2
xload3 dl3 0 0 vddl vddl rd3 sky130_fd_sc_hd__buf_2

.save v(vdd) v(xarray.vblp) v(xarray.xcol0.blt) v(xarray.xcol0.blb) v(xarray.xcol15.blt) v(xarray.xcol15.blb)
.control
tran 100p 322n
let half = v(vdd)[0]/2
let level0 = (v(xarray.xcol0.blt) + v(xarray.xcol0.blb))/2 - half
let level15 = (v(xarray.xcol15.blt) + v(xarray.xcol15.blb))/2 - half
let pair0 = abs(v(xarray.xcol0.blt) - v(xarray.xcol0.blb))
let pair15 = abs(v(xarray.xcol15.blt) - v(xarray.xcol15.blb))

* LEVELS
* read 0.1 ns before the next access would lower eq, after the last read of each data
meas tran ones0 find level0 at=161.9n
meas tran ones15 find level15 at=161.9n
meas tran zeros0 find level0 at=321.9n
meas tran zeros15 find level15 at=321.9n
meas tran pair_ones0 find pair0 at=161.9n
meas tran pair_ones15 find pair15 at=161.9n
meas tran pair_zeros0 find pair0 at=321.9n
meas tran pair_zeros15 find pair15 at=321.9n
meas tran vblp_ones find v(xarray.vblp) at=161.9n
meas tran vblp_zeros find v(xarray.vblp) at=321.9n

* FIGURES
* each is the worse of columns 0 and 15 by magnitude, with its sign
let ones = ones0
if abs(ones15) gt abs(ones0)
  let ones = ones15
end
let zeros = zeros0
if abs(zeros15) gt abs(zeros0)
  let zeros = zeros15
end
let worst = abs(ones)
if abs(zeros) gt worst
  let worst = abs(zeros)
end
let pair = pair_ones0
if pair_ones15 gt pair
  let pair = pair_ones15
end
if pair_zeros0 gt pair
  let pair = pair_zeros0
end
if pair_zeros15 gt pair
  let pair = pair_zeros15
end
let ones_mv = 1000*ones
let zeros_mv = 1000*zeros
let worst_mv = 1000*worst
let pair_mv = 1000*pair
let vblp_ones_mv = 1000*(vblp_ones - half)
let vblp_zeros_mv = 1000*(vblp_zeros - half)
echo "ones_mv = $&ones_mv"
echo "zeros_mv = $&zeros_mv"
echo "worst_mv = $&worst_mv"
echo "pair_mv = $&pair_mv"
echo "vblp_ones_mv = $&vblp_ones_mv"
echo "vblp_zeros_mv = $&vblp_zeros_mv"
.endc
.end
