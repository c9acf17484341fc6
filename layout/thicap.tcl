# Run from an empty work folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/thicap.tcl
# It writes thicap.gds there. EXTBlock goes onto R1 afterwards (layout/extblock.py).

set here [file dirname [file normalize [info script]]]
foreach part {passives devices gm servo} {
    source [file join $here $part.tcl]
}

namespace eval top {
    variable steps 200           ;# grid points per um
    variable gap 6.0             ;# between blocks, clears every well spacing
    variable margin 4.0          ;# block edge to the first and last track
    variable space 1.0           ;# between tracks
    variable signal_width 1.0
    variable supply_width 2.0
    variable via_half 0.25       ;# Via2 cut area, inside 1 um of Metal2 and Metal3

    # Nets by track, from the bottom row up. Ports first, so they sit at the
    # channel's lower edge next to the passives.
    variable nets {in out w vss zf z s vc ref hi hi_b bp vdd ibias range}
    variable ports {in out ref ibias range vdd vss}

    # Blocks by row, left to right. The capacitors lie over the lower row,
    # because their plates use only Metal5 and TopMetal1 and the blocks under
    # them only Metal1 to Metal4. The small capacitors cover the upper half of
    # the servo, and every device on its picoamp node s lies under the ref
    # plate of Cf and Cs, which shields it. The upper row is turned upside
    # down so that its pins face the channel too.
    variable lower {thicap_gmlay thicap_servo_lay thicap_r1}
    variable plates {thicap_cmain thicap_csmall}
    variable upper {thicap_tri thicap_buffer thicap_biasgen}
    variable plate_clear 2.0     ;# riser to a capacitor's via stack, which is wider than its pin
    variable plate_rise 1.0      ;# block top to the via stacks of a capacitor over it
}

proc top::snap {value} {
    variable steps
    return [expr {round($value * $steps) / double($steps)}]
}

proc top::rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Size and Metal2 pin labels of a saved block, read from its .mag, whose
# units are 10 nm unless a magscale line scales them
proc top::block_info {cell} {
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    if {abs($llx) > 1e-6 || abs($lly) > 1e-6} {
        error "$cell: lower-left corner at ($llx, $lly)"
    }
    set pins {}
    set pin_bottom $ury
    set unit 0.01
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        }
        if {[lindex $line 0] in {rlabel flabel} && [lindex $line 1] eq "metal2"} {
            lassign [lrange $line 2 5] x0 y0 x1 y1
            lappend pins [lindex $line end] [expr {$unit * ($x0 + $x1) / 2.0}]
            set pin_bottom [expr {min($pin_bottom, $unit * $y0)}]
        }
    }
    close $file
    if {[llength $pins] == 0} {
        error "$cell: no Metal2 pin labels"
    }
    return [dict create width $urx height $ury pins $pins pin_bottom $pin_bottom]
}

proc top::width_of {net} {
    variable signal_width
    variable supply_width
    return [expr {$net in {vdd vss} ? $supply_width : $signal_width}]
}

