.subckt sukdrive clk rst_n req we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3 ready dout0 dout1 dout2 dout3 dvalid vdd vpp vddl vss
xsequencer clk rst_n req we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3 dl0 dl1 dl2 dl3 ready dout0 dout1 dout2 dout3 dvalid wl_sel0 wl_sel1 wl_sel2 wl_sel3 wl_sel4 wl_sel5 wl_sel6 wl_sel7 wl_sel8 wl_sel9 wl_sel10 wl_sel11 wl_sel12 wl_sel13 wl_sel14 wl_sel15 eq sae csel0 csel1 csel2 csel3 wen wdata0 wdata1 wdata2 wdata3 vddl vss sequencer
xarray wl_sel0 wl_sel1 wl_sel2 wl_sel3 wl_sel4 wl_sel5 wl_sel6 wl_sel7 wl_sel8 wl_sel9 wl_sel10 wl_sel11 wl_sel12 wl_sel13 wl_sel14 wl_sel15 eq sae csel0 csel1 csel2 csel3 wen wdata0 wdata1 wdata2 wdata3 dl0 dl1 dl2 dl3 vdd vpp vss array
.ends sukdrive
