* model_bitline: bitline capacitances of column 0 in the array, every wordline and eq low
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/column.spice
.include $ROOT/ip/array.spice
.include $ROOT/ip/line_driver.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}

* ARRAY
* every control held low by a kit buffer, so the bitlines float as they do while charge is shared
xb_zero 0 0 0 vddl vddl zero sky130_fd_sc_hd__buf_2
xarray zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero dl0 dl1 dl2 dl3 vdd vpp 0 array
xload0 dl0 0 0 vddl vddl rd0 sky130_fd_sc_hd__buf_2
xload1 dl1 0 0 vddl vddl rd1 sky130_fd_sc_hd__buf_2
xload2 dl2 0 0 vddl vddl rd2 sky130_fd_sc_hd__buf_2
xload3 dl3 0 0 vddl vddl rd3 sky130_fd_sc_hd__buf_2

* PROBES
* both bitlines of column 0 held at VDD/2, the AC on BLB a quarter period behind that on BLT,
* so one run gives both lines and their coupling apart
vprobe_t xarray.xcol0.blt 0 dc {vdd/2} ac 1
vprobe_b xarray.xcol0.blb 0 dc {vdd/2} ac 1 90

.options klu
.control
let omega = 2 * pi * 1e6
ac lin 1 1meg 1meg
let true_total = -imag(i(vprobe_t)) / omega
let complement_total = real(i(vprobe_b)) / omega
let pair = imag(i(vprobe_b)) / omega
let pair_check = -real(i(vprobe_t)) / omega
echo "bitline_true_f = $&true_total" > $SIGNOFF_DIR/model_bitline.txt
echo "bitline_complement_f = $&complement_total" >> $SIGNOFF_DIR/model_bitline.txt
echo "bitline_pair_f = $&pair" >> $SIGNOFF_DIR/model_bitline.txt
echo "bitline_pair_check_f = $&pair_check" >> $SIGNOFF_DIR/model_bitline.txt
.endc
.end
