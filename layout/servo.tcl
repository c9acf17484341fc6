# DEVICES
# Drain, gate, source and bulk nets, total width w and length l in um and the
# finger count nf, as in netlist/thicap_servo.spice

namespace eval servo {
    variable devices {
        Mf1   pmos z    vc    f1   ref  0.5   60   1
        Mf2   pmos f1   vc    f2   ref  0.5   60   1
        Mf3   pmos f2   vc    zf   ref  0.5   60   1
        Mb1   nmos pb   ibias b1   vss  1.2   20   1
        Mb2   nmos b1   ibias b2   vss  1.2   20   1
        Mb3   nmos b2   ibias vss  vss  1.2   20   1
        Mbp   pmos pb   pb    vdd  vdd  9     6    9
        Mbq   pmos nb   pb    vdd  vdd  9     6    9
        Mbn   nmos nb   nb    vss  vss  9     6    9
        Mfu   nmos du   zf    tf   vss  2     12   1
        Mfur  nmos vdd  ref   tf   vss  60    12   30
        Mtf   nmos tf   nb    vss  vss  3     6    3
        Mtfh  nmos tfh  nb    vss  vss  33    6    33
        Mtfs  nmos tf   hi    tfh  vss  1     0.5  1
        Mtfd  nmos vdd  hi_b  tfh  vss  1     0.5  1
        Mfd   pmos dn   zf    tg   tg   2     12   1
        Mfdr  pmos vss  ref   tg   tg   60    12   30
        Mtg   pmos tg   pb    vdd  vdd  3     6    3
        Mtgh  pmos tgh  pb    vdd  vdd  33    6    33
        Mtgs  pmos tg   hi_b  tgh  vdd  1     0.5  1
        Mtgd  pmos vss  hi    tgh  vdd  1     0.5  1
        Mtu1  nmos tu   ibias tu1  vss  1.2   20   1
        Mtu2  nmos tu1  ibias tu2  vss  1.2   20   1
        Mtu3  nmos tu2  ibias vss  vss  1.2   20   1
        Mu    nmos du   z     tu   vss  0.5   14   1
        Mur   nmos vdd  ref   tu   vss  50    2    5
        Mtd   pmos td   pb    vdd  vdd  9     6    9
        Md    pmos dn   z     td   td   0.5   14   1
        Mdr   pmos vss  ref   td   td   50    2    5
        Mpu1  pmos du   du    vdd  vdd  1     8    1
        Mpu2  pmos s    du    vdd  vdd  1     8    1
        Mnd1  nmos dn   dn    vss  vss  1     8    1
        Mnd2  nmos s    dn    vss  vss  1     8    1
        Mcu   pmos ref  ref   s    s    0.5   13   1
        Mcd   pmos s    s     ref  ref  0.5   13   1
        Mk    pmos vss  s     tk   tk   36    3    4
        Mk1   pmos tk   bp    vdd  vdd  2     4    1
        Mk2   pmos sk2  bp    vdd  vdd  4     4    2
        Mksw  pmos tk   hi_b  sk2  vdd  2     0.5  1
        Mgd   pmos dn   ref   dn   ref  2     1    1
    }

    # FLOOR PLAN
    # Bands from the bottom up, each a list of groups from the left, where
    # {stack GROUP ...} piles groups up in one column. A group is {net style
    # rows}: the net of its p+ ring (vss) or of its n-well, the style ring or
    # tie (one n+ tie at the left, for a small well), and its rows from the
    # bottom up. A row entry is {device ?fingers? ?flip?}, where fingers draws
    # part of a device as a parallel copy.
    #
    # The fine pairs are five rows of 2 um fingers with the single device in
    # the middle of the centre row, so that it has the same neighbours as its
    # reference. The small tail unit of each range switch sits between two
    # parts of its larger unit. The mirrors and every device on s sit in the
    # top two bands, under the pins, and the charge dummy has quiet neighbours
    # only.
    variable bands {
        {
            {ref ring {{{Mf1}} {{Mf2 1 flip}} {{Mf3}}}}
            {vss ring {{{Mb1}} {{Mb2}} {{Mb3}}}}
        }
        {
            {vss ring {{{Mtu1} {Mtu2} {Mtu3} {Mu}} {{Mbn} {Mtfh 4}} {{Mtfh 12}}
                       {{Mtfh 7} {Mtfs} {Mtfd}} {{Mtfh 5} {Mtf} {Mtfh 5}}
                       {{Mfur 6}} {{Mfur 6}} {{Mfur 3} {Mfu} {Mfur 3}}
                       {{Mfur 6}} {{Mfur 6}}}}
        }
        {
            {tg ring {{{Mfdr 6}} {{Mfdr 6}} {{Mfdr 3} {Mfd} {Mfdr 3}}
                      {{Mfdr 6}} {{Mfdr 6}}}}
        }
        {
            {vdd ring {{{Mtgh 5} {Mtg} {Mtgh 5}} {{Mtgh 7} {Mtgs} {Mtgd}} {{Mtgh 12}}
                       {{Mtgh 4} {Mtd}} {{Mbp} {Mksw} {Mk2} {Mk1}} {{Mbq} {Mpu1} {Mpu2}}}}
        }
        {
            {td ring {{{Md} {Mdr}}}}
            {vss ring {{{Mur}}}}
            {tk tie {{{Mk}}}}
            {stack {vss ring {{{Mnd1} {Mnd2}}}} {ref tie {{{Mcd} {Mgd}}}} {s tie {{{Mcu}}}}}
        }
    }

