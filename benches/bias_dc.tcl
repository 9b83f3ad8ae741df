# ---------------------------------------------------------------------------
# bias_dc.tcl  DC figures of the bias block
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] measure.tcl]

set directory $::env(SIGNOFF_DIR)
if {[catch {dc_figures [file join $directory dc_op.txt] \
                       [file join $directory dc_pin.txt] \
                       [file join $directory dc_supply.txt] \
                       [file join $directory dc_temperature.txt]} figures]} {
    puts stderr "bias_dc: $figures"
    exit 1
}
print_figures $figures
