# ---------------------------------------------------------------------------
# shelt_sequencer_synth.tcl  sequencer onto the kit standard cells
# ---------------------------------------------------------------------------
yosys -import

foreach name {LIBERTY BLIF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set liberty $::env(LIBERTY)
set blif    $::env(BLIF)

# Read
read_liberty -lib $liberty
read_verilog -sv rtl/shelt_sequencer.sv rtl/shelt_sequencer_cells.sv
hierarchy -check -top shelt_sequencer_cells

# Generic synthesis
# FSM extraction is off, so the state codes stay as written and the unused
# codes keep their path back to OFF.
synth -top shelt_sequencer_cells -flatten -nofsm

# Map
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check and write
check -assert
tee -o [file rootname $blif].stat stat -liberty $liberty
write_blif -impltf -buf sg13g2_buf_1 A X $blif
