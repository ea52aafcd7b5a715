* Whole macro on the bench: the levels, the synthesised sequencer, kit drivers and loads
.include $ROOT/ip/column.spice
.include $ROOT/ip/array.spice
.include $ROOT/ip/line_driver.spice
.include $ROOT/ip/sukdrive.spice
.include $ROOT/build/syn/sequencer.spice
.include $ROOT/benches/port.spice

* MACRO
xsukdrive clk rst_n req we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3
+ ready dout0 dout1 dout2 dout3 dvalid vdd vpp vddl 0 sukdrive