# First x from start, in 0.5 um steps, at which no pin {net px} of a block
# meets the test, a command that is given the net and the pin's x.
proc top::slide {cell start pins test} {
    set x $start
    for {set tries 0} {$tries < 400} {incr tries} {
        set clear 1
        foreach {net px} $pins {
            if {[{*}$test $net [expr {$x + $px}]]} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
        set x [expr {$x + 0.5}]
    }
    error "$cell: no place clear of the pins already placed"
}

# True when a capacitor pin of net at x comes closer than room, beyond both
# half widths, to a riser of the row below
proc top::near {stubs room net x} {
    foreach stub $stubs {
        lassign $stub other ox
        if {abs($x - $ox) < ([width_of $net] + [width_of $other]) / 2.0 + $room} {
            return 1
        }
    }
    return 0
}

# True when an upper-row pin of net at x, running down to its track, would
# come closer than the Metal2 spacing to a lower-row pin on its way up to its
# own track. Pins of one net count too, since a near miss is a notch.
proc top::crosses {lower_stubs track net x} {
    set half [expr {[width_of $net] / 2.0}]
    set down [dict get $track $net]
    foreach stub $lower_stubs {
        lassign $stub other ox
        set ohalf [expr {[width_of $other] / 2.0}]
        if {abs($x - $ox) < $half + $ohalf + 1.0 && $down - $half < [dict get $track $other] + $ohalf + 1.0} {
            return 1
        }
    }
    return 0
}

proc top::draw {} {
    variable gap
    variable margin
    variable space
    variable nets
    variable ports
    variable lower
    variable plates
    variable upper
    variable plate_clear
    variable plate_rise
    variable via_half

    # BLOCKS
    thicap_cmain
    thicap_csmall
    thicap_r1
    thicap_tri
    thicap_biasgen
    thicap_buffer
    gm::draw
    thicap_servo_lay
    set info {}
    foreach cell [concat $lower $plates $upper] {
        dict set info $cell [block_info $cell]
    }

    file delete -force thicap.mag
    load thicap

    # PLACEMENT
    # Each pin is kept as {net x y_end cell}, where y_end is the block edge
    # that it leaves from. The lower row is packed from the left.
    set stubs {}
    set x 0.0
    set lower_height 0
    foreach cell $lower {
        box values [snap $x]um 0um [snap $x]um 0um
        getcell $cell
        set height [dict get $info $cell height]
        set lower_height [expr {max($lower_height, $height)}]
        foreach {net px} [dict get $info $cell pins] {
            lappend stubs [list $net [expr {$x + $px}] $height $cell]
        }
        dict set spans $cell [list $x [expr {$x + [dict get $info $cell width]}] $height]
        set x [expr {$x + [dict get $info $cell width] + $gap}]
    }

    # The capacitors go over the lower row from the left, each moved right in
    # steps until its risers keep clear of every riser below it. A capacitor
    # is raised where a block under it reaches its via stacks.
    set x 0.0
    foreach cell $plates {
        set width [dict get $info $cell width]
        set x [slide $cell $x [dict get $info $cell pins] [list near $stubs $plate_clear]]
        set y 0.0
        dict for {under span} $spans {
            lassign $span left right height
            if {$left < $x + $width && $x < $right} {
                set y [expr {max($y, $height + $plate_rise - [dict get $info $cell pin_bottom])}]
            }
        }
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell $cell
        set top [expr {[snap $y] + [dict get $info $cell height]}]
        set lower_height [expr {max($lower_height, $top)}]
        foreach {net px} [dict get $info $cell pins] {
            lappend stubs [list $net [expr {$x + $px}] $top $cell]
        }
        set x [expr {$x + $width + $gap}]
    }

    # CHANNEL
    set y $lower_height
    set track {}
    foreach net $nets {
        set width [width_of $net]
        if {[dict size $track] == 0} {
            set y [expr {$y + $margin}]
        } else {
            set y [expr {$y + $space}]
        }
        dict set track $net [expr {$y + $width / 2.0}]
        set y [expr {$y + $width}]
    }
    set upper_edge [expr {$y + $margin}]

    # The upper row is turned upside down, so that its top edge lies on the
    # channel. Each of its blocks moves right, in steps, until none of its
    # pins runs on Metal2 across the span of a lower pin of another net.
    set lower_stubs $stubs
    set x 0.0
    foreach cell $upper {
        set x [slide $cell $x [dict get $info $cell pins] [list crosses $lower_stubs $track]]
        box values [snap $x]um [snap $upper_edge]um [snap $x]um [snap $upper_edge]um
        getcell $cell v
        foreach {net px} [dict get $info $cell pins] {
            lappend stubs [list $net [expr {$x + $px}] $upper_edge $cell]
        }
        set x [expr {$x + [dict get $info $cell width] + $gap}]
    }

    # PIN EXTENSIONS
    foreach stub $stubs {
        lassign $stub net px edge cell
        if {![dict exists $track $net]} {
            error "$cell: pin $net has no track"
        }
        set half [expr {[width_of $net] / 2.0}]
        set ty [dict get $track $net]
        rect m2 [expr {$px - $half}] [expr {min($edge, $ty - $half)}] \
            [expr {$px + $half}] [expr {max($edge, $ty + $half)}]
        rect via2 [expr {$px - $via_half}] [expr {$ty - $via_half}] \
            [expr {$px + $via_half}] [expr {$ty + $via_half}]
    }

    # TRACKS
    # Each runs from its net's first pin to its last, and a port's track on to
    # the left edge, where it is labelled.
    foreach net $nets {
        set xs {}
        foreach stub $stubs {
            if {[lindex $stub 0] eq $net} {
                lappend xs [lindex $stub 1]
            }
        }
        if {[llength $xs] == 0} {
            error "net $net has no pin"
        }
        set half [expr {[width_of $net] / 2.0}]
        set ty [dict get $track $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - max($half, 0.5)}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + max($half, 0.5)}]
        if {$net in $ports} {
            set x0 [expr {-$gap}]
        }
        rect m3 $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
    }

    # PORTS
    set index 0
    foreach net $ports {
        set ty [dict get $track $net]
        set half [expr {[width_of $net] / 2.0}]
        box values [snap [expr {-$gap}]]um [snap [expr {$ty - $half}]]um \
            [snap [expr {-$gap + 2.0}]]um [snap [expr {$ty + $half}]]um
        label $net c m3
        port make [incr index]
    }

    select top cell
    writeall force thicap
    gds write thicap.gds
}

top::draw
quit -noprompt
