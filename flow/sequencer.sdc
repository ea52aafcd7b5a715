current_design sequencer
source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
set inputs [all_inputs -no_clocks]
set port_outputs [get_ports {ready dvalid dout[*]}]
set array_outputs [get_ports {wl_sel[*] eq sae csel[*] wen wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 [all_outputs]

# PORT BUDGETS
# The port's neighbours run on the same tree, so their budgets count from the
# mean clock arrival at our registers. rdata comes from the data lines, which a
# read's column select sets up from T3, two clocks ahead of its register; the
# cycle bench holds that path (read_data_margin), and here it gets the inputs'
# budget.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside [expr {0.2 * $clk_period}] $inputs
set_output_delay {*}$outside [expr {0.2 * $clk_period}] $port_outputs

# The array samples nothing on the clock, so its controls get no output delay.
# Each must reach its pin within half a clock of the register edge that
# launches it (sae and close launch on falling edges), so the schedule's order
# holds at the array.
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -to $array_outputs
