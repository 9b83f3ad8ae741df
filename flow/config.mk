# ---------------------------------------------------------------------------
# config.mk  ORFS design settings of the wake-up sequencer
# ---------------------------------------------------------------------------
# SHELT_ROOT is the project's root, set by flow/run_flow.tcl.

# Design
export DESIGN_NAME     = shelt_sequencer_cells
export DESIGN_NICKNAME = shelt_sequencer
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(SHELT_ROOT)/rtl/shelt_sequencer.sv \
                         $(SHELT_ROOT)/rtl/shelt_sequencer_cells.sv
export SDC_FILE        = $(SHELT_ROOT)/flow/shelt_sequencer.sdc

# FSM extraction would recode the states and lose the unused codes' way
# back to OFF.
export SYNTH_ARGS      = -nofsm

# Corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Output cells
# The RTL places its own cells on the outputs, so the ports get no second
# buffer, and the cells are kept from the removal of synthesis buffers and
# from resizing.
export DONT_BUFFER_PORTS    = 1
export PRE_GLOBAL_PLACE_TCL = $(SHELT_ROOT)/flow/keep_outputs.tcl

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SHELT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(SHELT_ROOT)/flow/fastroute.tcl

# Clock tree
# No tree is built. The synchroniser's clock and the gated clock carry 3 and
# 8 sinks at 10 MHz, and a clock buffer leaks in power-down about as much as
# the sequencer's margin. Liberty's fanout limit of 8 holds on the clock
# nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL      = $(SHELT_ROOT)/flow/pre_cts.tcl

# Timing repair after the tree
# The SDC is read again once the tree is built, so that the output budgets
# count from the clock's mean arrival at the registers.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SHELT_ROOT)/flow/post_cts.tcl
export SHELT_SDC              = $(SHELT_ROOT)/flow/shelt_sequencer.sdc

# Reports and netlist
export POST_FINAL_REPORT_TCL = $(SHELT_ROOT)/flow/corner_slack.tcl
export CDL_FILE              = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

# Fill
# Decap cells leak through their gates, which counts in the power-down
# current, so the rows are filled with plain fill cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
