* checkerboard: all 256 cells, the pattern or its inverse, sequencer in Icarus through d_cosim
.include $ROOT/ip/column.spice
.include $ROOT/ip/array.spice
.include $ROOT/ip/line_driver.spice
.include $ROOT/benches/port.spice
.include $ROOT/build/stim/checkerboard.spice

* SEQUENCER
* The synthesised netlist runs in Icarus. The bridges switch in 20 ps, and every output
* passes through a kit buffer on VDDL before it reaches the array or a load. The clock comes
* from the stimulus as digital events (clk_logic). As a PULSE through a bridge its 2076 edges
* were breakpoints that each cut the step to a tenth: the first 300 ns at tt took 4399 time
* points against 2051, and a whole run 919 to 953 s of CPU at a load of six against 481 to
* 499 s at a load of two, with 0 bits wrong in all four (schematic, 2026-12-24).
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer"]
.include $ROOT/benches/cosim_macro.spice

.save v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
* XSPICE cuts trtol to 1 for the whole circuit once a code model is present, which made
* this run four times longer. The bridges switch digitally, so the usual 7 is restored.
* Device bypass and a 1 ns step limit cut the first 300 ns at tt from 153 s to 105 s of CPU
* (schematic, amplifier before the servo).
.options xtrtol=7 klu bypass=1
.tran 1n {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata checkerboard.dat v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
.endc
.end
