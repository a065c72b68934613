# ----------------------------------------------------------------------------
# common.tcl   placement, wiring and label procedures
# ----------------------------------------------------------------------------

# Coordinates are in um. Wires are painted at once, cuts only in finish,
# because Magic replaces a contact with any metal painted over it later.

units microns
snap internal

set cuts {}
set instance_count 0

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

# layer below, layer above, cut area, pad of the lower and of the upper layer
array set via_kind {
    v1 {metal1 metal2 via1 0.20 0.30 0.30}
    v2 {metal2 metal3 via2 0.20 0.30 0.30}
    v3 {metal3 metal4 via3 0.20 0.30 0.30}
    v4 {metal4 metal5 via4 0.20 0.30 0.30}
    v5 {metal5 metal6 via5 0.62 0.82 1.64}
}

# one cut with its pads, or an array of nx by ny cuts at the cut pitch
proc via {kind x y {nx 1} {ny 1}} {
    global via_kind cuts
    lassign $via_kind($kind) lower upper cut size lowpad uppad
    set pitch [expr {$kind eq "v5" ? 0.84 : 0.41}]
    set w [expr {$size + ($nx - 1) * $pitch}]
    set h [expr {$size + ($ny - 1) * $pitch}]
    set lw [expr {($w + $lowpad - $size) / 2.0}]
    set lh [expr {($h + $lowpad - $size) / 2.0}]
    set trim [expr {$kind eq "v1" ? 0 : 0.05}]
    rect $lower [expr {$x - $lw}] [expr {$y - $lh + $trim}] [expr {$x + $lw}] [expr {$y + $lh - $trim}]
    set uw [expr {($w + $uppad - $size) / 2.0}]
    set uh [expr {($h + $uppad - $size) / 2.0}]
    if {$kind eq "v5"} {
        rect $upper [expr {$x - $uw}] [expr {$y - $uh}] [expr {$x + $uw}] [expr {$y + $uh}]
        rect $lower [expr {$x - $lw}] [expr {$y - $lh}] [expr {$x + $lw}] [expr {$y + $lh}]
    } else {
        rect $upper [expr {$x - $uw}] [expr {$y - $uh + 0.05}] [expr {$x + $uw}] [expr {$y + $uh - 0.05}]
    }
    lappend cuts [list $cut [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]]
}

# stacked vias from one metal up to another, with the inner metals
# widened to their minimum area
# drops a Metal2 line from a pin to a Metal3 track
proc drop {point track} {
    lassign $point x y
    vwire metal2 $x $y $track 0.2
    via v2 $x $track
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via v$level $x $y
        if {$level > $from} {
            rect metal$level [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        }
    }
}

proc finish {} {
    global cuts
    foreach cut $cuts {
        lassign $cut layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
    }
    set cuts {}
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Places a kit device with its origin at x y and returns its pins as a dict.
# MOS pins: s0 .. sN for the diffusion columns from the left, g and gb for
# the gate bars above and below. Every pin is a point on Metal2. Options:
# l, the gate length; cover below 100, which shortens the Metal2 columns of
# a multi-finger device about its middle and takes coupling off the tank;
# contacts below 100, which does the same for the Metal1 columns.
proc mos {type w nf x y args} {
    set options [dict merge {l 0.13 cover 100 contacts 100} $args]
    set length [dict get $options l]
    set params [list w $w l $length nf $nf guard 0 topc 1 botc 1]
    if {$nf > 1} {
        lappend params conn_gates 1 viasrc [dict get $options cover] \
            viadrn [dict get $options cover] diffcov [dict get $options contacts]
    } else {
        lappend params viasrc 0 viadrn 0
    }
    set cell [magic::gencell_makecell sg13g2::$type {*}$params]
    place $cell $x $y

    set pins [dict create]
    set pitch [expr {$length + 0.38}]
    set gate_y [expr {$w / 2.0 + 0.22}]
    for {set i 0} {$i <= $nf} {incr i} {
        set column [expr {$x + ($i - $nf / 2.0) * $pitch}]
        dict set pins s$i [list $column $y]
    }

    # A single finger's own Metal2 breaks the spacing rule below 1 um and
    # its gate pads are below the minimum area. Its columns therefore leave
    # on Metal1 stubs, and its pins lie clear of the gate pads, where a
    # Metal2 line can leave in any direction.
    if {$nf == 1} {
        set top [expr {$y + $gate_y}]
        set bottom [expr {$y - $gate_y}]
        rect metal2 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$top + 0.75}]
        rect metal2 [expr {$x - 0.1}] [expr {$bottom + 0.1}] [expr {$x + 0.1}] [expr {$bottom - 0.75}]
        dict set pins g [list $x [expr {$top + 0.6}]]
        dict set pins gb [list $x [expr {$bottom - 0.6}]]
        set left [expr {$x - $pitch / 2.0}]
        set right [expr {$x + $pitch / 2.0}]
        rect metal1 [expr {$left - 0.75}] [expr {$y - 0.08}] $left [expr {$y + 0.08}]
        rect metal1 $right [expr {$y - 0.08}] [expr {$right + 0.75}] [expr {$y + 0.08}]
        foreach name {s0 s1} column [list [expr {$left - 0.6}] [expr {$right + 0.6}]] {
            rect metal2 [expr {$column - 0.15}] [expr {$y - 0.25}] [expr {$column + 0.15}] [expr {$y + 0.25}]
            via v1 $column $y
            dict set pins $name [list $column $y]
        }
    } else {
        dict set pins g [list $x [expr {$y + $gate_y}]]
        dict set pins gb [list $x [expr {$y - $gate_y}]]
    }
    return $pins
}

proc mim {side x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    place $cell $x $y
}

# rppd without its contact bar, ends on Metal1 at x, y plus and minus
# half the length and 0.28 um
proc resistor {length x y} {
    set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $length bar 0 guard 0 vias 0]
    place $cell $x $y
}

proc place {cell x y} {
    global instance_count top
    load $top
    incr instance_count
    box values $x $y $x $y
    getcell $cell child 0 0
    identify i$instance_count
}

# ----------------------------------------------------------------------------
# Taps, wells and labels
# ----------------------------------------------------------------------------

proc ptap {x1 y1 x2 y2} {
    rect psc $x1 $y1 $x2 $y2
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    finish_tap $x1 $y1 $x2 $y2
}

proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    finish_tap $x1 $y1 $x2 $y2
}

proc finish_tap {x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

proc pin {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}
