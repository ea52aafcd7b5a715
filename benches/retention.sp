* retention: stored levels, read signal and cell leakage of one column at 85 C
.include $ROOT/ip/column.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}

* CONTROLS
* Four accesses, 20 ns apart from t0 = 2 ns: write 1 to row 0, write 0 to row 1, read row 0,
* read row 1.
.param t0=2n tw=20n edge=0.1n
vsel0 sel0_src 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+15n} {vdd} {t0+15n+edge} 0
+ {t0+2*tw} 0 {t0+2*tw+edge} {vdd} {t0+2*tw+15n} {vdd} {t0+2*tw+15n+edge} 0)
vsel1 sel1_src 0 pwl(0 0 {t0+tw} 0 {t0+tw+edge} {vdd} {t0+tw+15n} {vdd} {t0+tw+15n+edge} 0
+ {t0+3*tw} 0 {t0+3*tw+edge} {vdd} {t0+3*tw+15n} {vdd} {t0+3*tw+15n+edge} 0)
veq eq_src 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {t0+16.25n} 0 {t0+16.25n+edge} {vdd}
+ {t0+tw} {vdd} {t0+tw+edge} 0 {t0+tw+16.25n} 0 {t0+tw+16.25n+edge} {vdd}
+ {t0+2*tw} {vdd} {t0+2*tw+edge} 0 {t0+2*tw+16.25n} 0 {t0+2*tw+16.25n+edge} {vdd}
+ {t0+3*tw} {vdd} {t0+3*tw+edge} 0 {t0+3*tw+16.25n} 0 {t0+3*tw+16.25n+edge} {vdd})
vsae sae_src 0 pwl(0 0 {t0+5n} 0 {t0+5n+edge} {vdd} {t0+16.25n} {vdd} {t0+16.25n+edge} 0
+ {t0+tw+5n} 0 {t0+tw+5n+edge} {vdd} {t0+tw+16.25n} {vdd} {t0+tw+16.25n+edge} 0
+ {t0+2*tw+5n} 0 {t0+2*tw+5n+edge} {vdd} {t0+2*tw+16.25n} {vdd} {t0+2*tw+16.25n+edge} 0
+ {t0+3*tw+5n} 0 {t0+3*tw+5n+edge} {vdd} {t0+3*tw+16.25n} {vdd} {t0+3*tw+16.25n+edge} 0)
vcsel csel_src 0 pwl(0 0 {t0+7.5n} 0 {t0+7.5n+edge} {vdd} {t0+15n} {vdd} {t0+15n+edge} 0
+ {t0+tw+7.5n} 0 {t0+tw+7.5n+edge} {vdd} {t0+tw+15n} {vdd} {t0+tw+15n+edge} 0)
vwen wen_src 0 pwl(0 0 {t0+7.5n} 0 {t0+7.5n+edge} {vdd} {t0+12.5n} {vdd} {t0+12.5n+edge} 0
+ {t0+tw+7.5n} 0 {t0+tw+7.5n+edge} {vdd} {t0+tw+12.5n} {vdd} {t0+tw+12.5n+edge} 0)
vdata wdata_src 0 pwl(0 {vdd} {t0+tw} {vdd} {t0+tw+edge} 0)

xb_sel0 sel0_src 0 0 vddl vddl sel0 sky130_fd_sc_hd__buf_2
xb_sel1 sel1_src 0 0 vddl vddl sel1 sky130_fd_sc_hd__buf_2
xb_eq eq_src 0 0 vddl vddl eq_in sky130_fd_sc_hd__buf_2
xb_sae sae_src 0 0 vddl vddl sae_in sky130_fd_sc_hd__buf_2
xb_csel csel_src 0 0 vddl vddl csel sky130_fd_sc_hd__buf_2
xb_wen wen_src 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xb_data wdata_src 0 0 vddl vddl wdata sky130_fd_sc_hd__buf_2

* PERIPHERY AS IN THE ARRAY
xgate_eq eq_in sae2_b_raw 0 0 vdd vdd eq sky130_fd_sc_hd__and2_4
xinv_eq eq 0 0 vdd vdd eq_b sky130_fd_sc_hd__inv_4
xbuf_sae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
xinv_sae sae_in 0 0 vdd vdd sae_b sky130_fd_sc_hd__inv_8
xbuf_sae2 sae2_raw 0 0 vdd vdd sae2 sky130_fd_sc_hd__buf_8
xbuf_sae2_b sae2_b_raw 0 0 vdd vdd sae2_b sky130_fd_sc_hd__buf_8
xlines up1 dn1 sae sae_b eq eq_b vblp vdd 0 line_driver
xlead sae sae2_raw sae2_b_raw vdd 0 lead_delay
xvblp vblp vdd 0 vblp
xwl0 sel0 wl0 vdd vpp 0 wl_driver
xwl1 sel1 wl1 vdd vpp 0 wl_driver

* COLUMN
xcol wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq eq_b up1 dn1 sae2 sae2_b vblp csel wen wdata dl vdd 0 column
xload dl 0 0 vddl vddl dl_in sky130_fd_sc_hd__buf_2

* LEAKAGE CELLS
* Two more cells with the wordline off, each store held by a probe source, the bitline at VBLP.
xleak1 vblp 0 0 store1 bitcell_probe
xleak0 vblp 0 0 store0 bitcell_probe
vhold1 store1 0 0
vhold0 store0 0 0
.subckt bitcell_probe bl wl vss store
xaccess bl wl store vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends bitcell_probe

* STORE CAPACITANCE
* The cell's MIM alone, ramped 1 V in 10 ns.
xstore_copy ramp 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
vramp ramp 0 pwl(0 0 {4*tw+4n} 0 {4*tw+14n} 1)

.save v(vdd) v(xcol.xcell0.store) v(xcol.xcell1.store) v(xcol.blt) v(xcol.blb) v(sae) i(vramp) i(vhold1) i(vhold0)
.tran 100p {4*tw+15n}
.control
run
let half = v(vdd)[0]/2
let split = v(xcol.blt)-v(xcol.blb)

* STORED LEVELS
meas tran level1 find v(xcol.xcell0.store) at=19n
meas tran level0 find v(xcol.xcell1.store) at=39n

* SIGNAL OF EACH LEVEL
meas tran tfire1 when v(sae)=$&half rise=1 from=46n
meas tran tfire0 when v(sae)=$&half rise=1 from=66n
meas tran signal1 find split at=$&tfire1
meas tran signal0 find split at=$&tfire0
let ratio = (signal1 - signal0)/(level1 - level0)
let droop1 = (signal1 - 0.150)/ratio
let droop0 = (-signal0 - 0.150)/ratio

* STORE CAPACITANCE
meas tran ramp_current avg i(vramp) from=86n to=95n
let store_cap = abs(ramp_current)*10n

* LEAKAGE AT EACH LEVEL
alter vhold1 dc = $&level1
alter vhold0 dc = $&level0
op
let leak1 = abs(i(vhold1))
let leak0 = abs(i(vhold0))
let time1 = 1e6*tran1.store_cap*tran1.droop1/leak1
let time0 = 1e6*tran1.store_cap*tran1.droop0/leak0
let retention = min(time1, time0)
let store_ff = 1e15*tran1.store_cap
let leak1_pa = 1e12*leak1
let leak0_pa = 1e12*leak0
echo "store_ff = $&store_ff"
echo "leak1_pa = $&leak1_pa"
echo "leak0_pa = $&leak0_pa"
echo "retention_us = $&retention"
.endc
.end
