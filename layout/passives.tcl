# DEVICE SIZES

namespace eval passives {
    # C, 10 pF from 81.6 x 81.6 um of MIM. The kit allows at most 5625 um2 per
    # MIM device (MIM.g), so the plate is split into identical pieces that are
    # stacked and wired in parallel.
    variable cmain_w 81.6
    variable cmain_l 40.8
    variable cmain_count 2

    variable cz_size 30.0        ;# z pole near 1.1 MHz at tt
    variable cvc_size 25.0       ;# about 1 pF on vc, many times the finger gate
    variable cf_size 30.0        ;# servo pre-filter Cf, about 1.9 pF
    variable cs_size 55.0        ;# servo integrator Cs, 4.5 pF

    # R1, 20 kOhm as straight segments in series (77.5 um in all)
    variable r1_w 1.0
    variable r1_l 19.375         ;# drawn as 19.38, the body is centred on the 5 nm grid
    variable r1_segments 4       ;# even, so both ends of the chain are on the top row

    # Rule values used for the wiring
    variable steps 200           ;# grid points per um (5 nm grid)
    variable rppd_space 0.48     ;# segment spacing drawn by the rppd generator
    variable rppd_contact 0.28   ;# body end to contact centre in the generator
    variable plate_space 1.0     ;# M5 landing to a MIM bottom plate
    variable plate_gap 0.6       ;# between MIM devices, keeps top plates 2.2 apart (TM1.b)
}

# HELPERS

proc passives::snap {value} {
    variable steps
    return [expr {round($value * $steps) / double($steps)}]
}

