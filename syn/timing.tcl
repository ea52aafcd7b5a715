# Static timing of the synthesised netlist that the macro instantiates, at the slow corners
# cold and hot and the fast one, with the flow's constraints. The netlist has no clock tree:
# the port's clkbuf_4 drives every register and gate directly, so the clock is propagated.
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {cold ss_n40C_1v60 hot ss_100C_1v60 fast ff_n40C_1v95}

define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
  read_liberty -corner $corner $lib_dir/sky130_fd_sc_hd__$lib.lib
}
read_verilog build/syn/sequencer.v
link_design sequencer

# Port budgets count from the mean clock arrival, so the constraints are read
# again once the clock is propagated.
read_sdc flow/sequencer.sdc
set_propagated_clock [all_clocks]
read_sdc flow/sequencer.sdc
set_propagated_clock [all_clocks]

foreach corner [dict keys $corners] {
  puts "$corner setup [format %.3f [sta::worst_slack -corner $corner -max]] ns"
  puts "$corner hold [format %.3f [sta::worst_slack -corner $corner -min]] ns"
}
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -min_pulse_width -violators
