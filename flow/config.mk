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
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# CELLS
# Synthesis maps at the typical corner, where the wide ORs and ANDs and the
# adders look fast. At the slow corner they take about twice a NAND-NOR pair.
export DONT_USE_CELLS = sky130_fd_sc_hd__ha_* sky130_fd_sc_hd__fa_* \
  sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* \
  sky130_fd_sc_hd__or4bb_* sky130_fd_sc_hd__and4_* sky130_fd_sc_hd__and4b_* sky130_fd_sc_hd__and4bb_*

# FLOORPLAN
export CORE_UTILIZATION = 30

# Inputs stay unbuffered. REQ has a budget of a few gates to the clock gates
# and the counter, and a port buffer would take one of them.
export BUFFER_PORTS_ARGS = -outputs

# CLOCK TREE
# The gates are taken as plain sinks (no insertion delay), so the tree does not
# delay the free-running registers to the gated ones' latency. Those registers
# drive the gate enables, which see the clock at the root of the tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# TIMING REPAIR AFTER THE TREE
export SEQUENCER_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
