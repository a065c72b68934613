# ----------------------------------------------------------------------------
# synth.tcl   sequencer synthesis onto sg13g2_stdcell
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set library   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty   $library/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice     $library/spice/sg13g2_stdcell.spice
set netlist   $root/build/sequencer/sequencer.json

foreach path [list $liberty $spice $root/rtl/sequencer.sv] {
    if {![file readable $path]} {
        error "cannot read $path"
    }
}

proc file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Liberty cells without a SPICE subcircuit could not be simulated as
# transistors, so they are kept out of both mapping steps.
set spice_cells {}
foreach {match name} [regexp -all -inline -line -nocase \
        {^\s*\.subckt\s+(\S+)} [file_text $spice]] {
    lappend spice_cells [string tolower $name]
}
set liberty_cells [regexp -all -inline -line \
    {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} [file_text $liberty]]
if {[llength $spice_cells] == 0 || [llength $liberty_cells] == 0} {
    error "no cells read from $spice or $liberty"
}
set dont_use {}
foreach {match name} $liberty_cells {
    if {[string tolower $name] ni $spice_cells} {
        lappend dont_use -dont_use $name
    }
}
puts "Liberty cells [expr {[llength $liberty_cells] / 2}],\
    without a SPICE subcircuit [expr {[llength $dont_use] / 2}]"

# ----------------------------------------------------------------------------
# Synthesis and mapping
# ----------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/sequencer.sv
yosys synth -top sequencer -flatten

yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# A port wired straight to another port has no device between them in SPICE.
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# ----------------------------------------------------------------------------
# Checks and netlist
# ----------------------------------------------------------------------------

yosys check -assert
yosys select -assert-none {t:$*}
file mkdir [file dirname $netlist]
yosys tee -o [file dirname $netlist]/sequencer_stat.txt stat -liberty $liberty
yosys write_verilog -noattr [file rootname $netlist]_syn.v
yosys write_json $netlist
