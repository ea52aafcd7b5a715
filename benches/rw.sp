* rw: mixed writes and reads through the port, back to back
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/rw.spice

.save v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
.tran 100p {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata rw.dat v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
.endc
.end
