# Port budgets follow the built tree, so the constraints are read again and
# timing is repaired here instead of in the stock step.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
