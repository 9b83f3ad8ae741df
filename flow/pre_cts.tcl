set_cts_config -skip_nets {sequencer.sync_clk sequencer.gated_clk}
