# ---------------------------------------------------------------------------
# run_flow.tcl  sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run_flow.tcl WORK_FOLDER"
    exit 2
}
foreach name {PDK_ROOT FLOW_HOME} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "run_flow: $name is not set"
        exit 2
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [lindex $argv 0]]
file delete -force $work
file mkdir $work

# Flow
# The folder is emptied first, because a failed step can leave its log
# behind and make then takes the step as done. One thread, so that the flow
# shares the machine with the simulations. Yosys's abc can hang when TERM is
# unset and TMPDIR is long, as under CI, so TMPDIR is set to /tmp.
set ::env(TMPDIR) /tmp
set results $work/results/ihp-sg13g2/shelt_sequencer/base
set command [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work SHELT_ROOT=$root \
    PDK_ROOT=$::env(PDK_ROOT) NUM_CORES=1 finish $results/6_final.cdl]
if {[catch {exec {*}$command > $work/flow.log 2>@1}]} {
    exec tail -n 30 $work/flow.log >@ stderr
    puts stderr "run_flow: the flow failed, its log is $work/flow.log"
    exit 1
}
