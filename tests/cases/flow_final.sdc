###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 2.5000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -add_delay -reference_pin [get_pins {wl_sel[2]$_SDFF_PP0_/CLK}] [get_ports {col[0]}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -add_delay -reference_pin [get_pins {wl_sel[2]$_SDFF_PP0_/CLK}] [get_ports {col[1]}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -add_delay -reference_pin [get_pins {wl_sel[2]$_SDFF_PP0_/CLK}] [get_ports {din[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -add_delay -reference_pin [get_pins {wl_sel[2]$_SDFF_PP0_/CLK}] [get_ports {csel[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -add_delay -reference_pin [get_pins {wl_sel[2]$_SDFF_PP0_/CLK}] [get_ports {csel[1]}]
set_max_delay -ignore_clock_latency\
    -to [list [get_ports {csel[0]}]\
           [get_ports {csel[1]}]\
           [get_ports {wl_sel[9]}]] 1.2500
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {dvalid}]
set_load -pin_load 0.0100 [get_ports {eq}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {req}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
