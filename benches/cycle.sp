* cycle: read-restore time of the second of two back-to-back reads
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/cycle.spice

.save v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(xsukdrive.xarray.wl7)
+ v(xsukdrive.xarray.xcol0.blt) v(xsukdrive.xarray.xcol0.blb) v(xsukdrive.xarray.xcol3.blt) v(xsukdrive.xarray.xcol3.blb)
+ v(xsukdrive.xarray.xcol12.blt) v(xsukdrive.xarray.xcol12.blb) v(xsukdrive.xarray.xcol15.blt) v(xsukdrive.xarray.xcol15.blb)
.tran 100p {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata cycle.dat v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(xsukdrive.xarray.wl7)
+ v(xsukdrive.xarray.xcol0.blt) v(xsukdrive.xarray.xcol0.blb) v(xsukdrive.xarray.xcol3.blt) v(xsukdrive.xarray.xcol3.blb)
+ v(xsukdrive.xarray.xcol12.blt) v(xsukdrive.xarray.xcol12.blb) v(xsukdrive.xarray.xcol15.blt) v(xsukdrive.xarray.xcol15.blb)
.endc
.end
