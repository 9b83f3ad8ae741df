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
# Printed values and ranges
# ---------------------------------------------------------------------------
check "value: single number"              [expr {[crossed::value_range 3.5 x] eq {3.5 3.5}}]
check "value: range low then high"        [expr {[crossed::value_range 0.22..4.2 x] eq {0.22 4.2}}]
check "value: negative range"             [expr {[crossed::value_range -0.013..0.058 x] eq {-0.013 0.058}}]
check "value: exponents in a range"       [expr {[crossed::value_range 9.4e-05..3.6e-4 x] eq {9.4e-05 3.6e-4}}]
check "value: falling range fails"        [catch {crossed::value_range 4.2..0.22 x}]
check "value: nan end fails"              [catch {crossed::value_range 0.22..nan x}]
check "value: three ends fail"            [catch {crossed::value_range 1..2..3 x}]
check "value: open range fails"           [catch {crossed::value_range 1.. x}]
check "value: word fails"                 [catch {crossed::value_range abc x}]
check "value: empty fails"                [catch {crossed::value_range "" x}]

# the worst end of a range, for each kind, with either end the worse one
check "worst: max takes the high end"     [near [crossed::worst {0.22 4.2} {max 15 x}] 4.2]
check "worst: min takes the low end"      [near [crossed::worst {0.52 1.04} {min 0.55 x}] 0.52]
check "worst: window, low end out"        [near [crossed::worst {0.3582 0.4127} {window 0.385 0.415 x}] 0.3582]
check "worst: window, high end out"       [near [crossed::worst {0.39 0.4547} {window 0.385 0.415 x}] 0.4547]
check "worst: window, low end nearer"     [near [crossed::worst {0.387 0.40} {window 0.385 0.415 x}] 0.387]
check "worst: window, high end nearer"    [near [crossed::worst {0.40 0.414} {window 0.385 0.415 x}] 0.414]
check "worst: single value"               [near [crossed::worst {4.43 4.43} {window 4.4 4.5 x}] 4.43]
check "worst: unknown kind fails"         [catch {crossed::worst {1 2} {most 2 x}}]
check "range text: single"                [expr {[crossed::range_text {0.5 0.5}] eq "0.5"}]
check "range text: two ends"              [expr {[crossed::range_text {127.76 408.58}] eq "127.8..408.6"}]

# ---------------------------------------------------------------------------
# Core DC figures as signoff sim prints them
# ---------------------------------------------------------------------------
set core_out [read_case crossed_core_dc.out]
set core_wanted [dict keys [dict get $crossed::shown core_dc]]
set core [crossed::run_figures $core_out core_dc cold $core_wanted]
check "core: gain error range"            [expr {[dict get $core gain_err_pct] eq {0.22219 4.2172}}]
check "core: worst gain error 4.2 %"      [near [crossed::worst [dict get $core gain_err_pct] {max 15 x}] 4.2172]
check "core: lowest X"                    [near [crossed::worst [dict get $core x_v] {min 0.55 x}] 0.88147]
check "core: lowest state headroom"       [near [crossed::worst [dict get $core state_headroom_v] {min 0.15 x}] 0.28381]
check "core: highest OUT"                 [near [crossed::worst [dict get $core out_v] {max 0.5 x}] 0.50276]
check "core: OUT 0.503 V misses 0.5 V"    [expr {![crossed::meets 0.50276 {max 0.5 x}]}]
check "core: gain at 10 uA single"        [expr {[dict get $core gain_10u] eq {2.0472 2.0472}}]
check "core: unmeasured point fails"      [catch {crossed::run_figures [string map {gain_10u=2.0472 gain_3u=2.0} $core_out] core_dc cold $core_wanted}]
check "core: garbled range fails"         [catch {crossed::run_figures [string map {x_v=0.88147..1.0386 x_v=0.88147..abc} $core_out] core_dc cold $core_wanted}]
check "core: falling range fails"         [catch {crossed::run_figures [string map {out_v=0.0020912..0.50276 out_v=0.50276..0.0020912} $core_out] core_dc cold $core_wanted}]
check "core: figure given twice fails"    [catch {crossed::run_figures [string map {gain_50u=2.0044 "gain_50u=2.0044, x_v=0.9"} $core_out] core_dc cold $core_wanted}]
check "core: old point lines fail"        [catch {crossed::run_figures "iin=2E-07 gain=2.2 x=1.0 v1=0.90 v2=0.92\n$core_out" core_dc cold $core_wanted}]

