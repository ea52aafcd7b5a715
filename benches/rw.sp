* rw: mixed writes and reads through the port, back to back
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/rw.spice

.save v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
* Device bypass and a 1 ns step limit took the tt run from 503 s to 452 s of CPU
* (schematic). KLU took the tt run to 138 s with no bit error.
.options bypass=1 klu
.tran 1n {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata rw.dat v(clk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
.endc
.end
