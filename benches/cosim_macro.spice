* The macro with its sequencer in Icarus: bridges, kit buffers on VDDL and the array. The deck
* gives the sequencer_logic model.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
asense [ rst_n req we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3 dl0 dl1 dl2 dl3 ] [
+ rst_n_logic req_logic we_logic row0_logic row1_logic row2_logic row3_logic col0_logic
+ col1_logic din0_logic din1_logic din2_logic din3_logic rdata0_logic rdata1_logic rdata2_logic
+ rdata3_logic ] to_logic
asequencer [ clk_logic rst_n_logic req_logic we_logic row0_logic row1_logic row2_logic row3_logic
+ col0_logic col1_logic din0_logic din1_logic din2_logic din3_logic rdata0_logic rdata1_logic
+ rdata2_logic rdata3_logic ] [ ready_logic dout0_logic dout1_logic dout2_logic dout3_logic
+ dvalid_logic wl_sel0_logic wl_sel1_logic wl_sel2_logic wl_sel3_logic wl_sel4_logic
+ wl_sel5_logic wl_sel6_logic wl_sel7_logic wl_sel8_logic wl_sel9_logic wl_sel10_logic
+ wl_sel11_logic wl_sel12_logic wl_sel13_logic wl_sel14_logic wl_sel15_logic eq_logic sae_logic
+ csel0_logic csel1_logic csel2_logic csel3_logic wen_logic wdata0_logic wdata1_logic
+ wdata2_logic wdata3_logic ] sequencer_logic
adrive [ ready_logic dout0_logic dout1_logic dout2_logic dout3_logic dvalid_logic wl_sel0_logic
+ wl_sel1_logic wl_sel2_logic wl_sel3_logic wl_sel4_logic wl_sel5_logic wl_sel6_logic
+ wl_sel7_logic wl_sel8_logic wl_sel9_logic wl_sel10_logic wl_sel11_logic wl_sel12_logic
+ wl_sel13_logic wl_sel14_logic wl_sel15_logic eq_logic sae_logic csel0_logic csel1_logic
+ csel2_logic csel3_logic wen_logic wdata0_logic wdata1_logic wdata2_logic wdata3_logic ] [
+ ready_bridge dout0_bridge dout1_bridge dout2_bridge dout3_bridge dvalid_bridge wl_sel0_bridge
+ wl_sel1_bridge wl_sel2_bridge wl_sel3_bridge wl_sel4_bridge wl_sel5_bridge wl_sel6_bridge
+ wl_sel7_bridge wl_sel8_bridge wl_sel9_bridge wl_sel10_bridge wl_sel11_bridge wl_sel12_bridge
+ wl_sel13_bridge wl_sel14_bridge wl_sel15_bridge eq_bridge sae_bridge csel0_bridge csel1_bridge
+ csel2_bridge csel3_bridge wen_bridge wdata0_bridge wdata1_bridge wdata2_bridge wdata3_bridge ]
+ to_analog
xbuffer_ready ready_bridge 0 0 vddl vddl ready sky130_fd_sc_hd__buf_2
xbuffer_dout0 dout0_bridge 0 0 vddl vddl dout0 sky130_fd_sc_hd__buf_2
xbuffer_dout1 dout1_bridge 0 0 vddl vddl dout1 sky130_fd_sc_hd__buf_2
xbuffer_dout2 dout2_bridge 0 0 vddl vddl dout2 sky130_fd_sc_hd__buf_2
xbuffer_dout3 dout3_bridge 0 0 vddl vddl dout3 sky130_fd_sc_hd__buf_2
xbuffer_dvalid dvalid_bridge 0 0 vddl vddl dvalid sky130_fd_sc_hd__buf_2
xbuffer_wl_sel0 wl_sel0_bridge 0 0 vddl vddl wl_sel0 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel1 wl_sel1_bridge 0 0 vddl vddl wl_sel1 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel2 wl_sel2_bridge 0 0 vddl vddl wl_sel2 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel3 wl_sel3_bridge 0 0 vddl vddl wl_sel3 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel4 wl_sel4_bridge 0 0 vddl vddl wl_sel4 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel5 wl_sel5_bridge 0 0 vddl vddl wl_sel5 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel6 wl_sel6_bridge 0 0 vddl vddl wl_sel6 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel7 wl_sel7_bridge 0 0 vddl vddl wl_sel7 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel8 wl_sel8_bridge 0 0 vddl vddl wl_sel8 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel9 wl_sel9_bridge 0 0 vddl vddl wl_sel9 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel10 wl_sel10_bridge 0 0 vddl vddl wl_sel10 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel11 wl_sel11_bridge 0 0 vddl vddl wl_sel11 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel12 wl_sel12_bridge 0 0 vddl vddl wl_sel12 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel13 wl_sel13_bridge 0 0 vddl vddl wl_sel13 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel14 wl_sel14_bridge 0 0 vddl vddl wl_sel14 sky130_fd_sc_hd__buf_2
xbuffer_wl_sel15 wl_sel15_bridge 0 0 vddl vddl wl_sel15 sky130_fd_sc_hd__buf_2
xbuffer_eq eq_bridge 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
xbuffer_sae sae_bridge 0 0 vddl vddl sae sky130_fd_sc_hd__buf_2
xbuffer_csel0 csel0_bridge 0 0 vddl vddl csel0 sky130_fd_sc_hd__buf_2
xbuffer_csel1 csel1_bridge 0 0 vddl vddl csel1 sky130_fd_sc_hd__buf_2
xbuffer_csel2 csel2_bridge 0 0 vddl vddl csel2 sky130_fd_sc_hd__buf_2
xbuffer_csel3 csel3_bridge 0 0 vddl vddl csel3 sky130_fd_sc_hd__buf_2
xbuffer_wen wen_bridge 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xbuffer_wdata0 wdata0_bridge 0 0 vddl vddl wdata0 sky130_fd_sc_hd__buf_2
xbuffer_wdata1 wdata1_bridge 0 0 vddl vddl wdata1 sky130_fd_sc_hd__buf_2
xbuffer_wdata2 wdata2_bridge 0 0 vddl vddl wdata2 sky130_fd_sc_hd__buf_2
xbuffer_wdata3 wdata3_bridge 0 0 vddl vddl wdata3 sky130_fd_sc_hd__buf_2

* ARRAY
xarray wl_sel0 wl_sel1 wl_sel2 wl_sel3 wl_sel4 wl_sel5 wl_sel6 wl_sel7 wl_sel8 wl_sel9 wl_sel10
+ wl_sel11 wl_sel12 wl_sel13 wl_sel14 wl_sel15 eq sae csel0 csel1 csel2 csel3 wen wdata0 wdata1
+ wdata2 wdata3 dl0 dl1 dl2 dl3 vdd vpp 0 array
