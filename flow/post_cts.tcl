# ---------------------------------------------------------------------------
# post_cts.tcl  timing repair and power recovery on the built clock tree
# ---------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(SHELT_SDC)
repair_timing_helper

# Power recovery
# Every cell leaks in power-down, so the cells that ABC sized up are sized
# down where the timing allows it. The flow's own RECOVER_POWER step is not
# used, because its report_power stops on a session with two corners
# (STA-0103).
set recover_args {-recover_power 100 -verbose}
append_env_var recover_args MATCH_CELL_FOOTPRINT -match_cell_footprint 0
log_cmd repair_timing {*}$recover_args

detailed_placement