    # Pin channel tracks from the bottom up. s runs last, between ref and the
    # top edge, and zf goes to Cf in the capacitor block. The pins stand in one
    # cluster from pin_start, which leaves room beside it for the risers of the
    # capacitors over the block.
    variable pins {vss hi_b hi bp ibias vc z vdd zf ref s}
    variable pin_pitch 3.0
    variable pin_start 56.0

    # GENERATOR GEOMETRY
    # Measured on the sg13_hv generators with guard 0 and no vias
    variable column_pitch 0.38   ;# contact column between two gates, added to l
    variable column_edge 0.15    ;# diffusion beyond the centre of an end column
    variable column_metal 0.26   ;# Metal1 over a contact column
    variable plain_end 0.18      ;# poly beyond the diffusion without contacts
    variable pmos_well 0.62      ;# generator n-well around the p+ diffusion
    variable pad_inset 0.02      ;# poly contact Metal1 inside the gate ends
    variable strap_low 0.12      ;# gate strap above the diffusion edge, 0.19 clear of the columns
    variable strap_high 0.42
    variable short_gate 0.64     ;# below this l a gate via between two columns is too close

    # RINGS, WELLS AND WIRES
    variable band 0.4            ;# tie diffusion and its Metal1
    variable contact 0.16
    variable tie_enclosure 0.62  ;# n-well around an n+ tie (NW.e1)
    variable ring_clear 0.8      ;# device diffusion to a tie
    variable ring_rise 0.6       ;# poly end or gate strap to a ring
    variable tie_zone 1.6        ;# inside a ring on the left, for the tie's via
    variable device_gap 1.0      ;# between the diffusions of a row
    variable row_gap 0.45        ;# gate strap to the next row's poly
    variable group_gap 2.0       ;# between rings and wells (NW.b1 is 1.8 um)
    variable band_gap 2.0
    variable wire 0.3
    variable track_pitch 0.6
    variable track_clear 0.5     ;# top track edge to the next row
    variable side_gate 0.65      ;# short gate's via beyond its last column
    variable pin_length 2.5
    variable steps 200           ;# grid points per um
}

# HELPERS

proc servo::snap {value} {
    variable steps
    return [expr {round($value * $steps) / double($steps)}]
}

proc servo::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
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

