# ----------------------------------------------------------------------------
# plot.tcl   line plots drawn by ImageMagick
# ----------------------------------------------------------------------------

namespace eval plot {
    variable width  640
    variable height 400
    variable margin {left 72 right 24 top 36 bottom 56}
    variable colours {#1f4e9c #c0392b #27864a #8e44ad #d68910 #555555}
}

# Tick step of about COUNT steps over SPAN: 1, 2 or 5 times a power of ten
proc plot::tick_step {span {count 5}} {
    if {$span <= 0} {
        error "plot: axis span $span is not positive"
    }
    set raw [expr {double($span) / $count}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $raw} {
            return [expr {$factor * $power}]
        }
    }
}

proc plot::quote {text} {
    return "'[string map {' {\'}} $text]'"
}

# range of every series' values on one axis
proc plot::extent {series key} {
    set low {}
    set high {}
    foreach line $series {
        foreach value [dict get $line $key] {
            if {$low eq "" || $value < $low} {
                set low $value
            }
            if {$high eq "" || $value > $high} {
                set high $value
            }
        }
    }
    if {$low eq ""} {
        error "plot: no data"
    }
    if {$high == $low} {
        set high [expr {$low + 1.0}]
    }
    return [list $low $high]
}

# ----------------------------------------------------------------------------
# Drawing of one plot
# ----------------------------------------------------------------------------
# The drawing is ImageMagick's vector language (MVG), because its SVG
# reader here drops the colour and the dashes of a stroke. Each series is
# a dict with x, y and label, and optionally style (line, points or both)
# and colour. Options: title, xlabel, ylabel, xrange and yrange ({low
# high}), and marks, a list of {x label} drawn as upright dashed lines.

proc plot::text_at {x y size anchor text {colour black}} {
    return [list "fill $colour" "stroke none" "font-size $size" "text-anchor $anchor" \
        [format "text %.1f,%.1f %s" $x $y [quote $text]]]
}

proc plot::draw {series args} {
    variable width
    variable height
    variable margin
    variable colours
    set options [dict merge {title "" xlabel "" ylabel "" xrange {} yrange {} marks {}} $args]
    dict with margin {}

    set xrange [dict get $options xrange]
    set yrange [dict get $options yrange]
    if {$xrange eq ""} {
        set xrange [extent $series x]
    }
    if {$yrange eq ""} {
        lassign [extent $series y] low high
        set pad [expr {0.05 * ($high - $low)}]
        set yrange [list [expr {$low - $pad}] [expr {$high + $pad}]]
    }
    lassign $xrange x0 x1
    lassign $yrange y0 y1
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set sx [expr {$plot_width / double($x1 - $x0)}]
    set sy [expr {$plot_height / double($y1 - $y0)}]
    set bottom_y [expr {$top + $plot_height}]
    set right_x [expr {$left + $plot_width}]

    set out [list "viewbox 0 0 $width $height" "font DejaVu-Sans" "fill white" "stroke none" \
        "rectangle 0,0 $width,$height"]

    # grid and ticks
    lappend out "fill none" "stroke #dddddd" "stroke-width 1"
    set labels {}
    set step [tick_step [expr {$x1 - $x0}]]
    for {set tick [expr {ceil($x0 / $step) * $step}]} {$tick <= $x1 + 1e-9 * $step} \
            {set tick [expr {$tick + $step}]} {
        set px [expr {$left + ($tick - $x0) * $sx}]
        lappend out [format "line %.1f,%.1f %.1f,%.1f" $px $top $px $bottom_y]
        lappend labels {*}[text_at $px [expr {$bottom_y + 16}] 12 middle \
            [format %g [expr {round($tick / $step) * $step}]]]
    }
    set step [tick_step [expr {$y1 - $y0}]]
    for {set tick [expr {ceil($y0 / $step) * $step}]} {$tick <= $y1 + 1e-9 * $step} \
            {set tick [expr {$tick + $step}]} {
        set py [expr {$bottom_y - ($tick - $y0) * $sy}]
        lappend out [format "line %.1f,%.1f %.1f,%.1f" $left $py $right_x $py]
        lappend labels {*}[text_at [expr {$left - 6}] [expr {$py + 4}] 12 end \
            [format %g [expr {round($tick / $step) * $step}]]]
    }
    lappend out "stroke black" [format "rectangle %d,%d %.1f,%.1f" $left $top $right_x $bottom_y]

    # marks
    lappend out "stroke #444444" "stroke-dasharray 4 4"
    foreach mark [dict get $options marks] {
        lassign $mark x label
        set px [expr {$left + ($x - $x0) * $sx}]
        lappend out [format "line %.1f,%.1f %.1f,%.1f" $px $top $px $bottom_y]
        lappend labels {*}[text_at [expr {$px + 4}] [expr {$bottom_y - 8}] 11 start $label]
    }
    lappend out "stroke-dasharray none"

    # series, clipped to the frame, then the legend
    set index 0
    foreach line $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        if {[dict exists $line colour]} {
            set colour [dict get $line colour]
        }
        set style both
        if {[dict exists $line style]} {
            set style [dict get $line style]
        }
        set points {}
        foreach x [dict get $line x] y [dict get $line y] {
            if {$x < $x0 || $x > $x1} {
                continue
            }
            set px [expr {$left + ($x - $x0) * $sx}]
            set py [expr {$bottom_y - ($y - $y0) * $sy}]
            set py [expr {max($top, min($bottom_y, $py))}]
            lappend points [format %.1f,%.1f $px $py]
        }
        if {$style in {line both} && [llength $points] > 1} {
            lappend out "fill none" "stroke $colour" "stroke-width 1.5" "polyline [join $points]"
        }
        if {$style in {points both}} {
            lappend out "fill $colour" "stroke none"
            foreach point $points {
                lassign [split $point ,] px py
                lappend out [format "circle %s %.1f,%.1f" $point [expr {$px + 3}] $py]
            }
        }
        set ly [expr {$top + 16 + 18 * $index}]
        lappend out "fill none" "stroke $colour" "stroke-width 3" \
            [format "line %.1f,%.1f %.1f,%.1f" [expr {$right_x - 170}] $ly [expr {$right_x - 150}] $ly]
        lappend labels {*}[text_at [expr {$right_x - 144}] [expr {$ly + 4}] 12 start [dict get $line label]]
        incr index
    }

    # labels last, over the curves
    lappend out {*}$labels
    lappend out {*}[text_at [expr {$left + $plot_width / 2.0}] [expr {$height - 12}] 14 middle \
        [dict get $options xlabel]]
    lappend out {*}[text_at [expr {$width / 2.0}] 22 15 middle [dict get $options title]]
    lappend out "push graphic-context" [format "translate 18,%.1f" [expr {$top + $plot_height / 2.0}]] \
        "rotate -90" {*}[text_at 0 0 14 middle [dict get $options ylabel]] "pop graphic-context"
    return [join $out \n]
}

# drawing to a PNG file, through a scratch MVG file beside it
proc plot::png {drawing path} {
    set scratch [file rootname $path].mvg
    set channel [open $scratch w]
    puts $channel $drawing
    close $channel
    file delete $path
    exec magick mvg:$scratch -strip -colors 64 PNG8:$path
    file delete $scratch
    if {![file exists $path] || [file size $path] == 0} {
        error "plot: no image written to $path"
    }
}