proc passives::rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Via stack over the area (x0 y0 x1 y1), from metal `bottom` to metal `top`
# (1 to 6, where 6 is TopMetal1). Every metal overlaps the via area by 0.05 um,
# and TopMetal1 by 0.32 um, which leaves TopVia1 its 0.42 um enclosure.
proc passives::via_stack {x0 y0 x1 y1 bottom top} {
    for {set m $bottom} {$m <= $top} {incr m} {
        set grow [expr {$m == 6 ? 0.32 : 0.05}]
        rect m$m [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
            [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    for {set m $bottom} {$m < $top} {incr m} {
        rect via$m $x0 $y0 $x1 $y1
    }
}

# Metal2 pin stub centred on x, from ybottom up to ytop, labelled with the net
proc passives::pin {name x width ybottom ytop} {
    set half [expr {$width / 2.0}]
    rect m2 [expr {$x - $half}] $ybottom [expr {$x + $half}] $ytop
    label $name c m2
}

# Starts the cell empty. A .mag left from an earlier run would be read back by
# load, and so would a copy already in memory.
proc passives::open_cell {cell} {
    file delete -force $cell.mag
    if {[cellname list exists $cell] ne "0"} {
        load passives_scratch
        cellname delete $cell
        load $cell
        cellname delete passives_scratch
    } else {
        load $cell
    }
}

# Generated devices with the same parameters share one cell, and Magic refuses
# a second use of a cell on top of the first, so every device gets its own
# place (x y) when it is generated.
proc passives::device {name x y generator args} {
    select clear
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    return [box values]
}

proc passives::place {name x y} {
    select cell $name
    move to [snap $x]um [snap $y]um
    select cell $name
    return [box values]
}

# Saves the block and its generated devices, checks that the lower-left corner
# is at the origin and returns the size and the pin centres.
proc passives::finish {cell pins} {
    select top cell
    lassign [box values] llx lly urx ury
    if {abs($llx) > 1e-6 || abs($lly) > 1e-6} {
        error "$cell: lower-left corner at ($llx, $lly), not at the origin"
    }
    select clear
    writeall force $cell {*}[cellname list children $cell]
    return [dict create width $urx height $ury pins $pins]
}

# C

proc thicap_cmain {} {
    set cell thicap_cmain
    set w $passives::cmain_w
    set l $passives::cmain_l
    set count $passives::cmain_count
    passives::open_cell $cell

    # PLATES
    # Metal5 fills the gaps, so the bottom plates form one piece.
    lassign [passives::device C0 0 0 cap_cmim w $w l $l wmax $w lmax $l] x0 y0 x1 y1
    set height [expr {$y1 - $y0}]
    set width [expr {$x1 - $x0}]
    set pitch [expr {$height + $passives::plate_gap}]
    for {set i 1} {$i < $count} {incr i} {
        set y [expr {$i * $pitch}]
        passives::device C$i 0 $y cap_cmim w $w l $l wmax $w lmax $l
        passives::rect m5 0 [expr {$y - $passives::plate_gap}] $width $y
    }
    set plate_top [expr {($count - 1) * $pitch + $height}]

    # PIN POSITIONS
    set x_w [passives::snap [expr {0.25 * $width}]]
    set x_out [passives::snap [expr {0.75 * $width}]]
    set via_bottom [expr {$plate_top + $passives::plate_space + 0.05}]
    set via_top [expr {$via_bottom + 2.0}]
    set top [expr {$via_top + 2.5}]

    # TOP PLATE
    # One TopMetal1 spine ties every top plate and climbs past the bottom
    # plate to its own Metal5 landing.
    passives::rect m6 [expr {$x_out - 1.32}] [expr {$pitch / 2.0}] \
        [expr {$x_out + 1.32}] [expr {$via_top + 0.32}]
    passives::via_stack [expr {$x_out - 1.0}] $via_bottom [expr {$x_out + 1.0}] $via_top 2 6

    # BOTTOM PLATE
    passives::rect m5 [expr {$x_w - 1.05}] [expr {$plate_top - 1.0}] \
        [expr {$x_w + 1.05}] [expr {$via_top + 0.05}]
    passives::via_stack [expr {$x_w - 1.0}] $via_bottom [expr {$x_w + 1.0}] $via_top 2 5

    # PINS
    passives::pin out $x_out 1.0 $via_bottom $top
    passives::pin w $x_w 1.0 $via_bottom $top

    return [passives::finish $cell [list out $x_out w $x_w]]
}

# CZ, CVC, CF AND CS

proc thicap_csmall {} {
    set cell thicap_csmall
    passives::open_cell $cell

    # PLATES
    # One row with the top edges aligned. Metal5 fills the gaps, so the four
    # bottom plates form the shared ref plate.
    set plates {}
    set x 0.0
    set height 0.0
    foreach {name size} [list Cvc $passives::cvc_size Cz $passives::cz_size \
                             Cf $passives::cf_size Cs $passives::cs_size] {
        lassign [passives::device $name $x 0 cap_cmim w $size l $size \
                     wmax $size lmax $size] x0 y0 x1 y1
        lappend plates $name $x [expr {$x1 - $x0}] [expr {$y1 - $y0}]
        set x [expr {$x + $x1 - $x0 + $passives::plate_gap}]
        set height [expr {max($height, $y1 - $y0)}]
    }
    set previous {}
    foreach {name left plate_width plate_height} $plates {
        passives::place $name $left [expr {$height - $plate_height}]
        if {$previous ne {}} {
            set shorter [expr {min($plate_height, $previous)}]
            passives::rect m5 [expr {$left - $passives::plate_gap}] \
                [expr {$height - $shorter}] $left $height
        }
        set previous $plate_height
    }

    set via_bottom [expr {$height + $passives::plate_space + 0.05}]
    set via_top [expr {$via_bottom + 2.0}]
    set top [expr {$via_top + 2.5}]

    # TOP PLATES
    set pins {}
    foreach {name left plate_width plate_height} $plates net {vc z zf s} {
        set x_pin [passives::snap [expr {$left + $plate_width / 2.0}]]
        passives::rect m6 [expr {$x_pin - 1.32}] [expr {$height - $plate_height / 2.0}] \
            [expr {$x_pin + 1.32}] [expr {$via_top + 0.32}]
        passives::via_stack [expr {$x_pin - 1.0}] $via_bottom [expr {$x_pin + 1.0}] $via_top 2 6
        passives::pin $net $x_pin 1.0 $via_bottom $top
        lappend pins $net $x_pin
    }

    # REF
    set x_ref 2.5
    passives::rect m5 [expr {$x_ref - 1.05}] [expr {$height - 1.0}] \
        [expr {$x_ref + 1.05}] [expr {$via_top + 0.05}]
    passives::via_stack [expr {$x_ref - 1.0}] $via_bottom [expr {$x_ref + 1.0}] $via_top 2 5
    passives::pin ref $x_ref 1.0 $via_bottom $top
    lappend pins ref $x_ref

    return [passives::finish $cell $pins]
}

# R1

proc thicap_r1 {} {
    set cell thicap_r1
    set w $passives::r1_w
    set l $passives::r1_l
    set count $passives::r1_segments
    if {$count % 2 != 0} {
        error "thicap_r1: r1_segments must be even"
    }
    passives::open_cell $cell

    # SEGMENTS
    # One generator call draws the row with its p+ guard ring. The first and
    # last segments are dummies. The bounding box it reports runs along the
    # centre lines of the ring contacts.
    set columns [expr {$count + 2}]
    lassign [passives::device R1 0 0 rppd w $w l $l nx $columns bar 0 vias 1 guard 1] \
        ring_left ring_bottom ring_right ring_top
    set pitch [expr {$w + $passives::rppd_space}]
    set x_first [expr {($ring_left + $ring_right) / 2.0 - ($columns - 1) * $pitch / 2.0}]
    set x_vss [expr {$x_first + $pitch - 2.6}]   ;# pin centres 2.5 um apart at least

    # Shift the row so that the block starts at the origin.
    set dx [expr {-($x_vss - 1.0)}]
    set dy [expr {-($ring_bottom - 0.18)}]
    lassign [passives::place R1 [expr {$ring_left + $dx}] [expr {$ring_bottom + $dy}]] \
        ring_left ring_bottom ring_right ring_top
    set x_first [expr {$x_first + $dx}]
    set x_vss [expr {$x_vss + $dx}]
    set y_mid [expr {($ring_bottom + $ring_top) / 2.0}]
    set contact_offset [expr {$l / 2.0 + $passives::rppd_contact}]
    set y_high [expr {$y_mid + $contact_offset}]
    set y_low [expr {$y_mid - $contact_offset}]
    set top [expr {$ring_top + 2.4}]   ;# vss stub 2 um long at least

    # JUMPERS
    # The chain starts on the top contact of the first active segment and
    # turns at alternate ends.
    for {set k 1} {$k < $count} {incr k} {
        set y [expr {$k % 2 ? $y_low : $y_high}]
        set xa [expr {$x_first + $k * $pitch}]
        passives::rect m1 [expr {$xa - 0.4}] [expr {$y - 0.2}] \
            [expr {$xa + $pitch + 0.4}] [expr {$y + 0.2}]
    }

    # DUMMIES
    # Both ends of each dummy go to the guard ring, on Metal1.
    set x_last [expr {$x_first + ($columns - 1) * $pitch}]
    foreach y [list $y_high $y_low] ring_y [list $ring_top $ring_bottom] {
        set y_inner [expr {$y > $y_mid ? $y - 0.2 : $y + 0.2}]
        set y_outer [expr {$y > $y_mid ? $ring_y + 0.08 : $ring_y - 0.08}]
        passives::rect m1 [expr {$ring_left - 0.08}] $y_inner [expr {$x_first + 0.4}] $y_outer
        passives::rect m1 [expr {$x_last - 0.4}] $y_inner [expr {$ring_right + 0.08}] $y_outer
    }

    # Metal1 over the whole ring, reaching 0.03 um past the diffusion so that
    # the cell outline also covers the p+ implant. It reaches inwards over the
    # generator's own 0.16 um ring metal, 0.36 um inside the reported ring
    # line, because a 0.2 um slot between the two breaks M1.e.
    set inner 0.54
    passives::rect m1 [expr {$ring_left - 0.18}] [expr {$ring_bottom - 0.18}] \
        [expr {$ring_right + 0.18}] [expr {$ring_bottom + $inner}]
    passives::rect m1 [expr {$ring_left - 0.18}] [expr {$ring_top - $inner}] \
        [expr {$ring_right + 0.18}] [expr {$ring_top + 0.18}]
    passives::rect m1 [expr {$ring_left - 0.18}] [expr {$ring_bottom - 0.18}] \
        [expr {$ring_left + $inner}] [expr {$ring_top + 0.18}]
    passives::rect m1 [expr {$ring_right - $inner}] [expr {$ring_bottom - 0.18}] \
        [expr {$ring_right + 0.18}] [expr {$ring_top + 0.18}]

    # VSS
    set tap_bottom [expr {$ring_top - 0.08}]
    passives::rect m1 [expr {$x_vss - 0.9}] $tap_bottom [expr {$x_vss + 0.9}] [expr {$ring_top + 0.62}]
    passives::via_stack [expr {$x_vss - 0.8}] [expr {$ring_top + 0.02}] \
        [expr {$x_vss + 0.8}] [expr {$ring_top + 0.52}] 1 2
    passives::pin vss $x_vss 2.0 [expr {$tap_bottom - 0.05}] $top

    # PINS
    set x_in [expr {$x_first + $pitch}]
    set x_out [expr {$x_first + $count * $pitch}]
    passives::pin in $x_in 1.0 [expr {$y_high - 0.3}] $top
    passives::pin out $x_out 1.0 [expr {$y_high - 0.3}] $top

    return [passives::finish $cell [list in [passives::snap $x_in] \
        out [passives::snap $x_out] vss [passives::snap $x_vss]]]
}
