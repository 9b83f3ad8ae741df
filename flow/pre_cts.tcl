# ---------------------------------------------------------------------------
# pre_cts.tcl  clock nets left without a tree
# ---------------------------------------------------------------------------
set_cts_config -skip_nets {sequencer.sync_clk sequencer.gated_clk}
