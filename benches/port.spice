* Supplies, kit drivers on every input and kit loads on every output of the macro's port
* SUPPLIES
* The bench's own drivers and loads sit on vbench, so VDDL carries the sequencer alone.
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vddl vddl 0 {vdd}
vbench vbench 0 {vdd}

* INPUT DRIVERS
xdrive_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
xdrive_rst_n rst_n_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xdrive_req req_src 0 0 vbench vbench req sky130_fd_sc_hd__buf_2
xdrive_we we_src 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xdrive_row0 row0_src 0 0 vbench vbench row0 sky130_fd_sc_hd__buf_2
xdrive_row1 row1_src 0 0 vbench vbench row1 sky130_fd_sc_hd__buf_2
xdrive_row2 row2_src 0 0 vbench vbench row2 sky130_fd_sc_hd__buf_2
xdrive_row3 row3_src 0 0 vbench vbench row3 sky130_fd_sc_hd__buf_2
xdrive_col0 col0_src 0 0 vbench vbench col0 sky130_fd_sc_hd__buf_2
xdrive_col1 col1_src 0 0 vbench vbench col1 sky130_fd_sc_hd__buf_2
xdrive_din0 din0_src 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
xdrive_din1 din1_src 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
xdrive_din2 din2_src 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
xdrive_din3 din3_src 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2

* OUTPUT LOADS
xload_ready ready 0 0 vbench vbench ready_in sky130_fd_sc_hd__buf_2
xload_dvalid dvalid 0 0 vbench vbench dvalid_in sky130_fd_sc_hd__buf_2
xload_dout0 dout0 0 0 vbench vbench dout0_in sky130_fd_sc_hd__buf_2
xload_dout1 dout1 0 0 vbench vbench dout1_in sky130_fd_sc_hd__buf_2
xload_dout2 dout2 0 0 vbench vbench dout2_in sky130_fd_sc_hd__buf_2
xload_dout3 dout3 0 0 vbench vbench dout3_in sky130_fd_sc_hd__buf_2
