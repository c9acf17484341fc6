namespace eval thicap_devices {

    # DEVICE SIZES
    # Total width w and length l in um, nf fingers as in the schematics.
    variable mr1  {w 1.0  l 2.7 nf 1}   ;# triode finger 1, sets b near 6.2 in the low range
    variable mr2  {w 2.7  l 1.6 nf 1}   ;# short finger 2 for the high range, little gate charge
    variable mon  {w 1.0  l 0.5 nf 1}   ;# passes vc to g2 when hi, NMOS for vc at 0.2 to 0.45 V
    variable moff {w 1.0  l 0.5 nf 1}   ;# holds g2 at ref when hi_b
    variable mrep {w 1.0  l 2.6 nf 1}   ;# replica diode, 0.5 V triode overdrive at ss_cold
    variable md   {w 50.0 l 2.0 nf 5}   ;# ibias diode, five 2 uA units
    variable mm   {w 40.0 l 2.0 nf 4}   ;# four units, 8 uA into the bp diode
    variable ms   {w 10.0 l 2.0 nf 1}   ;# one-unit replica sink, wide to stay saturated near 0.2 V
    variable mpd  {w 8.0  l 4.0 nf 4}   ;# bp diode for the tail sources
    variable ip1  {w 0.6  l 2.0 nf 1}   ;# weak pull-up, slow hi_b rise for break-before-make
    variable in1  {w 2.0  l 0.5 nf 1}   ;# first inverter, range to hi_b
    variable ip2  {w 2.0  l 0.5 nf 1}   ;# second inverter, hi_b to hi
    variable in2  {w 1.0  l 0.5 nf 1}   ;# second inverter, hi_b to hi
    variable mn   {w 6.8  l 2.0 nf 2}   ;# buffer, about 220 uA at tt with the gate at ref
    variable mp   {w 28.0 l 2.0 nf 4}   ;# diode load, gain near -1

    # GENERATOR GEOMETRY
    # Measured on the sg13_hv generators with guard 0 and viagate 0.
    variable column 0.38       ;# source/drain contact column between two gates
    variable pad_low 0.14      ;# poly contact above the diffusion edge
    variable strap_high 0.44   ;# top of the gate strap above the diffusion edge
    variable strip_end 0.03    ;# Metal2 strip inset from the diffusion edge
    variable bar_rise 0.9      ;# drain bar centre above the diffusion edge

    # RINGS AND WELLS
    variable band 0.4          ;# tie ring diffusion width
    variable ring_metal 0.3
    variable contact 0.16
    variable well_margin 0.7   ;# n-well beyond a tie ring, over the 0.62 um thick-oxide rule
    variable well_gap 2.0      ;# between n-wells on different nets (NW.b1 is 1.8 um)
    variable tie_gap 1.0       ;# p+ ring to an n-well (NW.f1 is 0.62 um)
}

# HELPERS

proc thicap_devices::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc thicap_devices::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# One Via1 cut with Metal1 and Metal2 pads
proc thicap_devices::via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc thicap_devices::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc thicap_devices::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Place a generator MOSFET centred on (cx, cy) and return its geometry.
# The generator takes the finger width, so the total width is divided by nf.
proc thicap_devices::mos {kind name size cx cy} {
    variable column
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set finger [snap [expr {double($w) / $nf}]]

    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_hv_$kind $name w $finger l $l nf $nf \
        guard 0 viagate 0 topc 1 botc 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set left [snap [expr {$cx - ($x2 - $x1) / 2.0}]]
    set bottom [snap [expr {$cy - ($y2 - $y1) / 2.0}]]
    move to ${left}um ${bottom}um
    select clear
    variable placed
    lappend placed $name

    set pitch [expr {$l + $column}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [snap [expr {$cx + ($i - $nf / 2.0) * $pitch}]]
    }
    return [dict create cx $cx cy $cy nf $nf columns $columns \
                top [snap [expr {$cy + $finger / 2.0}]] \
                bottom [snap [expr {$cy - $finger / 2.0}]]]
}

# Centre that puts the first contact column of a device at x, or its
# diffusion bottom at y
proc thicap_devices::centre {size x} {
    variable column
    set pitch [expr {[dict get $size l] + $column}]
    return [snap [expr {$x + [dict get $size nf] * $pitch / 2.0}]]
}

