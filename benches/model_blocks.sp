* model_blocks: the array model's parameters from the bitcell, wordline driver, precharge, amplifier, column I/O and lead
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/line_driver.spice
.include $ROOT/build/bench/sense_amp_x15.spice
.include $ROOT/build/bench/precharge_x15.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}
vmid mid 0 {vdd/2}

* STORE CAPACITANCE
* AC into the bitline of a cell that is on and of one that is off, whose difference is the store
vbl_on bl_on 0 dc {vdd/2} ac 1
xcell_on bl_on vpp 0 bitcell
vbl_off bl_off 0 dc {vdd/2} ac 1
xcell_off bl_off 0 0 bitcell

* WORDLINE COUPLING
* AC on the gate, charge into the bitline and the store, off and on
vgate_off gate_off 0 dc 0 ac 1
vbl_couple_off bl_couple_off 0 {vdd/2}
xcouple_off bl_couple_off gate_off 0 bitcell
vstore_couple_off xcouple_off.store 0 {vdd/2}
vgate_on gate_on 0 dc {vpp} ac 1
vbl_couple_on bl_couple_on 0 {vdd/2}
xcouple_on bl_couple_on gate_on 0 bitcell
vstore_couple_on xcouple_on.store 0 {vdd/2}

* LEAKAGE
* wordline low, bitline at VDD/2, store held at 0 and at VDD, then again 30 C hotter
vleak_zero xleak_zero.store 0 0
xleak_zero mid 0 0 bitcell
vleak_one xleak_one.store 0 {vdd}
xleak_one mid 0 0 bitcell

* PRECHARGE
* pair split by 100 mV about VDD/2, and the pair 50 mV above it together
vpre_t pre_t 0 {vdd/2+0.05}
vpre_b pre_b 0 {vdd/2-0.05}
xpre_split pre_t pre_b vdd 0 mid vdd 0 precharge
vpre_common pre_common 0 {vdd/2+0.05}
xpre_common pre_common pre_common vdd 0 mid vdd 0 precharge

* AMPLIFIER
* first and second inverter alone on the servo's bias: input tied to output gives the
* threshold, output held at VDD/2 with the input 10 mV either side gives the transconductance
xservo nbias nbias vblp vdd 0 servo
xvblp vblp vsl vdd 0 vblp
xfirst first first vdd 0 0 vdd 0 nbias 0 vdd vsl vdd 0 sense_amp
xsecond second second 0 vdd vdd 0 0 nbias 0 vdd vsl vdd 0 sense_amp
vin_up in_up 0 {vdd/2+0.01}
vout_up out_up 0 {vdd/2}
xgm_up in_up out_up vdd 0 0 vdd 0 nbias 0 vdd vsl vdd 0 sense_amp
vin_down in_down 0 {vdd/2-0.01}
vout_down out_down 0 {vdd/2}
xgm_down in_down out_down vdd 0 0 vdd 0 nbias 0 vdd vsl vdd 0 sense_amp
vin2_up in2_up 0 {vdd/2+0.01}
vout2_up out2_up 0 {vdd/2}
xgm2_up out2_up in2_up 0 vdd vdd 0 0 nbias 0 vdd vsl vdd 0 sense_amp
vin2_down in2_down 0 {vdd/2-0.01}
vout2_down out2_down 0 {vdd/2}
xgm2_down out2_down in2_down 0 vdd vdd 0 0 nbias 0 vdd vsl vdd 0 sense_amp

* WRITE DRIVER
* column selected, writing a 0, bitlines held at VDD/2
vio_t io_t 0 {vdd/2}
vio_b io_b 0 {vdd/2}
xio io_t io_b io_dl vdd vdd 0 vdd 0 column_io
xio_load io_dl 0 0 vddl vddl io_out sky130_fd_sc_hd__buf_2

* WORDLINE DRIVER
* one driver with the 16 access gates of its row, select from a kit buffer at 2 ns
vsel sel_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 8n 20n)
xb_sel sel_src 0 0 vddl vddl sel sky130_fd_sc_hd__buf_2
xwl sel wl vdd vpp 0 wl_driver
xrow0 mid wl 0 bitcell
xrow1 mid wl 0 bitcell
xrow2 mid wl 0 bitcell
xrow3 mid wl 0 bitcell
xrow4 mid wl 0 bitcell
xrow5 mid wl 0 bitcell
xrow6 mid wl 0 bitcell
xrow7 mid wl 0 bitcell
xrow8 mid wl 0 bitcell
xrow9 mid wl 0 bitcell
xrow10 mid wl 0 bitcell
xrow11 mid wl 0 bitcell
xrow12 mid wl 0 bitcell
xrow13 mid wl 0 bitcell
xrow14 mid wl 0 bitcell
xrow15 mid wl 0 bitcell

