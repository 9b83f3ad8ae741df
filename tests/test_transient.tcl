# ---------------------------------------------------------------------------
# test_transient.tcl  crossings, averages and settling of waveforms
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts transient.tcl]
source [file join $root tests check.tcl]

# crossing of a ramp 0 to 1.2 V over 100 to 120 ns at 0.6 V: 110 ns
set times {0 100e-9 120e-9 200e-9}
set ramp  {0 0 1.2 1.2}
check "rising crossing"       [expr {abs([transient::rising_crossing $times $ramp 0.6] - 110e-9) < 1e-15}]
check "crossing at 0.3 V"     [expr {abs([transient::rising_crossing $times $ramp 0.3] - 105e-9) < 1e-15}]
fails "falling edge only"     {transient::rising_crossing $times {1.2 1.2 0 0} 0.6} "no rising crossing of 0.6"
fails "times and values differ" {transient::rising_crossing $times {0 1} 0.6} "waveform needs *"

# average of a ramp 0 to 2 over 0 to 2 is 1; of its second half 1.5
check "average of a ramp"     [expr {abs([transient::average {0 1 2} {0 1 2} 0 2] - 1.0) < 1e-12}]
check "average of half"       [expr {abs([transient::average {0 1 2} {0 1 2} 1 2] - 1.5) < 1e-12}]
check "average mid-step"      [expr {abs([transient::average {0 2} {0 2} 0.5 1.5] - 1.0) < 1e-12}]
fails "window past the end"   {transient::average {0 1 2} {0 1 2} 1 3} "waveform does not cover 1 to 3"
fails "empty window"          {transient::average {0 1 2} {0 1 2} 1 1} "empty averaging window"

# settling: the last excursion decides, from above and from below
set times {0 1 2 3 4 5 6 7 8}
check "last excursion high"   [expr {[format %.4f [transient::settle_time $times {0 0.5 0.9 1.0 1.0 1.1 1.0 1.0 1.0} 0 0.02]] == 5.8}]
check "last excursion low"    [expr {[format %.4f [transient::settle_time $times {0 1.1 1.0 1.0 1.0 0.5 1.0 1.0 1.0} 0 0.02]] == 5.96}]
check "settled from start"    [expr {[transient::settle_time $times {1 1 1 1 1 1 1 1 1} 0 0.02] == 0.0}]
check "from a later start"    [expr {[format %.4f [transient::settle_time $times {0 0.5 0.9 1.0 1.0 1.0 1.0 1.0 1.0} 1 0.02]] == 1.8}]
fails "zero final value"      {transient::settle_time {0 1} {1 0} 0 0.02} "final value is zero"

finish
