# DEVICE SIZES
# Total width w and length l in um, nf fingers, as in thicap_servo

namespace eval servo {
    variable tail        {w 1.2 l 20 nf 1}  ;# Mtu1..3, Mtd1..3, 9 to 11 nA per stack of three
    variable detector    {w 1 l 24 nf 1}    ;# Mu, Mdr, 1/120 of Mur and long for matching
    variable reference   {w 20 l 4 nf 2}    ;# Mur, Mdz, hold the tail node near ref - Vgs
    variable up_mirror   {w 1 l 8 nf 1}     ;# Mpu1/2, Mpd1/2, long for matching at 70 to 125 pA
    variable down_mirror {w 1 l 8 nf 1}     ;# Mnd1/2, second stage of the down mirror
    variable clamp       {w 0.5 l 13 nf 1}   ;# Mcu, Mcd, conduct once s is about 0.4 V off ref, little leakage at 125 C

    # GENERATOR GEOMETRY
    # Measured on the sg13_hv generators with guard 0 and no vias
    variable column_pitch 0.38   ;# contact column between two gates, added to l
    variable column_edge 0.15    ;# diffusion beyond the centre of an end column
    variable column_metal 0.26   ;# Metal1 over a contact column
    variable pad_end 0.37        ;# poly beyond the diffusion on a contacted side
    variable plain_end 0.18      ;# poly beyond the diffusion elsewhere
    variable pmos_well 0.62      ;# generator n-well around the p+ diffusion
    variable pad_inset 0.02      ;# poly contact Metal1 inside the gate ends
    variable strap_low 0.12      ;# gate strap above the diffusion edge, 0.19 clear of the columns
    variable strap_high 0.42

    # RINGS, WELLS AND WIRES
    variable band 0.4            ;# tie diffusion and its Metal1
    variable contact 0.16
    variable tie_enclosure 0.62  ;# n-well around an n+ tie (NW.e1)
    variable tie_gap 0.64        ;# p+ diffusion to an n+ tie
    variable well_gap 2.0        ;# n-wells on different nets (NW.b1 is 1.8 um)
    variable well_to_ring 0.8    ;# n-well to the p+ ring (NW.f1 is 0.62 um)
    variable well_to_nplus 0.7   ;# n-well to n+ diffusion outside it (NW.d1 is 0.62 um)
    variable wire 0.3
    variable track_pitch 0.6
    variable steps 200           ;# grid points per um
}

# HELPERS

proc servo::snap {value} {
    variable steps
    return [expr {round($value * $steps) / double($steps)}]
}

