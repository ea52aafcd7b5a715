* model_access: the bitcell's access device, gate swept with a small drop across it
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* 50 mV across the channel, its low side at 0, VDD/2 and 0.7 VDD
vsweep sweep 0 0
vlow0 low0 0 0
vhigh0 high0 0 0.05
xaccess0 high0 sweep 0 bitcell
vstore0 xaccess0.store low0 0
vlow1 low1 0 {vdd/2}
vhigh1 high1 0 {vdd/2+0.05}
xaccess1 high1 sweep 0 bitcell
vstore1 xaccess1.store low1 0
vlow2 low2 0 {0.7*vdd}
vhigh2 high2 0 {0.7*vdd+0.05}
xaccess2 high2 sweep 0 bitcell
vstore2 xaccess2.store low2 0

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 $SIGNOFF_VPP 0.02
wrdata $SIGNOFF_DIR/model_access.dat i(vhigh0) i(vhigh1) i(vhigh2)
.endc
.end
