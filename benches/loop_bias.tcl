# ---------------------------------------------------------------------------
# loop_bias.tcl  phase margin of the beta-multiplier loop
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] measure.tcl]

set directory $::env(SIGNOFF_DIR)
if {[catch {loop_figures [file join $directory loop_voltage.txt] \
                         [file join $directory loop_current.txt] \
                         [file join $directory loop_op.txt]} figures]} {
    puts stderr "loop_bias: $figures"
    exit 1
}
print_figures $figures
