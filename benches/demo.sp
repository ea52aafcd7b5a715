* demo: the rw sequence with the sequencer in Icarus, each access printed as it completes
.include $ROOT/ip/column.spice
.include $ROOT/ip/array.spice
.include $ROOT/ip/line_driver.spice
.include $ROOT/benches/port.spice
.include $ROOT/build/stim/demo.spice

* SEQUENCER
* As in the checkerboard bench, with the access log compiled in.
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_demo"]
.include $ROOT/benches/cosim_macro.spice

.save v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
* trtol as in the checkerboard bench
.options xtrtol=7 klu bypass=1
.tran 1n {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata demo.dat v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
.endc
.end
