# ----------------------------------------------------------------------------
# range_post.tcl   carrier at the end codes, from the tank and from div_out
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set vddd $::env(SIGNOFF_VDDD)
set divide 16
set division_errors {}

foreach code {0 63} {
    set table [measure::read_table \
        [file join $::env(SIGNOFF_DIR) range_code$code.txt]]
    set times [measure::column $table time]
    set release [lindex [measure::edges $times [measure::column $table v(run)] \
        [expr {$vddd / 2}] rise] 0]
    if {$release eq ""} {
        error "run never rose in range_code$code.txt"
    }

    # carrier from the tank, after 2 ns of start-up
    set diff [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
    set carrier [measure::frequency $times $diff [expr {$release + 2e-9}]]
    puts "f_code${code}_ghz = [expr {$carrier / 1e9}]"

    # the test pin, as the production procedure reads it
    set divided [measure::edges $times [measure::column $table v(div_out)] \
        [expr {$vddd / 2}] rise]
    # The pin is printed beside the tank's figure and judged by no row, so a
    # flat pin is reported by its edge count instead of stopping the script.
    set late [measure::between $divided [expr {$release + 2e-9}] [lindex $times end]]
    puts "div_out_code${code}_edges = [llength $late]"
    # A flat pin divides by nothing, which counts as a 100% error.
    if {[llength $late] >= 2} {
        set period [measure::mean_period $late]
        set divided [expr {$divide / $period}]
        puts "div_out_code${code}_ghz = [expr {$divided / 1e9}]"
        lappend division_errors [expr {100.0 * abs($divided - $carrier) / $carrier}]
    } else {
        lappend division_errors 100.0
    }
}
puts "div_error_pct = [lindex [measure::worst_max $division_errors] 0]"