# Every shape is drawn in the floor-plan frame and shifted by origin, which
# puts the lower-left corner of the block at (0, 0).
proc servo::rect {layer x1 y1 x2 y2} {
    variable origin
    lassign $origin dx dy
    set xa [snap [expr {min($x1, $x2) + $dx}]]
    set xb [snap [expr {max($x1, $x2) + $dx}]]
    set ya [snap [expr {min($y1, $y2) + $dy}]]
    set yb [snap [expr {max($y1, $y2) + $dy}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc servo::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc servo::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via1 with Metal2 and Metal1 pads. On a contact column the Metal1 pad is no
# wider than the column (0.26), since a pad that stands out by 0.015 makes a
# notch with the diode straps. A tail column gets its pad from the caller (0).
proc servo::via {x y {m1_width 0.29}} {
    if {$m1_width > 0} {
        set h [expr {$m1_width / 2.0}]
        rect metal1 [expr {$x - $h}] [expr {$y - 0.145}] [expr {$x + $h}] [expr {$y + 0.145}]
    }
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Starts the cell empty. A .mag left from an earlier run would be read back by
# load, and so would a copy already in memory.
proc servo::open_cell {cell} {
    file delete -force $cell.mag
    if {[cellname list exists $cell] ne "0"} {
        load servo_scratch
        cellname delete $cell
        load $cell
        cellname delete servo_scratch
    } else {
        load $cell
    }
}

proc servo::half_length {size} {
    variable column_pitch
    variable column_edge
    dict with size {}
    return [expr {$nf * ($l + $column_pitch) / 2.0 + $column_edge}]
}

proc servo::column_offset {size} {
    variable column_pitch
    dict with size {}
    return [expr {$nf * ($l + $column_pitch) / 2.0}]
}

proc servo::finger {size} {
    return [expr {double([dict get $size w]) / [dict get $size nf]}]
}

# Generates a device and moves it so that the centre of its diffusion lands on
# (cx, cy). Options: top and bottom poly contacts, flip (drain on the right).
# Devices with equal parameters share one cell, and Magic will not generate a
# second one on top of the first, so each is made at its own spare spot.
proc servo::mos {kind name size cx cy args} {
    variable origin
    variable spot
    variable column_pitch
    variable pad_end
    variable plain_end
    variable pmos_well
    set options [dict merge {top 1 bottom 0 flip 0} $args]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set finger [finger $size]

    select clear
    set spot [expr {$spot + 40}]
    box values ${spot}um -200um ${spot}um -200um
    magic::gencell sg13g2::sg13_hv_$kind $name w $finger l $l nf $nf \
        topc [dict get $options top] botc [dict get $options bottom] \
        guard 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    if {[dict get $options flip]} {
        sideways
    }
    lassign [box values] x1 y1 x2 y2
    if {$kind eq "pmos"} {
        set low $pmos_well
    } else {
        set low [expr {[dict get $options bottom] ? $pad_end : $plain_end}]
    }
    set now_x [expr {($x1 + $x2) / 2.0}]
    set now_y [expr {$y1 + $low + $finger / 2.0}]
    lassign $origin dx dy
    set left [snap [expr {$x1 + $cx + $dx - $now_x}]]
    set bottom [snap [expr {$y1 + $cy + $dy - $now_y}]]
    move to ${left}um ${bottom}um
    select clear

    set pitch [expr {$l + $column_pitch}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [snap [expr {$cx + ($i - $nf / 2.0) * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [snap [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]]
    }
    return [dict create cx $cx cy $cy l $l nf $nf columns $columns gates $gates \
                flip [dict get $options flip] \
                top [snap [expr {$cy + $finger / 2.0}]] \
                bottom [snap [expr {$cy - $finger / 2.0}]]]
}

# Drain and source columns of a one-finger device
proc servo::drain {device} {
    set columns [dict get $device columns]
    return [lindex $columns [expr {[dict get $device flip] ? 1 : 0}]]
}

proc servo::source {device} {
    set columns [dict get $device columns]
    return [lindex $columns [expr {[dict get $device flip] ? 0 : 1}]]
}

# Metal1 over the poly contacts on one side, from x1 to x2
proc servo::strap {device side x1 x2} {
    variable strap_low
    variable strap_high
    if {$side eq "top"} {
        set edge [dict get $device top]
        rect metal1 $x1 [expr {$edge + $strap_low}] $x2 [expr {$edge + $strap_high}]
        return [expr {$edge + ($strap_low + $strap_high) / 2.0}]
    }
    set edge [dict get $device bottom]
    rect metal1 $x1 [expr {$edge - $strap_high}] $x2 [expr {$edge - $strap_low}]
    return [expr {$edge - ($strap_low + $strap_high) / 2.0}]
}

# Via on a one-finger gate at x, returns its y
proc servo::gate_via {device side x} {
    set y [strap $device $side [expr {$x - 0.3}] [expr {$x + 0.3}]]
    via $x $y
    return $y
}

# Metal1 that joins the gate strap to the drain column, for a diode
proc servo::diode {device side} {
    variable strap_high
    variable column_metal
    set x [drain $device]
    set half [expr {$column_metal / 2.0}]
    set inward [expr {[dict get $device flip] ? -1 : 1}]
    set xa [expr {$x - $inward * $half}]
    set xb [expr {$x + $inward * ($half + 0.2)}]
    if {$side eq "top"} {
        set edge [dict get $device top]
        rect metal1 $xa [expr {$edge - 0.2}] $xb [expr {$edge + $strap_high}]
    } else {
        set edge [dict get $device bottom]
        rect metal1 $xa [expr {$edge + 0.2}] $xb [expr {$edge - $strap_high}]
    }
}

# Contact column carried on in Metal1 from the device centre to y
proc servo::column_wire {device x y} {
    variable column_metal
    vwire metal1 $x [dict get $device cy] $y $column_metal
}

# Via on a tail column with its own Metal1 pad. A 0.3 um finger leaves only
# 0.16 um of column Metal1, so the pad runs 0.3 um out past the diffusion end
# to make up the area.
proc servo::tail_via {x y outward} {
    set inner [expr {$x - $outward * 0.145}]
    set outer [expr {$x + $outward * 0.445}]
    rect metal1 $inner [expr {$y - 0.105}] $outer [expr {$y + 0.105}]
    via $x $y 0
}

# Tie ring on the centre lines x1, y1, x2, y2: p for the substrate, n for a
# well. Contacts stop short of the corners.
proc servo::ring {kind x1 y1 x2 y2} {
    variable band
    variable contact
    set diff [expr {$kind eq "p" ? "hvpsubdiff" : "hvnsubdiff"}]
    set cut [expr {$kind eq "p" ? "hvpsubdiffcont" : "hvnsubdiffcont"}]
    set h [expr {$band / 2.0}]
    foreach layer [list $diff metal1] {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
    set c [expr {$contact / 2.0}]
    rect $cut [expr {$x1 + 0.5}] [expr {$y1 - $c}] [expr {$x2 - 0.5}] [expr {$y1 + $c}]
    rect $cut [expr {$x1 + 0.5}] [expr {$y2 - $c}] [expr {$x2 - 0.5}] [expr {$y2 + $c}]
    rect $cut [expr {$x1 - $c}] [expr {$y1 + 0.5}] [expr {$x1 + $c}] [expr {$y2 - 0.5}]
    rect $cut [expr {$x2 - $c}] [expr {$y1 + 0.5}] [expr {$x2 + $c}] [expr {$y2 - 0.5}]
}

# Single n+ tie centred on (x, y) with one contact
proc servo::tie {x y height} {
    variable band
    variable contact
    set h [expr {$band / 2.0}]
    set c [expr {$contact / 2.0}]
    rect hvnsubdiff [expr {$x - $h}] [expr {$y - $height / 2.0}] [expr {$x + $h}] [expr {$y + $height / 2.0}]
    rect hvnsubdiffcont [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# Metal2 pin stub from the top edge down, labelled with its net
proc servo::pin {net x width y_top} {
    set y_bottom [expr {$y_top - 2.5}]
    vwire metal2 $x $y_bottom $y_top $width
    label $net c metal2
    port make
}

# SERVO BLOCK

proc servo::draw {} {
    variable tail
    variable detector
    variable reference
    variable up_mirror
    variable down_mirror
    variable clamp
    variable column_pitch
    variable column_metal
    variable pad_inset
    variable strap_high
    variable band
    variable tie_enclosure
    variable tie_gap
    variable well_gap
    variable well_to_ring
    variable well_to_nplus
    variable wire
    variable track_pitch
    variable origin
    variable spot 0.0

    set half_t [half_length $tail]
    set half_d [half_length $detector]
    set half_r [half_length $reference]
    set half_p [half_length $up_mirror]
    set half_n [half_length $down_mirror]
    set half_c [half_length $clamp]
    set offset_d [column_offset $detector]
    set offset_p [column_offset $up_mirror]
    set offset_n [column_offset $down_mirror]
    set offset_c [column_offset $clamp]
    set pitch_r [expr {[dict get $reference l] + $column_pitch}]
    set finger_t [finger $tail]
    set finger_d [finger $detector]
    set finger_r [finger $reference]
    set finger_p [finger $up_mirror]
    set finger_n [finger $down_mirror]
    set finger_c [finger $clamp]
    set column_half [expr {$column_metal / 2.0}]

    # FLOOR PLAN, X
    # x = 0 is the axis of the two detector pairs, and every right-hand device
    # mirrors a left-hand one. Mu and Mdr face each other across the axis with
    # the du and dd risers on their drains, and Mpu1 and Mpd1 sit straight
    # above on those risers. The s riser runs from the clamps up through the
    # drains of Mnd2 and Mpu2. The dn riser mirrors it from Mnd1 to Mpd2.
    set x_mu [expr {-($half_d + 0.6)}]
    set du_x [expr {$x_mu + $offset_d}]
    set x_pu1 [expr {$du_x - $offset_p}]
    set x_pu2 [expr {$x_pu1 - 2 * $half_p - 1.2}]
    set s_x [expr {$x_pu2 + $offset_p}]
    set x_nd2 [expr {$s_x + $offset_n}]
    if {$x_nd2 + $half_n > -0.3} {
        error "thicap_servo_lay: Mnd2 reaches the axis, the mirror lengths no longer fit"
    }

    # Clamps in a column between the ref riser (left) and the s riser (right)
    set x_cd [expr {$s_x - $offset_c}]
    set ref_x [expr {$x_cd - $half_c - $tie_gap - $band / 2.0}]
    set x_cu [expr {$ref_x + $offset_c}]
    set clamp_left [expr {$ref_x - $band / 2.0 - $tie_enclosure}]

    set mur_right [expr {min($x_mu - $half_d - 1.0, $x_nd2 - $half_n - 0.5, \
                             $clamp_left - $well_to_nplus)}]
    set x_mur [expr {$mur_right - $half_r}]
    set vdd_riser [expr {$x_mur + $pitch_r}]        ;# right drain column of Mur
    set x_tail [expr {$half_t + 0.66}]
    set tail_outer [expr {$x_tail + $half_t + 0.3}] ;# tail via pads past the outer columns
    set ibias_x [expr {max(-$x_mur + $half_r, $tail_outer) + 0.6}]

    # Gate vias of Mu and Mdr 2.25 um in from their drains, away from s
    set mu_gate [expr {max($x_mu, $du_x - 2.25)}]
    set z_x [expr {max(-$x_pu1, 2.5)}]              ;# z pin over the Mpd1 gate
    set vdd_x [expr {-$x_pu2}]                      ;# vdd pin over the Mpd2 gate

    # FLOOR PLAN, Y
    # y = 0 is the bottom of the detector diffusion. The ref strap over Mur
    # and the z track above it run across the whole band.
    set y_nd [expr {$finger_r - 0.6 - $finger_n / 2.0}]
    set clamp_half [expr {$finger_c / 2.0 + $tie_enclosure}]
    set y_cu [expr {$y_nd - $finger_n / 2.0 - $well_to_nplus - $clamp_half}]
    set y_cd [expr {$y_cu - 2 * $clamp_half - $well_gap}]
    if {$y_cd - $clamp_half < $finger_d + $well_to_nplus} {
        error "thicap_servo_lay: the clamps no longer fit between Mu and Mnd2"
    }
    set ref_y [expr {$finger_r + 0.27}]
    set z_y [expr {$ref_y + $track_pitch}]
    set p_top [expr {$z_y + $wire / 2.0 + 0.3 + $band / 2.0}]
    set well_bottom [expr {$p_top + $band / 2.0 + $well_to_ring}]
    set n_bottom [expr {$well_bottom + $tie_enclosure + $band / 2.0}]
    set y_p [expr {$n_bottom + $band / 2.0 + 0.25 + $strap_high + $finger_p / 2.0}]
    set n_top [expr {$y_p + $finger_p / 2.0 + 0.6 + $band / 2.0}]
    set well_top [expr {$n_top + $band / 2.0 + $tie_enclosure}]
    set y_top [expr {$well_top + 1.0}]

    set track_y -0.75                               ;# tu and td tracks under the detectors
    set row_pitch [expr {$finger_t + 1.34}]         ;# poly contacts of facing rows 0.6 apart
    set y_r1 [expr {$track_y - $wire / 2.0 - 0.25 - $finger_t / 2.0}]
    set y_r2 [expr {$y_r1 - $row_pitch}]
    set y_r3 [expr {$y_r2 - $row_pitch}]
    set p_bottom [expr {$y_r3 - $finger_t / 2.0 - 0.6 - $band / 2.0}]

    set p_left [expr {min($x_mur - $half_r, -$tail_outer) - 0.6 - $band / 2.0}]
    set p_right [expr {$ibias_x + 0.15 + 0.3 + $band / 2.0}]
    set n_side [expr {max(-$x_pu2 + $half_p + 0.6, -$vdd_riser + 0.15) + $band / 2.0}]
    set origin [list [expr {-($p_left - $band / 2.0)}] [expr {-($p_bottom - $band / 2.0)}]]

    # DEVICES
    set mu [mos nmos Mu $detector $x_mu [expr {$finger_d / 2.0}] flip 1]
    set mdr [mos nmos Mdr $detector [expr {-$x_mu}] [expr {$finger_d / 2.0}]]
    set mur [mos nmos Mur $reference $x_mur [expr {$finger_r / 2.0}]]
    set mdz [mos nmos Mdz $reference [expr {-$x_mur}] [expr {$finger_r / 2.0}] flip 1]
    set mnd2 [mos nmos Mnd2 $down_mirror $x_nd2 $y_nd]
    set mnd1 [mos nmos Mnd1 $down_mirror [expr {-$x_nd2}] $y_nd flip 1]

    set mpu2 [mos pmos Mpu2 $up_mirror $x_pu2 $y_p top 0 bottom 1 flip 1]
    set mpu1 [mos pmos Mpu1 $up_mirror $x_pu1 $y_p top 0 bottom 1 flip 1]
    set mpd1 [mos pmos Mpd1 $up_mirror [expr {-$x_pu1}] $y_p top 0 bottom 1]
    set mpd2 [mos pmos Mpd2 $up_mirror [expr {-$x_pu2}] $y_p top 0 bottom 1]

    # Mcd (well on ref) has its drain on the s riser, Mcu (well on s) on ref
    set mcd [mos pmos Mcd $clamp $x_cd $y_cd flip 1]
    set mcu [mos pmos Mcu $clamp $x_cu $y_cu]

    # The up tail stack is on the left and the down stack on the right, drawn
    # alike. Each snakes down three rows with the middle row flipped, so that
    # every series node is one short Metal2 jumper.
    set tails {}
    foreach side {-1 1} stack {u d} {
        set x [expr {$side * $x_tail}]
        lappend tails [list \
            [mos nmos Mt${stack}1 $tail $x $y_r1 top 0 bottom 1] \
            [mos nmos Mt${stack}2 $tail $x $y_r2 flip 1] \
            [mos nmos Mt${stack}3 $tail $x $y_r3]]
    }

    # TAIL WIRING
    foreach stack $tails {
        lassign $stack first second third
        lassign [dict get $first columns] left right
        tail_via $right $y_r1 1
        tail_via $right $y_r2 1
        vwire metal2 $right $y_r1 $y_r2 $wire
        tail_via $left $y_r2 -1
        tail_via $left $y_r3 -1
        vwire metal2 $left $y_r2 $y_r3 $wire
        column_wire $first $left $track_y
        column_wire $third $right $p_bottom
    }

    # ibias plates between the rows take the poly contacts of both rows
    set plate_left [expr {-$x_tail - [dict get $tail l] / 2.0 + $pad_inset}]
    foreach upper [list $y_r1 $y_r2] lower [list $y_r2 $y_r3] {
        set ya [expr {$lower + $finger_t / 2.0 + 0.18}]
        set yb [expr {$upper - $finger_t / 2.0 - 0.18}]
        rect metal1 $plate_left $ya [expr {$ibias_x + 0.15}] $yb
        via $ibias_x [expr {($ya + $yb) / 2.0}]
    }
    set ibias_low [expr {$y_r3 + $row_pitch / 2.0}]

    # DETECTORS
    # tu and td tracks join the sources of each pair to the top of its stack
    set first_u [lindex $tails 0 0]
    set first_d [lindex $tails 1 0]
    foreach first [list $first_u $first_d] pair [list [list $mur $mu] [list $mdz $mdr]] {
        lassign $pair big small
        set ends [list [lindex [dict get $first columns] 0] \
                      [lindex [dict get $big columns] 1] [source $small]]
        set ends [lsort -real $ends]
        hwire metal1 [expr {[lindex $ends 0] - $column_half}] \
            [expr {[lindex $ends end] + $column_half}] $track_y $wire
        column_wire $big [lindex [dict get $big columns] 1] $track_y
        column_wire $small [source $small] $track_y
    }

    # Drains of Mur and Mdz are joined over the device on Metal2 and taken up
    # to the n+ ring from the inner column
    set mid_y [expr {$finger_r / 2.0}]
    foreach device [list $mur $mdz] riser [list $vdd_riser [expr {-$vdd_riser}]] {
        lassign [dict get $device columns] left middle right
        via $left $mid_y $column_metal
        via $right $mid_y $column_metal
        hwire metal2 $left $right $mid_y $wire
        vwire metal2 $riser $mid_y $n_bottom $wire
        via $riser $n_bottom
    }

    # The ref strap runs over Mur to the Mdr gate riser. The z track above it
    # meets the Mdz strap over the middle column.
    set pad_r [expr {[dict get $reference l] / 2.0 - $pad_inset}]
    set mur_gates [dict get $mur gates]
    set mdz_gates [dict get $mdz gates]
    set mdz_source [lindex [dict get $mdz columns] 1]
    strap $mur top [expr {[lindex $mur_gates 0] - $pad_r}] [expr {-$mu_gate + 0.15}]
    strap $mdz top [expr {[lindex $mdz_gates 0] - $pad_r}] [expr {[lindex $mdz_gates 1] + $pad_r}]
    hwire metal1 [expr {$mu_gate - 0.15}] [expr {[lindex $mdz_gates 1] + $pad_r}] $z_y $wire
    vwire metal1 $mdz_source $ref_y $z_y $wire

    set gate_y [gate_via $mu top $mu_gate]
    vwire metal2 $mu_gate $gate_y $z_y $wire
    via $mu_gate $z_y
    gate_via $mdr top [expr {-$mu_gate}]
    vwire metal2 [expr {-$mu_gate}] $gate_y $ref_y $wire
    via [expr {-$mu_gate}] $ref_y

    via [drain $mu] [dict get $mu cy] $column_metal
    via [drain $mdr] [dict get $mdr cy] $column_metal

    # DOWN MIRROR
    # Sources meet on the axis and go up to vss. One strap takes both gates
    # and the drain of Mnd1.
    set pad_n [expr {[dict get $down_mirror l] / 2.0 - $pad_inset}]
    hwire metal1 [expr {[source $mnd2] - $column_half}] [expr {[source $mnd1] + $column_half}] $y_nd $wire
    via 0 $y_nd
    strap $mnd2 top [expr {$x_nd2 - $pad_n}] [expr {[drain $mnd1] + $column_half}]
    diode $mnd1 top
    via [drain $mnd2] $y_nd $column_metal
    via [drain $mnd1] $y_nd $column_metal

    # UP MIRRORS
    # Gates strapped under the row, sources up to the top of the n+ ring
    set pad_p [expr {[dict get $up_mirror l] / 2.0 - $pad_inset}]
    strap $mpu2 bottom [expr {$x_pu2 - $pad_p}] [expr {[drain $mpu1] + $column_half}]
    diode $mpu1 bottom
    strap $mpd2 bottom [expr {[drain $mpd1] - $column_half}] [expr {-$x_pu2 + $pad_p}]
    diode $mpd1 bottom
    foreach device [list $mpu2 $mpu1 $mpd1 $mpd2] {
        column_wire $device [source $device] $n_top
        via [drain $device] $y_p $column_metal
    }

    # CLAMPS
    # Each has its own well and one n+ tie, joined to its source
    set pad_c [expr {[dict get $clamp l] / 2.0 - $pad_inset}]
    set tie_cd $ref_x
    set tie_cu $s_x
    tie $tie_cd $y_cd $finger_c
    tie $tie_cu $y_cu $finger_c
    hwire metal1 [expr {$tie_cd - 0.145}] [expr {[source $mcd] + $column_half}] $y_cd $wire
    hwire metal1 [expr {[source $mcu] - $column_half}] [expr {$tie_cu + 0.145}] $y_cu $wire
    strap $mcd top [expr {$x_cd - $pad_c}] [expr {[drain $mcd] + $column_half}]
    diode $mcd top
    strap $mcu top [expr {[drain $mcu] - $column_half}] [expr {$x_cu + $pad_c}]
    diode $mcu top
    via [drain $mcd] $y_cd $column_metal
    via $tie_cd $y_cd
    via [drain $mcu] $y_cu $column_metal
    via $tie_cu $y_cu

    set tie_half [expr {$band / 2.0}]
    foreach {left right y} [list [expr {$tie_cd - $tie_half}] [expr {$x_cd + $half_c}] $y_cd \
                                [expr {$x_cu - $half_c}] [expr {$tie_cu + $tie_half}] $y_cu] {
        rect nwell [expr {$left - $tie_enclosure}] [expr {$y - $clamp_half}] \
            [expr {$right + $tie_enclosure}] [expr {$y + $clamp_half}]
    }

    # RINGS AND WELLS
    ring p $p_left $p_bottom $p_right $p_top
    ring n [expr {-$n_side}] $n_bottom $n_side $n_top
    set well_side [expr {$n_side + $band / 2.0 + $tie_enclosure}]
    rect nwell [expr {-$well_side}] $well_bottom $well_side $well_top

    # RISERS
    # s climbs from the clamps with only the ref riser beside it
    vwire metal2 $s_x $y_cd $y_top $wire
    vwire metal2 $ref_x $y_cd $y_top $wire
    via $ref_x $ref_y
    vwire metal2 $du_x [dict get $mu cy] $y_p $wire
    vwire metal2 [expr {-$du_x}] [dict get $mdr cy] $y_p $wire
    vwire metal2 [expr {-$s_x}] $y_nd $y_p $wire
    vwire metal2 0 $y_nd $y_top $wire
    via 0 $p_top
    vwire metal2 $z_x $z_y $y_top $wire
    via $z_x $z_y
    vwire metal2 $ibias_x $ibias_low $y_top $wire
    foreach dx {-0.6 0 0.6} {
        via [expr {$vdd_x + $dx}] $n_top
    }
    vwire metal2 $vdd_x $n_top $y_top 2.0

    # PINS
    set pins {}
    foreach {net x width} [list ref $ref_x 1.0 s $s_x 1.0 vss 0 2.0 z $z_x 1.0 \
                               vdd $vdd_x 2.0 ibias $ibias_x 1.0] {
        pin $net $x $width $y_top
        lappend pins $net [snap [expr {$x + [lindex $origin 0]}]]
    }
    return $pins
}

# Saves the block and its generated devices, checks that the lower-left corner
# is at the origin and returns the size and the pin centres.
proc servo::finish {cell pins} {
    select top cell
    lassign [box values] llx lly urx ury
    if {abs($llx) > 1e-6 || abs($lly) > 1e-6} {
        error "$cell: lower-left corner at ($llx, $lly), not at the origin"
    }
    select clear
    writeall force $cell {*}[cellname list children $cell]
    return [dict create width $urx height $ury pins $pins]
}

proc thicap_servo_lay {} {
    set cell thicap_servo_lay
    servo::open_cell $cell
    set pins [servo::draw]
    return [servo::finish $cell $pins]
}
