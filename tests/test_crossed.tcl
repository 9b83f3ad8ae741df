# ---------------------------------------------------------------------------
# test_crossed.tcl  figures and record of the crossed-corner runs
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossed.tcl]
source [file join $root tests check.tcl]

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_crossed_[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_case {name} {
    return [crossed::read_text [file join $::cases $name]]
}

# ---------------------------------------------------------------------------
# Core DC figures
# ---------------------------------------------------------------------------
set core_log [read_case crossed_core_dc.txt]
set points [crossed::core_points $core_log]
set figures [crossed::core_figures $points 1.08]
check "core: six points"                  [expr {[llength $points] == 6}]
check "core: worst gain 2.2 is 10 %"      [near [dict get $figures gain_err_pct] 10]
check "core: lowest X in mid range"       [near [dict get $figures x_min_v] 0.7]
check "core: V2 above V1 sets headroom"   [near [dict get $figures state_headroom_v] 0.16]
check "core: OUT at 50 uA and gain 1.9"   [near [dict get $figures out_max_v] 0.475]
check "core: largest supply in uA"        [near [dict get $figures idd_max_ua] 300]

set reversed [crossed::core_figures [lreverse $points] 1.08]
check "core: same figures in reverse"     [expr {$reversed eq $figures}]

# a low gain at the last point is the worst, by its size and not its sign
set low [string map {gain=2.2 gain=2.02 gain=1.9 gain=1.7} $core_log]
set figures [crossed::core_figures [crossed::core_points $low] 1.08]
check "core: low gain 1.7 is 15 %"        [near [dict get $figures gain_err_pct] 15]

# V1 above V2 and a higher supply
set high [string map {v1=0.89 v1=0.95} $core_log]
set figures [crossed::core_figures [crossed::core_points $high] 1.32]
check "core: V1 above V2 sets headroom"   [near [dict get $figures state_headroom_v] 0.37]

check "core: missing point fails"         [catch {crossed::core_points [string map {iin=3E-06 iin=4E-06} $core_log]}]
check "core: dropped point fails"         [catch {crossed::core_points [regsub {iin=1E-05[^\n]*\n[^\n]*\n} $core_log ""]}]
check "core: nan gain fails"              [catch {crossed::core_points [string map {gain=2.05 gain=nan} $core_log]}]
check "core: missing X fails"             [catch {crossed::core_points [string map {x=0.9 {}} $core_log]}]
check "core: missing supply fails"        [catch {crossed::core_points [string map {"-i(vdd) = 1.2e-04" ""} $core_log]}]
check "core: garbled field fails"         [catch {crossed::core_points [string map {x=0.95 x:0.95} $core_log]}]
check "core: empty log fails"             [catch {crossed::core_points ""}]
check "core: bad VDD fails"               [catch {crossed::core_figures $points abc}]

# ---------------------------------------------------------------------------
# Reading a run
# ---------------------------------------------------------------------------
set wanted {ready_us idd_off_ua idd_on_ua}
set printed "seq_gates hot: bias_early=5.9e-09, ready_us=3.6264, q_on=1..2, idd_off_ua=0.52918, idd_on_ua=2.3153\nNot a sign-off. Schematic of sg13g2_inv_1; runs in x\n"
set figures [crossed::run_figures $printed seq_gates hot $wanted]
check "run: figure read"                  [near [dict get $figures ready_us] 3.6264]
check "run: only shown figures kept"      [expr {[lsort [dict keys $figures]] eq [lsort $wanted]}]
check "run: other corner fails"           [catch {crossed::run_figures $printed seq_gates cold $wanted}]
check "run: missing figure fails"         [catch {crossed::run_figures [string map {idd_on_ua=2.3153 x=1} $printed] seq_gates hot $wanted}]
check "run: range in a shown figure fails" [catch {crossed::run_figures [string map {ready_us=3.6264 ready_us=3..4} $printed] seq_gates hot $wanted}]
check "run: nan figure fails"             [catch {crossed::run_figures [string map {ready_us=3.6264 ready_us=nan} $printed] seq_gates hot $wanted}]
check "run: garbled pair fails"           [catch {crossed::run_figures [string map {ready_us=3.6264 {ready_us 3.6}} $printed] seq_gates hot $wanted}]
check "run: unknown line fails"           [catch {crossed::run_figures "Error: no such bench\n$printed" seq_gates hot $wanted}]
check "run: two summaries fail"           [catch {crossed::run_figures "$printed$printed" seq_gates hot $wanted}]
check "run: no summary fails"             [catch {crossed::run_figures "Not a sign-off.\n" seq_gates hot $wanted}]

lassign [crossed::run_seconds "182.66 183.11 0.51\n"] wall cpu
check "time: wall"                        [near $wall 182.66]
check "time: user and system"             [near $cpu 183.62]
check "time: exit note kept apart"        [near [lindex [crossed::run_seconds "Command exited with non-zero status 1\n1.0 2.0 0.5"] 1] 2.5]
check "time: garbled fails"               [catch {crossed::run_seconds "1.0 2.0"}]
check "time: empty fails"                 [catch {crossed::run_seconds ""}]

# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------
check "max: below met"                    [crossed::meets 24 {max 25 x}]
check "max: above missed"                 [expr {![crossed::meets 26 {max 25 x}]}]
check "min: above met"                    [crossed::meets 0.56 {min 0.55 x}]
check "min: below missed"                 [expr {![crossed::meets 0.54 {min 0.55 x}]}]
check "window: inside met"                [crossed::meets 0.40 {window 0.385 0.415 x}]
check "window: below missed"              [expr {![crossed::meets 0.38 {window 0.385 0.415 x}]}]
check "window: above missed"              [expr {![crossed::meets 0.42 {window 0.385 0.415 x}]}]
check "unknown kind fails"                [catch {crossed::meets 1 {most 2 x}}]
check "every target is well formed"       [expr {![catch {
    dict for {bench listing} $crossed::shown {
        dict for {name targets} $listing {
            foreach target $targets {
                crossed::meets 1.0 $target
                crossed::target_text $target
            }
        }
    }
}]}]

# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
lassign [crossed::read_config [file join $cases crossed_config.toml]] corners benches
check "config: two corners"               [expr {[llength $corners] == 2}]
check "config: corner order"              [expr {[dict get [lindex $corners 1] name] eq "cold"}]
check "config: supply read"               [near [dict get [lindex $corners 0] vdd] 1.08]
check "config: benches in order"          [expr {[dict get [lindex $benches 1] name] eq "seq_gates"}]
check "config: typical passives"          [expr {[crossed::passives [lindex $corners 0]] eq "rppd and cap_cmim typ"}]
check "config: split passives"            [expr {[crossed::passives [lindex $corners 1]] eq "rppd bcs, cap_cmim wcs"}]
check "config: unquoted word fails"       [catch {crossed::read_config [file join $cases crossed_config_garbled.toml]}]
check "config: corner with no temp fails" [catch {crossed::read_config [file join $cases crossed_config_no_temp.toml]}]
check "config: missing file fails"        [catch {crossed::read_config [file join $cases crossed_none.toml]}]

lassign [crossed::read_config [file join $root benches crossed crossed.toml]] corners benches
set names {}
foreach corner $corners {
    lappend names [dict get $corner name]
}
check "project config: six crossings"     [expr {$names eq {ss_cold_high ff_hot_low ss_hot_low ff_cold_high ss_passives_bcs ff_passives_wcs}}]
set listed 1
foreach bench $benches {
    if {![dict exists $crossed::shown [dict get $bench name]]} {
        set listed 0
    }
}
check "project config: every bench shown" $listed

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
# conveyor_dc meets at hot and misses the sense node at cold. seq_gates runs
# at hot and fails at cold, which has no time file.
set runs [file join $scratch runs]
file mkdir $runs
write_file [file join $runs commit] "3995640-dirty\n"
write_file [file join $runs start] "1000\n"
write_file [file join $runs stop]  "1130\n"
foreach {corner sense} {hot 3.5 cold 31.25} {
    write_file [file join $runs conveyor_dc.$corner.out] \
        "conveyor_dc $corner: sense_err_mv=$sense, cgg_max_v=0.81, cgg_min_v=0.64, x_min_v=0.7, idd_ua_10u=4.2, x_gain_err_pct=0.34\nNot a sign-off.\n"
    write_file [file join $runs conveyor_dc.$corner.status] "0\n"
    write_file [file join $runs conveyor_dc.$corner.time] "2.0 1.5 0.5\n"
}
write_file [file join $runs seq_gates.hot.out]    "seq_gates hot: ready_us=3.65, idd_off_ua=0.4, idd_on_ua=2.3\n"
write_file [file join $runs seq_gates.hot.status] "0\n"
write_file [file join $runs seq_gates.hot.time]   "180 170 10\n"
write_file [file join $runs seq_gates.cold.out]    "seq_gates cold: ready_us=3.65, idd_off_ua=0.4, idd_on_ua=2.3\n"
write_file [file join $runs seq_gates.cold.status] "0\n"

set config [file join $cases crossed_config.toml]
lassign [crossed::report $config $runs] text failed_runs
set lines [split $text "\n"]
proc row {lines bench name} {
    set inside 0
    foreach line $lines {
        if {[string match "== *" $line]} {
            set inside [string match "== $bench *" $line]
        } elseif {$inside && [lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}
check "record: names its generator"       [string match "*generated by make crossed*schematic*" [lindex $lines 0]]
check "record: one failed run"            [expr {$failed_runs == 1}]
check "record: sense met at hot"          [string match "*3.5 met*31.25 missed*" [row $lines conveyor_dc sense_err_mv]]
check "record: commit named"              [expr {[lindex $lines 1] eq "Design at commit 3995640-dirty."}]
check "record: no target, no verdict"     [expr {[string first met [row $lines conveyor_dc cgg_max_v]] < 0}]
check "record: failed run written"        [string match "*3.65 met*failed*" [row $lines seq_gates ready_us]]
check "record: miss listed"               [string match "*conveyor_dc sense_err_mv at cold: 31.25 against <= 25*" $text]
check "record: failure listed"            [string match "*seq_gates at cold: seq_gates.cold.time is missing*" $text]
check "record: run time"                  [string match "*Run time: 130 s wall, 184 CPU s*" $text]

file delete [file join $runs conveyor_dc.hot.status]
write_file [file join $runs seq_gates.cold.time] "180 170 10\n"
write_file [file join $runs seq_gates.cold.status] "1\n"
lassign [crossed::report $config $runs] text failed_runs
check "record: missing status fails"      [string match "*conveyor_dc at hot: conveyor_dc.hot.status is missing*" $text]
check "record: exit code fails"           [string match "*seq_gates at cold: exit 1*" $text]
check "record: two failed runs"           [expr {$failed_runs == 2}]

file delete [file join $runs stop]
check "record: missing stop time fails"   [catch {crossed::report $config $runs}]
write_file [file join $runs stop] "1130\n"
file delete [file join $runs commit]
check "record: missing commit fails"      [catch {crossed::report $config $runs}]
write_file [file join $scratch other.toml] "\[\[corner\]\]\nname = \"hot\"\nprocess = \"ss\"\nvdd = 1.08\ntemp = 85\n\[\[bench\]\]\nname = \"whole\"\n"
check "record: unlisted bench fails"      [catch {crossed::report [file join $scratch other.toml] $runs}]

file delete -force $scratch
finish
