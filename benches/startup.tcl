# ---------------------------------------------------------------------------
# startup.tcl  start-up figures of the bias block
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] measure.tcl]

if {[catch {startup_figures [file join $::env(SIGNOFF_DIR) startup.txt]} figures]} {
    puts stderr "startup: $figures"
    exit 1
}
print_figures $figures