proc thicap_devices::centre_y {size y} {
    return [snap [expr {$y + double([dict get $size w]) / [dict get $size nf] / 2.0}]]
}

proc thicap_devices::place {kind name size x y} {
    return [mos $kind $name $size [centre $size $x] [centre_y $size $y]]
}

proc thicap_devices::column {device index} {
    return [lindex [dict get $device columns] $index]
}

proc thicap_devices::first {device} {
    return [lindex [dict get $device columns] 0]
}

proc thicap_devices::last {device} {
    return [lindex [dict get $device columns] end]
}

# Centre line of the Metal1 gate strap over the top poly contacts
proc thicap_devices::strap_y {device} {
    variable pad_low
    variable strap_high
    return [snap [expr {[dict get $device top] + ($pad_low + $strap_high) / 2.0}]]
}

proc thicap_devices::strap {device x1 x2} {
    variable pad_low
    variable strap_high
    set top [dict get $device top]
    rect metal1 $x1 [expr {$top + $pad_low}] $x2 [expr {$top + $strap_high}]
}

# The bottom poly contact of a short gate is under the Metal1 minimum area
proc thicap_devices::bottom_pads {device} {
    variable pad_low
    variable strap_high
    set bottom [dict get $device bottom]
    set xs [dict get $device columns]
    for {set i 0} {$i < [dict get $device nf]} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        rect metal1 [expr {$x - 0.25}] [expr {$bottom - $strap_high}] \
            [expr {$x + 0.25}] [expr {$bottom - $pad_low}]
    }
}

# Drains (even columns) run up in Metal2, sources (odd columns) down
proc thicap_devices::drains {device y} {
    variable strip_end
    set top [dict get $device top]
    set i 0
    foreach x [dict get $device columns] {
        if {$i % 2 == 0} {
            rect metal2 [expr {$x - 0.1}] [expr {$top - $strip_end}] [expr {$x + 0.1}] $y
        }
        incr i
    }
}

proc thicap_devices::sources {device y} {
    variable strip_end
    set bottom [dict get $device bottom]
    set i 0
    foreach x [dict get $device columns] {
        if {$i % 2 == 1} {
            rect metal2 [expr {$x - 0.1}] [expr {$bottom + $strip_end}] [expr {$x + 0.1}] $y
        }
        incr i
    }
}

proc thicap_devices::drain_columns {device} {
    set result {}
    set i 0
    foreach x [dict get $device columns] {
        if {$i % 2 == 0} {lappend result $x}
        incr i
    }
    return $result
}

proc thicap_devices::source_columns {device} {
    set result {}
    set i 0
    foreach x [dict get $device columns] {
        if {$i % 2 == 1} {lappend result $x}
        incr i
    }
    return $result
}

