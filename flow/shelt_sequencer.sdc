# ---------------------------------------------------------------------------
# shelt_sequencer.sdc  timing constraints of the wake-up sequencer
# ---------------------------------------------------------------------------
current_design shelt_sequencer_cells

# Clock
create_clock -name clk -period 100.0 [get_ports CLK]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Output budgets
# The analog blocks take the outputs without a clock. The budget only keeps
# every output path timed.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]

# Power-down
# PD is asynchronous. It resets every register and holds the synchroniser's
# clock high, and its release reaches the state register only through the
# two synchroniser stages, so no path from it is timed.
set_false_path -from [get_ports PD]
