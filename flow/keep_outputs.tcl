# ---------------------------------------------------------------------------
# keep_outputs.tcl  output cells of the RTL kept as drawn
# ---------------------------------------------------------------------------
set_dont_touch [get_cells {bias_en_buffer pre_buffer pre_inverter ready_buffer park_inverter}]