# Via from metal n to metal n + 1, with pads on both. On a contact column the
# Metal1 pad is no wider than the column (0.26), since a pad that stands out
# by 0.015 makes a notch.
proc servo::via {n x y {m1_width 0.29}} {
    set lower [expr {$n == 1 ? $m1_width : 0.3}]
    set h [expr {$lower / 2.0}]
    rect metal$n [expr {$x - $h}] [expr {$y - 0.145}] [expr {$x + $h}] [expr {$y + 0.145}]
    rect metal[expr {$n + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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

# Single n+ tie strip centred on x from y1 to y2
proc servo::tie {x y1 y2} {
    variable band
    variable contact
    set h [expr {$band / 2.0}]
    set c [expr {$contact / 2.0}]
    rect hvnsubdiff [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    if {$y2 - $y1 < 1.0} {
        rect hvnsubdiffcont [expr {$x - $c}] [expr {$middle - $c}] [expr {$x + $c}] [expr {$middle + $c}]
        rect metal1 [expr {$x - $h}] [expr {$middle - 0.25}] [expr {$x + $h}] [expr {$middle + 0.25}]
    } else {
        rect hvnsubdiffcont [expr {$x - $c}] [expr {$y1 + 0.3}] [expr {$x + $c}] [expr {$y2 - 0.3}]
        rect metal1 [expr {$x - $h}] [expr {$y1 + 0.2}] [expr {$x + $h}] [expr {$y2 - 0.2}]
    }
}

# PARTS
# A part is one generator call: a whole device or some of its fingers.

proc servo::device_table {} {
    variable devices
    set table {}
    foreach {name kind d g s b w l nf} $devices {
        dict set table $name [dict create kind $kind d $d g $g s $s b $b w $w l $l nf $nf]
    }
    return $table
}

proc servo::part_width {part} {
    variable column_pitch
    variable column_edge
    variable side_gate
    dict with part {}
    set width [expr {$nf * ($l + $column_pitch) + 2 * $column_edge}]
    if {$side} {
        set width [expr {$width + $side_gate}]
    }
    return $width
}

# Column and gate positions and the net of every column
proc servo::part_columns {part} {
    variable column_pitch
    variable column_edge
    dict with part {}
    set pitch [expr {$l + $column_pitch}]
    set columns {}
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [snap [expr {$x0 + $column_edge + $i * $pitch}]]
        set k [expr {$flip ? $nf - $i : $i}]
        lappend nets [expr {$k % 2 == 0 ? $d : $s}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [snap [expr {$x0 + $column_edge + ($i + 0.5) * $pitch}]]
    }
    return [list $columns $nets $gates]
}

proc servo::gate_x {part} {
    variable side_gate
    lassign [part_columns $part] columns nets gates
    if {[dict get $part side]} {
        return [snap [expr {[lindex $columns end] + $side_gate}]]
    }
    return [lindex $gates [expr {[dict get $part nf] / 2}]]
}

# One group with its rows of parts laid out in x from the group's inner left
# edge. drawn and serial count the fingers and the parts of every device.
proc servo::expand_group {group table drawn_name serial_name place} {
    variable short_gate
    variable device_gap
    variable tie_zone
    variable ring_clear
    variable band
    upvar $drawn_name drawn
    upvar $serial_name serial
    lassign $group net style rows
    if {$style eq "tie" && [llength $rows] != 1} {
        error "thicap_servo_lay: a group with a single tie has one row"
    }
    set group_rows {}
    set widest 0.0
    foreach row $rows {
        set parts {}
        set x 0.0
        foreach entry $row {
            lassign $entry name fingers flip
            set device [dict get $table $name]
            set nf [dict get $device nf]
            if {$fingers eq ""} {
                set fingers $nf
            }
            dict incr drawn $name $fingers
            dict incr serial $name
            set part [dict merge $device [dict create device $name \
                name "servo_${name}_[dict get $serial $name]" \
                finger [expr {double([dict get $device w]) / $nf}] \
                nf $fingers flip [expr {$flip eq "flip"}] \
                side [expr {[dict get $device l] < $short_gate}] x0 $x]]
            lappend parts $part
            set x [expr {$x + [part_width $part] + $device_gap}]
        }
        set width [expr {$x - $device_gap}]
        set widest [expr {max($widest, $width)}]
        lappend group_rows [dict create parts $parts width $width]
    }
    set left [expr {$style eq "ring" ? $tie_zone : $band + $ring_clear}]
    set inner [expr {$left + $widest + ($style eq "ring" ? $ring_clear : 0)}]
    return [dict merge $place [dict create net $net style $style rows $group_rows \
        left $left inner_width $inner widest $widest]]
}

# Expands the floor plan into groups and checks that every device is drawn
# with exactly its finger count.
proc servo::expand {} {
    variable bands
    set table [device_table]
    set drawn {}
    set serial {}
    set groups {}
    set band_index 0
    foreach band_entries $bands {
        set column 0
        foreach entry $band_entries {
            set members [expr {[lindex $entry 0] eq "stack" ? [lrange $entry 1 end] : [list $entry]}]
            set level 0
            foreach group $members {
                lappend groups [expand_group $group $table drawn serial \
                    [dict create band $band_index column $column level $level]]
                incr level
            }
            incr column
        }
        incr band_index
    }
    dict for {name device} $table {
        set count [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : 0}]
        if {$count != [dict get $device nf]} {
            error "thicap_servo_lay: $name has [dict get $device nf] fingers, $count drawn"
        }
    }
    return $groups
}

# Group outlines beyond the inner box: ring and well for a ring, the well for
# a tie
proc servo::outline_margin {group} {
    variable band
    variable tie_enclosure
    if {[dict get $group style] eq "tie"} {
        return $tie_enclosure
    }
    set margin $band
    if {[dict get $group net] ne "vss"} {
        set margin [expr {$margin + $tie_enclosure}]
    }
    return $margin
}

# TERMINALS
# Each is {net x kind}: a contact column, a gate strap or a well tie, with a
# via to Metal2 and a Metal2 riser to the net's track over its row.

proc servo::row_terminals {row} {
    set terminals {}
    foreach part [dict get $row parts] {
        lassign [part_columns $part] columns nets gates
        foreach x $columns net $nets {
            lappend terminals [list $net $x column]
        }
        lappend terminals [list [dict get $part g] [gate_x $part] gate]
    }
    return $terminals
}

# SERVO BLOCK

proc servo::draw {} {
    variable bands
    variable pins
    variable pin_pitch
    variable pin_start
    variable band
    variable ring_rise
    variable plain_end
    variable strap_high
    variable row_gap
    variable group_gap
    variable band_gap
    variable wire
    variable track_pitch
    variable track_clear
    variable pin_length
    variable spot 0.0

    set groups [expand]
    set band_count [llength $bands]

    # PLACEMENT IN X
    # Groups go from the left of each band. Rows are centred in the space
    # right of the tie zone.
    foreach group $groups {
        set key [dict get $group band],[dict get $group column]
        set outer [expr {[dict get $group inner_width] + 2 * [outline_margin $group]}]
        if {![info exists column_width($key)] || $column_width($key) < $outer} {
            set column_width($key) $outer
        }
    }
    set index 0
    foreach group $groups {
        set b [dict get $group band]
        set c [dict get $group column]
        if {$c == 0} {
            set column_left($b,0) 0.0
        } elseif {![info exists column_left($b,$c)]} {
            set column_left($b,$c) [expr {$column_left($b,[expr {$c - 1}]) \
                + $column_width($b,[expr {$c - 1}]) + $group_gap}]
        }
        set margin [outline_margin $group]
        set inner_left [expr {$column_left($b,$c) + $margin}]
        set inner_right [expr {$inner_left + [dict get $group inner_width]}]
        dict set group inner_left $inner_left
        dict set group inner_right $inner_right
        set free [dict get $group widest]
        set rows {}
        foreach row [dict get $group rows] {
            set start [expr {$inner_left + [dict get $group left] + \
                             ($free - [dict get $row width]) / 2.0}]
            set parts {}
            foreach part [dict get $row parts] {
                dict set part x0 [snap [expr {[dict get $part x0] + $start}]]
                lappend parts $part
            }
            dict set row parts $parts
            lappend rows $row
        }
        dict set group rows $rows
        lset groups $index $group
        incr index
    }

    # TERMINALS AND TIES
    # The tie goes into the row that already has a track for its net, or the
    # lowest row.
    set index 0
    foreach group $groups {
        set rows {}
        set tie_row -1
        set k 0
        foreach row [dict get $group rows] {
            set terminals [row_terminals $row]
            if {[lsearch -index 0 $terminals [dict get $group net]] >= 0 && $tie_row < 0} {
                set tie_row $k
            }
            dict set row terminals $terminals
            lappend rows $row
            incr k
        }
        set tie_row [expr {max($tie_row, 0)}]
        if {[dict get $group style] eq "ring"} {
            set tie_x [expr {[dict get $group inner_left] + 0.5}]
        } else {
            set tie_x [expr {[dict get $group inner_left] + $band / 2.0}]
        }
        dict set group tie_x $tie_x
        dict set group tie_row $tie_row
        set row [lindex $rows $tie_row]
        dict lappend row terminals [list [dict get $group net] $tie_x tie]
        lset rows $tie_row $row
        dict set group rows $rows
        lset groups $index $group
        incr index
    }

    # NETS
    # A net needs a trunk when it is on more than one row, or leaves its group
    # for another group or a pin. Groups stacked over each other share one
    # trunk where their insides overlap. Otherwise each group's trunk climbs
    # to the net's track in the pin channel.
    set net_groups {}
    set index 0
    foreach group $groups {
        set k 0
        foreach row [dict get $group rows] {
            foreach terminal [dict get $row terminals] {
                lassign $terminal net tx
                dict set net_groups $net $index 1
                dict set net_rows($index) $net $k 1
                lappend terminal_xs($index,$net) $tx
            }
            incr k
        }
        incr index
    }
    foreach net $pins {
        if {![dict exists $net_groups $net]} {
            error "thicap_servo_lay: pin $net reaches no device"
        }
    }
    set wanted {}
    dict for {net where} $net_groups {
        set members [dict keys $where]
        set is_pin [expr {$net in $pins}]
        if {[llength $members] == 1 && !$is_pin} {
            set index [lindex $members 0]
            if {[dict size [dict get $net_rows($index) $net]] > 1} {
                lappend wanted [list $net $members 0]
            }
            continue
        }
        set low -1e9
        set high 1e9
        foreach index $members {
            set group [lindex $groups $index]
            set low [expr {max($low, [dict get $group inner_left] + 0.3)}]
            set high [expr {min($high, [dict get $group inner_right] - 0.3)}]
        }
        if {$low < $high} {
            lappend wanted [list $net $members $is_pin]
        } else {
            foreach index $members {
                lappend wanted [list $net [list $index] 1]
            }
        }
    }

    # TRUNKS
    # Metal4 on a 0.3 um grid near the middle of the net's terminals. Two
    # trunks keep a 0.6 um pitch wherever their bands overlap. Long ones are
    # placed first.
    set trunks {}
    set placed {}
    set order {}
    foreach entry $wanted {
        lassign $entry net members up
        set b_low 1e9
        set b_high -1
        foreach index $members {
            set b [dict get [lindex $groups $index] band]
            set b_low [expr {min($b_low, $b)}]
            set b_high [expr {max($b_high, $b)}]
        }
        if {$up} {
            set b_high $band_count
        }
        lappend order [list $net $members $up $b_low $b_high]
    }
    set order [lsort -decreasing -command {apply {{a b} {
        expr {([lindex $a 4] - [lindex $a 3]) - ([lindex $b 4] - [lindex $b 3])}}}} $order]
    for {set next 0} {$next < [llength $order]} {incr next} {
        lassign [lindex $order $next] net members up b_low b_high
        set found [find_trunk $groups $members [lmap index $members {set terminal_xs($index,$net)}] \
                       $b_low $b_high $placed]
        if {$found eq "" && [llength $members] > 1} {
            # No common place: each group climbs to the pin channel on its own
            foreach index $members {
                lappend order [list $net [list $index] 1 \
                    [dict get [lindex $groups $index] band] $band_count]
            }
            continue
        }
        if {$found eq ""} {
            error "thicap_servo_lay: no room for a trunk of $net"
        }
        lappend placed [list $found $b_low $b_high]
        set id [llength $trunks]
        lappend trunks [dict create net $net x $found up $up members $members]
        foreach index $members {
            set group [lindex $groups $index]
            dict set group trunks $net [dict create x $found id $id \
                rows [dict keys [dict get $net_rows($index) $net]]]
            lset groups $index $group
        }
    }
    set index 0
    foreach group $groups {
        if {![dict exists $group trunks]} {
            dict set group trunks {}
            lset groups $index $group
        }
        incr index
    }

    # TRACKS
    # Metal3 over each row, one per net, packed into slots from the bottom up.
    set index 0
    foreach group $groups {
        set rows {}
        set k 0
        foreach row [dict get $group rows] {
            set spans {}
            foreach terminal [dict get $row terminals] {
                lassign $terminal net tx
                dict lappend spans $net $tx
            }
            dict for {net trunk} [dict get $group trunks] {
                if {$k in [dict get $trunk rows]} {
                    dict lappend spans $net [dict get $trunk x]
                }
            }
            set intervals {}
            dict for {net list} $spans {
                set list [lsort -real $list]
                set x1 [lindex $list 0]
                set x2 [lindex $list end]
                set short [expr {max(0.0, 0.2 - ($x2 - $x1)) / 2.0}]
                lappend intervals [list $net [expr {$x1 - $short}] [expr {$x2 + $short}]]
            }
            set slot_ends {}
            set tracks {}
            foreach interval [lsort -real -index 1 $intervals] {
                lassign $interval net x1 x2
                set slot -1
                for {set i 0} {$i < [llength $slot_ends]} {incr i} {
                    if {[lindex $slot_ends $i] + 0.15 + 0.3 + 0.15 < $x1} {
                        set slot $i
                        break
                    }
                }
                if {$slot < 0} {
                    set slot [llength $slot_ends]
                    lappend slot_ends $x2
                } else {
                    lset slot_ends $slot $x2
                }
                dict set tracks $net [list $slot $x1 $x2]
            }
            dict set row tracks $tracks
            dict set row slots [llength $slot_ends]
            lappend rows $row
            incr k
        }
        dict set group rows $rows
        lset groups $index $group
        incr index
    }

    # PLACEMENT IN Y
    # Rows stand on their diffusion bottoms. A row's tracks stay clear of the
    # next row by track_clear, so that risers of facing rows never meet.
    set band_bottom 0.0
    set top_of_bands 0.0
    for {set b 0} {$b < $band_count} {incr b} {
        set band_height 0.0
        array unset column_bottom
        set index 0
        foreach group $groups {
            if {[dict get $group band] != $b} {
                incr index
                continue
            }
            set c [dict get $group column]
            if {![info exists column_bottom($c)]} {
                set column_bottom($c) $band_bottom
            }
            set margin [outline_margin $group]
            set inner_bottom [expr {$column_bottom($c) + $margin}]
            if {[dict get $group style] eq "ring"} {
                set y [expr {$inner_bottom + $ring_rise + $plain_end}]
            } else {
                set y [expr {$inner_bottom}]
            }
            set rows {}
            set top_extent 0.0
            foreach row [dict get $group rows] {
                set height 0.0
                foreach part [dict get $row parts] {
                    set height [expr {max($height, [dict get $part finger])}]
                }
                dict set row y $y
                dict set row height $height
                set tracks_top [expr {$y + [dict get $row slots] * $track_pitch - $track_pitch + $wire}]
                set device_top [expr {$y + $height + $strap_high}]
                set top_extent [expr {max($tracks_top, $device_top)}]
                set y [expr {max($device_top + $row_gap + $plain_end, \
                                 $tracks_top + $track_clear)}]
                lappend rows $row
            }
            dict set group rows $rows
            if {[dict get $group style] eq "ring"} {
                set inner_top [expr {$top_extent + $ring_rise}]
            } else {
                set inner_top [expr {$top_extent}]
            }
            dict set group inner_bottom $inner_bottom
            dict set group inner_top $inner_top
            set column_bottom($c) [expr {$inner_top + $margin + $band_gap}]
            set band_height [expr {max($band_height, $inner_top + $margin - $band_bottom)}]
            lset groups $index $group
            incr index
        }
        set top_of_bands [expr {$band_bottom + $band_height}]
        set band_bottom [expr {$top_of_bands + $band_gap}]
    }

    # PIN CHANNEL
    # One track for each net whose trunks climb above the bands. The pins
    # follow in the order of their trunks, at pin_pitch and half a um more
    # beside a supply.
    set channel_nets {}
    foreach trunk $trunks {
        set net [dict get $trunk net]
        if {[dict get $trunk up] && $net ni $pins && $net ni $channel_nets} {
            lappend channel_nets $net
        }
    }
    lappend channel_nets {*}$pins
    set channel_y [expr {$top_of_bands + 1.0}]
    set channel_track {}
    set i 0
    foreach net $channel_nets {
        dict set channel_track $net [expr {$channel_y + $i * $track_pitch}]
        incr i
    }
    set y_top [expr {$channel_y + ($i - 1) * $track_pitch + $wire / 2.0 + 0.5}]
    set wanted {}
    foreach net $pins {
        set xs {}
        foreach trunk $trunks {
            if {[dict get $trunk net] eq $net} {
                lappend xs [dict get $trunk x]
            }
        }
        set xs [lsort -real $xs]
        lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
    set pin_x {}
    set x $pin_start
    set previous ""
    foreach entry [lsort -real -index 1 $wanted] {
        set net [lindex $entry 0]
        if {$previous ne ""} {
            set x [expr {$x + $pin_pitch + ($net in {vdd vss} || $previous in {vdd vss} ? 0.5 : 0.0)}]
        }
        dict set pin_x $net [snap $x]
        set previous $net
    }

    # DRAWING
    set ends {}
    foreach group $groups {
        dict for {id ys} [draw_group $group] {
            dict lappend ends $id {*}$ys
        }
    }
    set channel_xs {}
    dict for {id ys} $ends {
        set trunk [lindex $trunks $id]
        set net [dict get $trunk net]
        set tx [dict get $trunk x]
        set ys [lsort -real $ys]
        set y_low [expr {[lindex $ys 0] - 0.15}]
        if {[dict get $trunk up]} {
            set ty [dict get $channel_track $net]
            vwire metal4 $tx $y_low [expr {$ty + 0.15}] $wire
            via 3 $tx $ty
            dict lappend channel_xs $net $tx
        } else {
            vwire metal4 $tx [expr {min($y_low, [lindex $ys end] - 0.35)}] \
                [expr {[lindex $ys end] + 0.15}] $wire
        }
    }
    foreach net $channel_nets {
        set ty [dict get $channel_track $net]
        set xs [expr {[dict exists $channel_xs $net] ? [dict get $channel_xs $net] : {}}]
        if {[dict exists $pin_x $net]} {
            set px [dict get $pin_x $net]
            lappend xs $px
            set width [expr {$net in {vdd vss} ? 2.0 : 1.0}]
            vwire metal2 $px [expr {$ty - 0.15}] $y_top $wire
            via 2 $px $ty
            vwire metal2 $px [expr {$y_top - $pin_length}] $y_top $width
            label $net c metal2
            port make
        }
        set xs [lsort -real $xs]
        set short [expr {max(0.0, 0.2 - ([lindex $xs end] - [lindex $xs 0])) / 2.0}]
        hwire metal3 [expr {[lindex $xs 0] - 0.15 - $short}] \
            [expr {[lindex $xs end] + 0.15 + $short}] $ty $wire
    }
    return $pin_x
}

# Trunk place on a 0.3 um grid inside every member group, as near as it can be
# to the middle of the terminals, keeping a 0.6 um pitch to every trunk placed
# in an overlapping range of bands
proc servo::find_trunk {groups members terminal_xs b_low b_high placed} {
    variable track_pitch
    set low -1e9
    set high 1e9
    foreach index $members {
        set group [lindex $groups $index]
        set low [expr {max($low, [dict get $group inner_left] + 0.3)}]
        set high [expr {min($high, [dict get $group inner_right] - 0.3)}]
    }
    set all [lsort -real [concat {*}$terminal_xs]]
    set want [expr {min(max([lindex $all [expr {[llength $all] / 2}]], $low), $high)}]
    for {set step 0} {$step < 2000} {incr step} {
        foreach sign {1 -1} {
            set candidate [snap [expr {$want + $sign * $step * 0.3}]]
            if {$candidate < $low || $candidate > $high} {
                continue
            }
            set clear 1
            foreach other $placed {
                lassign $other ox olow ohigh
                if {abs($candidate - $ox) < $track_pitch - 1e-6 \
                        && $olow <= $b_high && $b_low <= $ohigh} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $candidate
            }
        }
    }
    return ""
}

# One group: its parts, straps, vias, risers, tracks and trunks, and its ring
# or tie and well
proc servo::draw_group {group} {
    variable band
    variable tie_enclosure
    variable strap_low
    variable strap_high
    variable pad_inset
    variable wire
    variable track_pitch
    variable column_metal

    set net [dict get $group net]
    set pmos [expr {$net ne "vss"}]
    set trunk_ends {}
    set k 0
    set diff_left 1e9
    set diff_right -1e9
    set diff_bottom 1e9
    set diff_top -1e9
    foreach row [dict get $group rows] {
        set y [dict get $row y]
        set tracks [dict get $row tracks]
        set track_y {}
        dict for {track_net entry} $tracks {
            lassign $entry slot x1 x2
            set ty [expr {$y + 0.15 + $slot * $track_pitch}]
            dict set track_y $track_net $ty
            hwire metal3 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $ty $wire
        }

        # PARTS
        foreach part [dict get $row parts] {
            set finger [dict get $part finger]
            set cy [expr {$y + $finger / 2.0}]
            mos_at $part $cy
            lassign [part_columns $part] columns nets gates
            set top [expr {$y + $finger}]
            set l [dict get $part l]
            set pad [expr {$l / 2.0 - $pad_inset}]
            set strap_right [expr {[lindex $gates end] + $pad}]
            set gx [gate_x $part]
            if {[dict get $part side]} {
                set strap_right [expr {$gx + 0.15}]
            }
            rect metal1 [expr {[lindex $gates 0] - $pad}] [expr {$top + $strap_low}] \
                $strap_right [expr {$top + $strap_high}]
            set gy [expr {$top + ($strap_low + $strap_high) / 2.0}]
            via 1 $gx $gy
            riser $gx $gy [dict get $track_y [dict get $part g]]
            foreach x $columns column_net $nets {
                via 1 $x $cy $column_metal
                riser $x $cy [dict get $track_y $column_net]
            }
            set diff_left [expr {min($diff_left, [lindex $columns 0] - 0.15)}]
            set diff_right [expr {max($diff_right, [lindex $columns end] + 0.15)}]
            set diff_bottom [expr {min($diff_bottom, $y)}]
            set diff_top [expr {max($diff_top, $top)}]
        }

        # TIE
        if {$k == [dict get $group tie_row]} {
            set tx [dict get $group tie_x]
            set ty [expr {$y + 0.3}]
            if {[dict get $group style] eq "ring"} {
                set ring_x [expr {[dict get $group inner_left] - $band / 2.0}]
                rect metal1 $ring_x [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
                via 1 $tx $ty
            } else {
                set height [dict get $row height]
                set ty [expr {$y + $height / 2.0}]
                tie $tx $y [expr {$y + $height}]
                via 1 $tx $ty
            }
            riser $tx $ty [dict get $track_y $net]
        }

        # TRUNK ENDS
        dict for {trunk_net trunk} [dict get $group trunks] {
            if {$k in [dict get $trunk rows]} {
                set ty [dict get $track_y $trunk_net]
                via 3 [dict get $trunk x] $ty
                dict lappend trunk_ends [dict get $trunk id] $ty
            }
        }
        incr k
    }

    # RING OR TIE WELL
    set left [dict get $group inner_left]
    set right [dict get $group inner_right]
    set bottom [dict get $group inner_bottom]
    set top [dict get $group inner_top]
    if {[dict get $group style] eq "ring"} {
        set h [expr {$band / 2.0}]
        ring [expr {$pmos ? "n" : "p"}] [expr {$left - $h}] [expr {$bottom - $h}] \
            [expr {$right + $h}] [expr {$top + $h}]
        if {$pmos} {
            set m [expr {$band + $tie_enclosure}]
            rect nwell [expr {$left - $m}] [expr {$bottom - $m}] [expr {$right + $m}] [expr {$top + $m}]
        }
    } else {
        set m $tie_enclosure
        rect nwell [expr {$left - $m}] [expr {$diff_bottom - $m}] \
            [expr {$diff_right + $m}] [expr {$diff_top + $m}]
    }
    return $trunk_ends
}

# Metal2 from a via at y1 to the track at y2, at least 0.5 um long for the
# minimum area (M2.d)
proc servo::riser {x y1 y2} {
    variable wire
    set low [expr {min($y1, $y2) - 0.15}]
    set high [expr {max($y1, $y2) + 0.15}]
    set short [expr {max(0.0, 0.5 - ($high - $low)) / 2.0}]
    vwire metal2 $x [expr {$low - $short}] [expr {$high + $short}] $wire
    via 2 $x $y2
}

# Generates a part and moves it so that the centre of its diffusion lands on
# (cx, cy). Parts with equal parameters share one cell, and Magic will not
# generate a second one on top of the first, so each is made at its own spare
# spot.
proc servo::mos_at {part cy} {
    variable spot
    variable pmos_well
    variable plain_end
    variable column_pitch
    variable column_edge
    dict with part {}
    set width [expr {$nf * ($l + $column_pitch) + 2 * $column_edge}]
    set cx [expr {$x0 + $width / 2.0}]
    select clear
    set spot [expr {$spot + 400}]
    box values ${spot}um -400um ${spot}um -400um
    magic::gencell sg13g2::sg13_hv_$kind $name w $finger l $l nf $nf \
        topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    if {$flip} {
        sideways
    }
    lassign [box values] x1 y1 x2 y2
    set low [expr {$kind eq "pmos" ? $pmos_well : $plain_end}]
    set now_x [expr {($x1 + $x2) / 2.0}]
    set now_y [expr {$y1 + $low + $finger / 2.0}]
    set left [snap [expr {$x1 + $cx - $now_x}]]
    set bottom [snap [expr {$y1 + $cy - $now_y}]]
    move to ${left}um ${bottom}um
    select clear
}

# Moves the block so that its lower-left corner is at the origin, saves it with
# its generated devices and returns the size and the pin centres.
proc servo::finish {cell pins} {
    select top cell
    lassign [box values] llx lly urx ury
    select clear
    box values ${llx}um ${lly}um ${urx}um ${ury}um
    select area
    foreach instance [cellname list childinst $cell] {
        select more cell $instance
    }
    box values ${llx}um ${lly}um ${urx}um ${ury}um
    move to 0um 0um
    select clear
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    writeall force $cell {*}[cellname list children $cell]
    set shifted {}
    dict for {net x} $pins {
        lappend shifted $net [snap [expr {$x - $llx}]]
    }
    return [dict create width $x2 height $y2 pins $shifted]
}

proc thicap_servo_lay {} {
    set cell thicap_servo_lay
    set saved [units]
    units microns
    servo::open_cell $cell
    set pins [servo::draw]
    set result [servo::finish $cell $pins]
    units {*}$saved
    return $result
}
