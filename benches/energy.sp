* energy: one read-restore cycle from the array's rails and from the sequencer's
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/energy.spice

.save v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(vpp) v(vddl) i(vdd) i(vpp) i(vddl)
.tran 100p {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(vpp) v(vddl) i(vdd) i(vpp) i(vddl)
.endc
.end