# ---------------------------------------------------------------------------
# Reading a run
# ---------------------------------------------------------------------------
set wanted {ready_us idd_off_ua idd_on_ua}
set printed "seq_gates hot: bias_early=5.9e-09, ready_us=4.4264, q_on=1..2, idd_off_ua=0.52918, idd_on_ua=2.3153\nNot a sign-off. Schematic of sg13g2_inv_1; runs in x\n"
set figures [crossed::run_figures $printed seq_gates hot $wanted]
check "run: figure read"                  [expr {[dict get $figures ready_us] eq {4.4264 4.4264}}]
check "run: only shown figures kept"      [expr {[lsort [dict keys $figures]] eq [lsort $wanted]}]
check "run: other corner fails"           [catch {crossed::run_figures $printed seq_gates cold $wanted}]
check "run: missing figure fails"         [catch {crossed::run_figures [string map {idd_on_ua=2.3153 x=1} $printed] seq_gates hot $wanted}]
check "run: range in a shown figure read" [expr {[dict get [crossed::run_figures [string map {ready_us=4.4264 ready_us=3..4} $printed] seq_gates hot $wanted] ready_us] eq {3 4}}]
check "run: nan figure fails"             [catch {crossed::run_figures [string map {ready_us=4.4264 ready_us=nan} $printed] seq_gates hot $wanted}]
check "run: garbled pair fails"           [catch {crossed::run_figures [string map {ready_us=4.4264 {ready_us 3.6}} $printed] seq_gates hot $wanted}]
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
set present 1
foreach bench $benches {
    if {![file exists [file join $root [dict get $bench deck]]]} {
        set present 0
    }
    if {[dict exists $bench post]} {
        set script [lindex [dict get $bench post] 1]
        if {[lindex [dict get $bench post] 0] ne "tclsh" || ![file exists [file join $root $script]]} {
            set present 0
        }
    }
}
check "project config: decks and posts exist" $present
set noted 1
dict for {bench listing} $crossed::notes {
    dict for {name text} $listing {
        if {![dict exists $crossed::shown $bench $name] || [dict get $crossed::shown $bench $name] ne ""} {
            set noted 0
        }
    }
}
check "notes: only on shown figures with no target" $noted

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
# conveyor_dc meets at hot and misses the sense node at cold. seq_gates runs
# at hot and fails at cold, which has no time file. core_dc meets at hot and
# misses X and OUT at cold by one end of their ranges.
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
write_file [file join $runs seq_gates.hot.out]    "seq_gates hot: ready_us=4.83, idd_off_ua=0.4, idd_on_ua=2.3\n"
write_file [file join $runs seq_gates.hot.status] "0\n"
write_file [file join $runs seq_gates.hot.time]   "180 170 10\n"
write_file [file join $runs seq_gates.cold.out]    "seq_gates cold: ready_us=4.83, idd_off_ua=0.4, idd_on_ua=2.3\n"
write_file [file join $runs seq_gates.cold.status] "0\n"

foreach {corner x out} {hot 0.88147..1.0386 0.0020912..0.45 cold 0.52..1.0386 0.0020912..0.50276} {
    write_file [file join $runs core_dc.$corner.out] [string map [list "core_dc cold:" "core_dc $corner:" \
        x_v=0.88147..1.0386 x_v=$x out_v=0.0020912..0.50276 out_v=$out] $core_out]
    write_file [file join $runs core_dc.$corner.status] "0\n"
    write_file [file join $runs core_dc.$corner.time] "3.0 2.5 0.5\n"
}

set config [file join $cases crossed_config.toml]
dict set crossed::notes conveyor_dc cgg_max_v "a note"
lassign [crossed::report $config $runs] text failed_runs
dict unset crossed::notes conveyor_dc
set lines [split $text "\n"]
proc row {lines bench name {which 0}} {
    set inside 0
    foreach line $lines {
        if {[string match "== *" $line]} {
            set inside [string match "== $bench *" $line]
        } elseif {$inside && [lindex $line 0] eq $name} {
            if {$which == 0} {
                return $line
            }
            incr which -1
        }
    }
    return ""
}
check "record: names its generator"       [string match "*generated by make crossed*schematic*" [lindex $lines 0]]
check "record: one failed run"            [expr {$failed_runs == 1}]
check "record: sense met at hot"          [string match "*3.5 met*31.25 missed*" [row $lines conveyor_dc sense_err_mv]]
check "record: commit named"              [expr {[lindex $lines 1] eq "Design at commit 3995640-dirty."}]
check "record: no target, no verdict"     [expr {[string first met [row $lines conveyor_dc cgg_max_v]] < 0}]
check "record: failed run written"        [string match "*4.83 met*failed*" [row $lines seq_gates ready_us]]
check "record: READY window after 48 cycles" [string match "*4.8 to 4.9*4.83 met*failed*" [row $lines seq_gates ready_us 1]]
check "record: highest OUT judged"        [string match "*<= 0.5*0.45 met*0.5028 missed*" [row $lines core_dc out_v]]
check "record: lowest X judged"           [string match "*>= 0.55*0.8815 met*0.52 missed*" [row $lines core_dc x_v]]
check "record: gain error met"            [string match "*4.217 met*4.217 met*" [row $lines core_dc gain_err_pct]]
check "record: range without target"      [string match "*127.8..408.6*127.8..408.6" [row $lines core_dc idd_ua]]
check "record: note beside a figure"      [string match "*0.81*0.81 *a note" [row $lines conveyor_dc cgg_max_v]]
check "record: OUT miss listed"           [string match "*core_dc out_v at cold: 0.5028 against <= 0.5 (block: level plan, OUT)*" $text]
check "record: X miss listed"             [string match "*core_dc x_v at cold: 0.52 against >= 0.55*" $text]
check "record: core meets at hot"         [expr {[string first "core_dc x_v at hot" $text] < 0 && [string first "core_dc out_v at hot" $text] < 0}]
check "record: miss listed"               [string match "*conveyor_dc sense_err_mv at cold: 31.25 against <= 25*" $text]
check "record: failure listed"            [string match "*seq_gates at cold: seq_gates.cold.time is missing*" $text]
check "record: run time"                  [string match "*Run time: 130 s wall, 190 CPU s*" $text]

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
