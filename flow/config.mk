export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -DSKY130_CELLS
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# TIMING CORNERS
# Slow devices at 1.60 V are timed hot and cold, since at -40 C the cells are
# slower still.
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# CELLS
# Synthesis maps at the typical corner, where the wide ORs and ANDs and the
# adders look fast. At the slow corner they take about twice a NAND-NOR pair.
export DONT_USE_CELLS = sky130_fd_sc_hd__ha_* sky130_fd_sc_hd__fa_* \
  sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* \
  sky130_fd_sc_hd__or4bb_* sky130_fd_sc_hd__and4_* sky130_fd_sc_hd__and4b_* sky130_fd_sc_hd__and4bb_*

# The stock synthesis maps half and full adders from its own map file, which
# the list above does not reach, so the map is switched off.
export ADDER_MAP_FILE =

# FLOORPLAN
export CORE_UTILIZATION = 30

# Inputs stay unbuffered. REQ has a budget of a few gates to the clock gates
# and the counter, and a port buffer would take one of them. Left to itself
# the resizer buffers the outputs with delay cells.
export BUFFER_PORTS_ARGS = -outputs -buffer_cell sky130_fd_sc_hd__buf_2

# CLOCK TREE
# The gates are taken as plain sinks (no insertion delay), so the tree does not
# delay the free-running registers to the gated ones' latency. Those registers
# drive the gate enables, which see the clock at the root of the tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# TIMING REPAIR AFTER THE TREE
export SEQUENCER_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
