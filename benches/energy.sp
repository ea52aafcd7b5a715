* energy: one read-restore cycle from the array's rails and from the sequencer's, by block
* Each block's VDD and VPP pins are on their own nodes, fed through a probe each.
.include $ROOT/build/energy/levels.spice
.include $ROOT/ip/line_driver.spice
.include $ROOT/ip/sukdrive.spice
.include $ROOT/build/syn/sequencer.spice
.include $ROOT/benches/port.spice
.include $ROOT/build/stim/energy.spice

* MACRO
xsukdrive clk rst_n req we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3
+ ready dout0 dout1 dout2 dout3 dvalid vdd vpp vddl 0 sukdrive

.save v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(vpp) v(vddl) i(vdd) i(vpp) i(vddl)
+ i(vprobe_vdd_wordline) i(vprobe_vpp_wordline) i(vprobe_vdd_column) i(vprobe_vpp_column)
+ i(vprobe_vdd_sense) i(vprobe_vpp_sense) i(vprobe_vdd_firing) i(vprobe_vpp_firing)
+ i(vprobe_vdd_precharge) i(vprobe_vpp_precharge) i(vprobe_vdd_vblp) i(vprobe_vpp_vblp)
+ i(vprobe_vdd_servo) i(vprobe_vpp_servo) i(vprobe_vdd_lead) i(vprobe_vpp_lead)
+ i(vprobe_vdd_control) i(vprobe_vpp_control)
* KLU gave the same row energy within 0.02% at tt on the schematic in three quarters of the CPU.
* Device bypass moved it by 0.15% at tt but by -16% at sf (6.89 to 5.81 pJ, CI runs of commits
* 2e0448e and 25f9975), so it is not used.
.options klu
.tran 100p {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(vpp) v(vddl) i(vdd) i(vpp) i(vddl)
+ i(vprobe_vdd_wordline) i(vprobe_vpp_wordline) i(vprobe_vdd_column) i(vprobe_vpp_column)
+ i(vprobe_vdd_sense) i(vprobe_vpp_sense) i(vprobe_vdd_firing) i(vprobe_vpp_firing)
+ i(vprobe_vdd_precharge) i(vprobe_vpp_precharge) i(vprobe_vdd_vblp) i(vprobe_vpp_vblp)
+ i(vprobe_vdd_servo) i(vprobe_vpp_servo) i(vprobe_vdd_lead) i(vprobe_vpp_lead)
+ i(vprobe_vdd_control) i(vprobe_vpp_control)
.endc
.end