# Tie ring on the centre lines x1, y1, x2, y2: p for the substrate, n for a well.
# Contacts stop short of the corners so that no contact array turns a corner.
proc thicap_devices::ring {kind x1 y1 x2 y2} {
    variable band
    variable ring_metal
    variable contact
    set diff [expr {$kind eq "p" ? "hvpsubdiff" : "hvnsubdiff"}]
    set cut [expr {$kind eq "p" ? "hvpsubdiffcont" : "hvnsubdiffcont"}]

    foreach {layer width} [list $diff $band metal1 $ring_metal] {
        set h [expr {$width / 2.0}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }

    set h [expr {$contact / 2.0}]
    rect $cut [expr {$x1 + 0.5}] [expr {$y1 - $h}] [expr {$x2 - 0.5}] [expr {$y1 + $h}]
    rect $cut [expr {$x1 + 0.5}] [expr {$y2 - $h}] [expr {$x2 - 0.5}] [expr {$y2 + $h}]
    rect $cut [expr {$x1 - $h}] [expr {$y1 + 0.5}] [expr {$x1 + $h}] [expr {$y2 - 0.5}]
    rect $cut [expr {$x2 - $h}] [expr {$y1 + 0.5}] [expr {$x2 + $h}] [expr {$y2 - 0.5}]
}

# Via from a horizontal ring side to Metal2, beside the band (offset +/-0.35)
# so that no via lands on a diffusion contact.
proc thicap_devices::ring_via {x band_y offset} {
    set y [expr {$band_y + $offset}]
    rect metal1 [expr {$x - 0.15}] $band_y [expr {$x + 0.15}] $y
    via $x $y
}

proc thicap_devices::well {x1 y1 x2 y2} {
    variable band
    variable well_margin
    set m [expr {$band / 2.0 + $well_margin}]
    rect nwell [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
}

# Pin stub from the top edge down to y_end, with the net label on Metal2
proc thicap_devices::pin {net x width y_top y_end} {
    vwire metal2 $x $y_end $y_top $width
    set y [snap [expr {$y_top - 1.0}]]
    set x [snap $x]
    box ${x}um ${y}um ${x}um ${y}um
    label $net c metal2
}

# Fresh empty cell as the edit cell
proc thicap_devices::start {name} {
    variable placed {}
    file delete -force $name.mag
    load $name
    box -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

# Move the cell to (0, 0), then save it with its generated devices
proc thicap_devices::finish {name} {
    variable placed
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    box ${x1}um ${y1}um ${x2}um ${y2}um
    select area
    foreach instance $placed {select more cell $instance}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    move to 0um 0um
    select clear
    set cells [list $name]
    foreach child [cellname list children $name] {
        if {![file exists $child.mag]} {lappend cells $child}
    }
    writeall force {*}$cells
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list $x1 $y1 $x2 $y2]
}

# TRIODE GROUP
proc thicap_devices::triode {} {
    variable mr1
    variable mr2
    variable mrep
    variable mon
    variable moff
    variable band
    variable well_margin
    variable well_gap
    variable tie_gap
    variable strip_end
    set cell thicap_tri
    start $cell

    # Three wells in a row, one finger each, all with the drain on the left
    set well_edge [expr {$band / 2.0 + $well_margin}]
    set r1 [place pmos mr1 $mr1 0 0]
    set r1_gate [expr {[first $r1] - 0.9}]
    set r1_left [expr {$r1_gate - 0.9}]
    set r1_right [expr {[last $r1] + 1.2}]

    set r2_left [expr {$r1_right + 2 * $well_edge + $well_gap}]
    set r2 [place pmos mr2 $mr2 [expr {$r2_left + 1.8}] 0]
    set r2_gate [expr {[first $r2] - 0.9}]
    set r2_right [expr {[last $r2] + 1.2}]

    set rep_left [expr {$r2_right + 2 * $well_edge + $well_gap}]
    set rep [place pmos mrep $mrep [expr {$rep_left + 1.2}] 0]
    set rep_right [expr {[last $rep] + 1.2}]

    set ring_bottom -1.2
    set ring_top [expr {max([dict get $r1 top], [dict get $r2 top], [dict get $rep top]) + 1.4}]
    foreach {left right} [list $r1_left $r1_right $r2_left $r2_right $rep_left $rep_right] {
        ring n $left $ring_bottom $right $ring_top
        well $left $ring_bottom $right $ring_top
    }

    # Gate switches beside the wells
    set on_gate [expr {$rep_right + $well_edge + 0.6}]
    set on [place nmos mon $mon [expr {$on_gate + 0.9}] 0]
    set off_gate [expr {[last $on] + 0.9}]
    set off [place nmos moff $moff [expr {$off_gate + 0.9}] 0]

    # Substrate ring around the group
    set p_margin [expr {$well_edge + $tie_gap + $band / 2.0}]
    set p_left [expr {$r1_left - $p_margin}]
    set p_right [expr {[last $off] + 1.2}]
    set p_bottom [expr {$ring_bottom - $p_margin}]
    set p_top [expr {$ring_top + $p_margin}]
    ring p $p_left $p_bottom $p_right $p_top

    # Gate straps
    foreach {device gate_x} [list $r1 $r1_gate $r2 $r2_gate $on $on_gate $off $off_gate] {
        strap $device $gate_x [dict get $device cx]
        via $gate_x [strap_y $device]
    }
    bottom_pads $on
    bottom_pads $off
    strap $rep [expr {[first $rep] - 0.15}] [dict get $rep cx]
    via [first $rep] [strap_y $rep]

    # Wells tied through the riser that crosses the ring
    ring_via [first $r1] $ring_top 0.35
    ring_via [last $r2] $ring_top 0.35
    ring_via [last $rep] $ring_top 0.35

    # Channel
    set track(g2) [expr {$p_top + 1.0}]
    set track(z) [expr {$p_top + 2.0}]
    set track(vc) [expr {$p_top + 3.0}]
    set track(ref) [expr {$p_top + 4.0}]
    set y_top [expr {$track(ref) + 2.2}]

    set risers [list \
        vc [list $r1_gate [strap_y $r1]] z [list [first $r1] [dict get $r1 top]] \
        ref [list [last $r1] [dict get $r1 top]] \
        g2 [list $r2_gate [strap_y $r2]] z [list [first $r2] [dict get $r2 top]] \
        ref [list [last $r2] [dict get $r2 top]] \
        vc [list [first $rep] [dict get $rep top]] ref [list [last $rep] [dict get $rep top]] \
        g2 [list [first $on] [dict get $on top]] vc [list [last $on] [dict get $on top]] \
        g2 [list [first $off] [dict get $off top]] ref [list [last $off] [dict get $off top]]]
    foreach {net riser} $risers {
        lassign $riser x y
        set y [expr {$y - $strip_end}]
        vwire metal2 $x $y $track($net) 0.3
        via $x $track($net)
        lappend span($net) $x
    }
    foreach net {g2 z vc ref} {
        set xs [lsort -real $span($net)]
        hwire metal1 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $track($net) 0.4
    }

    # Pins
    set vss_x [expr {([last $r1] + $r2_gate) / 2.0}]
    foreach dx {-0.6 0 0.6} {ring_via [expr {$vss_x + $dx}] $p_top 0.35}
    pin vss $vss_x 2.0 $y_top [expr {$p_top + 0.2}]
    pin z [first $r2] 1.0 $y_top $track(z)
    pin vc [first $rep] 1.0 $y_top $track(vc)
    pin ref [last $rep] 1.0 $y_top $track(ref)
    vwire metal2 $on_gate [strap_y $on] $y_top 0.3
    pin hi $on_gate 1.0 $y_top [expr {$y_top - 2.5}]
    vwire metal2 $off_gate [strap_y $off] $y_top 0.3
    pin hi_b $off_gate 1.0 $y_top [expr {$y_top - 2.5}]

    return [finish $cell]
}

# BIAS GENERATOR
proc thicap_devices::biasgen {} {
    variable md
    variable mm
    variable ms
    variable mpd
    variable ip1
    variable in1
    variable ip2
    variable in2
    variable band
    variable well_margin
    variable tie_gap
    variable strip_end
    variable bar_rise
    set cell thicap_biasgen
    start $cell

    # Mirror group Md, Mm, Ms on one ibias gate strap
    set d [place nmos md $md 0 0]
    set m [place nmos mm $mm [expr {[last $d] + 1.0}] 0]
    set s [place nmos ms $ms [expr {[last $m] + 1.0}] 0]
    strap $d [expr {[first $d] - 0.15}] [expr {[dict get $s cx] + 0.3}]
    foreach x [drain_columns $d] {via $x [strap_y $d]}
    set bar [expr {[dict get $d top] + $bar_rise}]
    foreach device [list $d $m] {
        drains $device $bar
        hwire metal2 [expr {[first $device] - 0.1}] [expr {[last $device] + 0.1}] $bar 0.4
    }

    # Inverter NMOS
    set n1_gate [expr {[last $s] + 0.9}]
    set n1 [place nmos in1 $in1 [expr {$n1_gate + 0.9}] 0]
    set n2_gate [expr {[last $n1] + 0.9}]
    set n2 [place nmos in2 $in2 [expr {$n2_gate + 0.9}] 0]
    foreach {device gate_x} [list $n1 $n1_gate $n2 $n2_gate] {
        strap $device [expr {$gate_x - 0.15}] [dict get $device cx]
        via $gate_x [strap_y $device]
        bottom_pads $device
    }

    # Substrate ring, sources to its bottom side
    set ring_bottom -1.2
    set n_left [expr {[first $d] - 1.2}]
    set n_right [expr {[last $n2] + 1.2}]
    set n_top [expr {[dict get $d top] + 1.4}]
    ring p $n_left $ring_bottom $n_right $n_top
    foreach device [list $d $m $s $n1 $n2] {
        sources $device [expr {$ring_bottom + 0.35}]
        foreach x [source_columns $device] {ring_via $x $ring_bottom 0.35}
    }

    # Mpd in the vdd well, inverter PMOS in a row above it
    set p_left [expr {$n_right + $band / 2.0 + $tie_gap + $well_margin + $band}]
    set pd [place pmos mpd $mpd [expr {$p_left + 1.2}] 0]
    strap $pd [first $pd] [last $pd]
    foreach x [drain_columns $pd] {via $x [strap_y $pd]}
    set bar_pd [expr {[dict get $pd top] + $bar_rise}]
    drains $pd $bar_pd
    hwire metal2 [expr {[first $pd] - 0.1}] [expr {[last $pd] + 0.1}] $bar_pd 0.4
    sources $pd [expr {$ring_bottom + 0.35}]
    foreach x [source_columns $pd] {ring_via $x $ring_bottom 0.35}

    set row [expr {$bar_pd + 0.7}]
    set p1_gate [expr {[first $pd] + 1.5}]
    set p1 [place pmos ip1 $ip1 [expr {$p1_gate + 0.9}] $row]
    set p2_gate [expr {[last $p1] + 0.9}]
    set p2 [place pmos ip2 $ip2 [expr {$p2_gate + 0.9}] $row]
    foreach {device gate_x} [list $p1 $p1_gate $p2 $p2_gate] {
        strap $device [expr {$gate_x - 0.15}] [dict get $device cx]
        via $gate_x [strap_y $device]
        bottom_pads $device
    }

    set p_right [expr {[last $pd] + 1.2}]
    set p_top [expr {max([dict get $p1 top], [dict get $p2 top]) + 1.4}]
    ring n $p_left $ring_bottom $p_right $p_top
    well $p_left $ring_bottom $p_right $p_top

    # Inverter PMOS sources up to the top side of the well ring
    foreach device [list $p1 $p2] {
        set x [last $device]
        vwire metal2 $x [expr {[dict get $device top] - $strip_end}] [expr {$p_top - 0.35}] 0.3
        ring_via $x $p_top -0.35
    }

    # Channel
    set track(hi) [expr {$n_top + 1.0}]
    set track(hi_b) [expr {$n_top + 2.0}]
    set track(range) [expr {$n_top + 3.0}]
    set track(bp) [expr {$n_top + 4.0}]
    set y_top [expr {$track(bp) + 2.6}]

    set risers [list \
        bp [list [last $m] $bar] bp [list [first $pd] $bar_pd] \
        range [list $n1_gate [strap_y $n1]] range [list $p1_gate [strap_y $p1]] \
        hi_b [list [first $n1] [dict get $n1 top]] hi_b [list [first $p1] [dict get $p1 top]] \
        hi_b [list $n2_gate [strap_y $n2]] hi_b [list $p2_gate [strap_y $p2]] \
        hi [list [first $n2] [dict get $n2 top]] hi [list [first $p2] [dict get $p2 top]]]
    foreach {net riser} $risers {
        lassign $riser x y
        vwire metal2 $x [expr {$y - $strip_end}] $track($net) 0.3
        via $x $track($net)
        lappend span($net) $x
    }

    # Pins over Md and over the free end of the well
    set pin_x(ibias) [first $d]
    set pin_x(vss) [expr {[first $d] + 3.0}]
    set pin_x(hi) [expr {[first $d] + 5.5}]
    set pin_x(hi_b) [expr {[first $d] + 8.0}]
    set pin_x(range) [expr {[first $d] + 10.5}]
    set pin_x(vc) [first $s]
    set pin_x(bp) [expr {[first $pd] + 9.0}]
    set pin_x(vdd) [expr {[first $pd] + 13.0}]

    foreach net {hi hi_b range bp} {
        lappend span($net) $pin_x($net)
        set xs [lsort -real $span($net)]
        hwire metal1 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $track($net) 0.4
        via $pin_x($net) $track($net)
        pin $net $pin_x($net) 1.0 $y_top $track($net)
    }

    vwire metal2 $pin_x(ibias) $bar $y_top 0.3
    pin ibias $pin_x(ibias) 1.0 $y_top [expr {$y_top - 2.2}]
    vwire metal2 $pin_x(vc) [expr {[dict get $s top] - $strip_end}] $y_top 0.3
    pin vc $pin_x(vc) 1.0 $y_top [expr {$y_top - 2.2}]

    foreach dx {-0.6 0 0.6} {ring_via [expr {$pin_x(vss) + $dx}] $n_top 0.35}
    pin vss $pin_x(vss) 2.0 $y_top [expr {$n_top + 0.2}]
    foreach dx {-0.6 0 0.6} {ring_via [expr {$pin_x(vdd) + $dx}] $p_top 0.35}
    pin vdd $pin_x(vdd) 2.0 $y_top [expr {$p_top + 0.2}]

    return [finish $cell]
}

# BUFFER
proc thicap_devices::buffer {} {
    variable mn
    variable mp
    variable band
    variable tie_gap
    variable well_margin
    variable bar_rise
    set cell thicap_buffer
    start $cell

    # Mn in a p+ ring, gate column on the left
    set n [place nmos mn $mn 0 0]
    set gate_x [expr {[first $n] - 0.9}]
    set n_left [expr {$gate_x - 0.9}]
    set n_right [expr {[last $n] + 1.1}]
    set ring_bottom -1.2
    set n_top [expr {[dict get $n top] + 1.4}]

    strap $n $gate_x [last $n]
    via $gate_x [strap_y $n]
    set bar_n [expr {[dict get $n top] + $bar_rise}]
    drains $n $bar_n
    hwire metal2 [expr {[first $n] - 0.1}] [expr {[last $n] + 0.1}] $bar_n 0.4
    sources $n [expr {$ring_bottom + 0.35}]
    foreach x [source_columns $n] {ring_via $x $ring_bottom 0.35}
    ring p $n_left $ring_bottom $n_right $n_top

    # Mp in its vdd well, diode strapped over the drains
    set p_left [expr {$n_right + $band / 2.0 + $tie_gap + $well_margin + $band}]
    set p [place pmos mp $mp [expr {$p_left + 1.2}] 0]
    set p_right [expr {[last $p] + 1.2}]
    set p_top [expr {[dict get $p top] + 1.4}]

    strap $p [first $p] [last $p]
    foreach x [drain_columns $p] {via $x [strap_y $p]}
    set bar_p [expr {[dict get $p top] + $bar_rise}]
    drains $p $bar_p
    hwire metal2 [expr {[first $p] - 0.1}] [expr {[last $p] + 0.1}] $bar_p 0.4
    sources $p [expr {$ring_bottom + 0.35}]
    foreach x [source_columns $p] {ring_via $x $ring_bottom 0.35}
    ring n $p_left $ring_bottom $p_right $p_top
    well $p_left $ring_bottom $p_right $p_top

    # Channel and pins
    set track_w [expr {max($n_top, $p_top) + 1.0}]
    set y_top [expr {$track_w + 2.2}]
    set w_n [last $n]
    set w_p [first $p]
    vwire metal2 $w_n $bar_n $track_w 0.3
    vwire metal2 $w_p $bar_p $track_w 0.3
    hwire metal1 [expr {$w_n - 0.2}] [expr {$w_p + 0.2}] $track_w 0.4
    via $w_n $track_w
    via $w_p $track_w

    vwire metal2 $gate_x [strap_y $n] $y_top 0.3
    pin z $gate_x 1.0 $y_top [expr {$y_top - 2.5}]

    set vss_x [expr {$gate_x + 2.5}]
    foreach dx {-0.6 0 0.6} {ring_via [expr {$vss_x + $dx}] $n_top 0.35}
    pin vss $vss_x 2.0 $y_top [expr {$n_top + 0.2}]

    pin w $w_n 1.0 $y_top $track_w

    set vdd_x [column $p 3]
    foreach dx {-0.6 0 0.6} {ring_via [expr {$vdd_x + $dx}] $p_top 0.35}
    pin vdd $vdd_x 2.0 $y_top [expr {$p_top + 0.2}]

    return [finish $cell]
}

# BLOCKS
# Box values are read back in microns, so the caller's units are set aside.
proc thicap_devices::draw {block} {
    set saved [units]
    units microns
    set result [$block]
    units {*}$saved
    return $result
}

proc thicap_tri {} {
    return [thicap_devices::draw thicap_devices::triode]
}

proc thicap_biasgen {} {
    return [thicap_devices::draw thicap_devices::biasgen]
}

proc thicap_buffer {} {
    return [thicap_devices::draw thicap_devices::buffer]
}
