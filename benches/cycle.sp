* cycle: read-restore time of a read after the opposite data, then a second read of its row
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/cycle.spice

.save v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(vpp) v(xsukdrive.xarray.wl7)
+ v(xsukdrive.dl0) v(xsukdrive.dl1) v(xsukdrive.dl2) v(xsukdrive.dl3)
+ v(xsukdrive.xarray.xcol0.blt) v(xsukdrive.xarray.xcol0.blb) v(xsukdrive.xarray.xcol3.blt) v(xsukdrive.xarray.xcol3.blb)
+ v(xsukdrive.xarray.xcol12.blt) v(xsukdrive.xarray.xcol12.blb) v(xsukdrive.xarray.xcol15.blt) v(xsukdrive.xarray.xcol15.blb)
* KLU gives the same waves as the default solver to within 1 uV and takes a tenth less
* CPU (first 60 ns of the cycle bench at tt, -40 C). Device bypass gave the same trc at tt and
* ss -40 C, but at ff it left the bitlines equalised at 0.648 V (-40 C) and 0.874 V (85 C)
* against VDD/2 = 0.99 V (CI run of commit 25f9975, 2026-12-25), so it is not used.
.options klu
.tran 100p {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata cycle.dat v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(vpp) v(xsukdrive.xarray.wl7)
+ v(xsukdrive.dl0) v(xsukdrive.dl1) v(xsukdrive.dl2) v(xsukdrive.dl3)
+ v(xsukdrive.xarray.xcol0.blt) v(xsukdrive.xarray.xcol0.blb) v(xsukdrive.xarray.xcol3.blt) v(xsukdrive.xarray.xcol3.blb)
+ v(xsukdrive.xarray.xcol12.blt) v(xsukdrive.xarray.xcol12.blb) v(xsukdrive.xarray.xcol15.blt) v(xsukdrive.xarray.xcol15.blb)
.endc
.end
