# ----------------------------------------------------------------------------
# test_whole_typ.tcl   tests of the half-record decks of whole_typ
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::argv0 [file join $here test_whole_typ.tcl]
source [file join $root benches whole_typ.tcl]

set channel [open [file join $root benches whole_typ.sp]]
set template [read $channel]
close $channel

test deck_text-1.1 {the N = 8 half has twenty pulses, n2 low and an 845 ns record} -body {
    set text [whole_typ::deck_text $template 0 /h/header.spice /h/cells.spice]
    list [regexp -line {^\.param pulses = 20$} $text] \
        [regexp -line {^vn2_i\s+n2_i\s+0\s+0$} $text] \
        [regexp -line {^tran 50p 845n 0 1n$} $text] \
        [lrange [split $text \n] 1 2] \
        [string match {*$ROOT*} $text]
} -result {1 1 1 {{.include /h/header.spice} {.include /h/cells.spice}} 0}

test deck_text-1.2 {the N = 16 half keeps n2 at vddd} -body {
    regexp -line {^vn2_i\s+n2_i\s+0\s+\{vddd\}$} \
        [whole_typ::deck_text $template {{vddd}} h c]
} -result 1

test deck_text-2.1 {a deck without its tran line fails} -body {
    whole_typ::deck_text [regsub -line {^tran .*$} $template {}] 0 h c
} -returnCodes error -match glob -result {whole_typ: '^tran*' matched 0 times*}

test deck_text-2.2 {a deck with two n2 sources fails} -body {
    whole_typ::deck_text "$template\nvn2_i n2_i 0 0\n" 0 h c
} -returnCodes error -match glob -result {whole_typ: '^(vn2_i*' matched 2 times*}

cleanupTests