* LEAD AND EQUALISE
* The line driver's sae, sae2 and eq lines carry one amplifier and the other 15 as loads. eq
* rises as sae falls, as in the schedule, and the driver holds it until the latch lets go.
vsae sae_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 8n 20n)
veq eq_src 0 pulse({vdd} 0 1.5n 0.1n 0.1n 8.5n 20n)
xb_sae sae_src 0 0 vddl vddl sae_in sky130_fd_sc_hd__buf_2
xb_eq eq_src 0 0 vddl vddl eq_in sky130_fd_sc_hd__buf_2
xlines eq_in sae_in sae2_raw sae2_b_raw eq_line eq_line_b sae sae_b sae2 sae2_b full vdd 0 line_driver
xlead sae sae2_raw sae2_b_raw vdd 0 lead_delay
xamp mid mid sae sae_b sae2 sae2_b full nbias eq_line eq_line_b vsl vdd 0 sense_amp
xothers mid mid sae sae_b sae2 sae2_b full nbias eq_line eq_line_b vsl vdd 0 sense_amp_x15
xothers_pre mid mid eq_line eq_line_b vblp vdd 0 precharge_x15
* a precharge on the same lines with its bitlines held at VDD/2 takes the charge that its
* devices give up as eq falls and take back as eq_b rises
vrelease_t release_t 0 {vdd/2}
vrelease_b release_b 0 {vdd/2}
xpre_release release_t release_b eq_line eq_line_b vblp vdd 0 precharge

.control
set wr_singlescale
set wr_vecnames
op
let leakage_zero = i(vleak_zero)
let leakage_one = i(vleak_one)
let precharge_split = -i(vpre_t)
let precharge_common = -i(vpre_common)
let threshold_first = v(first)
let threshold_second = v(second)
let gm_first = (i(vout_up) - i(vout_down)) / 0.02
let gm_second = (i(vout2_up) - i(vout2_down)) / 0.02
let write = -i(vio_t)
echo "leakage_zero_a = $&leakage_zero" > $SIGNOFF_DIR/model_blocks.txt
echo "leakage_one_a = $&leakage_one" >> $SIGNOFF_DIR/model_blocks.txt
echo "precharge_split_a = $&precharge_split" >> $SIGNOFF_DIR/model_blocks.txt
echo "precharge_common_a = $&precharge_common" >> $SIGNOFF_DIR/model_blocks.txt
echo "threshold_first_v = $&threshold_first" >> $SIGNOFF_DIR/model_blocks.txt
echo "threshold_second_v = $&threshold_second" >> $SIGNOFF_DIR/model_blocks.txt
echo "gm_first_s = $&gm_first" >> $SIGNOFF_DIR/model_blocks.txt
echo "gm_second_s = $&gm_second" >> $SIGNOFF_DIR/model_blocks.txt
echo "write_a = $&write" >> $SIGNOFF_DIR/model_blocks.txt
option temp = $HOT_TEMP
op
let leakage_zero_hot = i(vleak_zero)
let leakage_one_hot = i(vleak_one)
echo "leakage_zero_hot_a = $&leakage_zero_hot" >> $SIGNOFF_DIR/model_blocks.txt
echo "leakage_one_hot_a = $&leakage_one_hot" >> $SIGNOFF_DIR/model_blocks.txt
option temp = $SIGNOFF_TEMP
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cell_on = -imag(i(vbl_on)) / omega
let cell_off = -imag(i(vbl_off)) / omega
let couple_off_bl = imag(i(vbl_couple_off)) / omega
let couple_off_store = imag(i(vstore_couple_off)) / omega
let couple_on = imag(i(vbl_couple_on) + i(vstore_couple_on)) / omega
echo "cell_on_f = $&cell_on" >> $SIGNOFF_DIR/model_blocks.txt
echo "cell_off_f = $&cell_off" >> $SIGNOFF_DIR/model_blocks.txt
echo "couple_off_bitline_f = $&couple_off_bl" >> $SIGNOFF_DIR/model_blocks.txt
echo "couple_off_store_f = $&couple_off_store" >> $SIGNOFF_DIR/model_blocks.txt
echo "couple_on_f = $&couple_on" >> $SIGNOFF_DIR/model_blocks.txt
tran 10p 14n
wrdata $SIGNOFF_DIR/model_lines.dat v(sel) v(wl) v(sae) v(sae2) v(eq_in) v(eq_line) v(eq_line_b) i(vrelease_t) i(vrelease_b)
.endc
.end
