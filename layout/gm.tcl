# SIZES
namespace eval gm {
    # main pair M1/M2 and servo pair Mx/My
    variable pair_w 36.0           ;# large gate area for low offset at z
    variable pair_l 3.0            ;# about 0.2 V overdrive
    variable pair_ng 4

    # mirror M3/M4
    variable mirror_w 24.0         ;# carries both pairs, twice the single-pair width
    variable mirror_l 8.0          ;# long L halves the systematic offset
    variable mirror_ng 4

    # tails Mt1/Mta1, always on
    variable tail_w 4.0            ;# 8 uA from bp
    variable tail_l 4.0            ;# long L for output resistance
    variable tail_ng 2

    # tails Mt2/Mta2, low range only
    variable tail_low_w 8.0        ;# adds 16 uA in the low range
    variable tail_low_l 4.0        ;# same L as the always-on tail for a fixed ratio
    variable tail_low_ng 4

    # range switches Msw/Mswa
    variable switch_w 4.0          ;# on with hi low
    variable switch_l 0.5          ;# short for a small drop
    variable switch_ng 1
}

# FLOORPLAN
namespace eval gm {
    variable cell thicap_gmlay
    variable ring_w 0.5            ;# tie ring diffusion and metal1
    variable ring_gap 0.5          ;# ring inner edge to a PMOS generator cell
    variable pmos_well 0.62        ;# n-well that the generator draws round thick-oxide PMOS
    variable nmos_ring_gap 0.62    ;# ring inner edge to NMOS diffusion or poly
    variable nmos_space 0.6        ;# between NMOS generator cells
    variable well_margin 0.62      ;# thick-oxide n-well overlap of the n+ ring (NW.e1)
    variable well_space 2.0        ;# n-wells on different nets (NW.b1 is 1.8)
    variable row_space 1.5
    variable track_w 0.5
    variable diff_track_w 0.6      ;# tracks that run over the fingers
    variable track_pitch 1.0
    variable gate_clear 1.05       ;# diffusion top to the first gate track centre
    variable gate_riser_w 0.3
    variable column_w 0.6
    variable core_x 12.0
    variable pin_w 1.0
    variable rail_w 2.0
    variable pin_length 2.5
    variable top_margin 1.5
    variable bottom_margin 0.3     ;# the generated ThickGateOx reaches 0.27 past the vss ring

    # left channel columns, outside in; link carries d1 below the pairs and t above them
    variable left_columns {vss 1.0 z 3.5 out 6.0 ref 8.5 link 10.5}
    # right channel columns, from the widest row
    variable right_columns {ta 1.0 s 3.0 hi 5.5}
}

# DRAWING HELPERS
proc gm::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc gm::rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc gm::via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc gm::ring {x1 y1 x2 y2 diffusion contact} {
    variable ring_w
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $ring_w}]] \
        [list $x1 [expr {$y2 - $ring_w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $ring_w}] $y2] \
        [list [expr {$x2 - $ring_w}] $y1 $x2 $y2]]
    foreach side $sides {
        rect $diffusion {*}$side
        rect metal1 {*}$side
    }
    set inset [expr {$ring_w / 2.0 - 0.08}]
    set cx1 [expr {$x1 + $inset}]
    set cy1 [expr {$y1 + $inset}]
    set cx2 [expr {$x2 - $inset}]
    set cy2 [expr {$y2 - $inset}]
    rect $contact $cx1 $cy1 $cx2 [expr {$cy1 + 0.16}]
    rect $contact $cx1 [expr {$cy2 - 0.16}] $cx2 $cy2
    rect $contact $cx1 $cy1 [expr {$cx1 + 0.16}] $cy2
    rect $contact [expr {$cx2 - 0.16}] $cy1 $cx2 $cy2
}

# Horizontal Metal2 tracks are collected by name and painted at the end,
# each from its leftmost to its rightmost via.
proc gm::track {name y width} {
    variable tracks
    if {![dict exists $tracks $name]} {
        dict set tracks $name [list $y $width {}]
    }
}

proc gm::track_y {name} {
    variable tracks
    return [lindex [dict get $tracks $name] 0]
}

proc gm::tap {name x} {
    variable tracks
    lassign [dict get $tracks $name] y width xs
    lappend xs $x
    dict set tracks $name [list $y $width $xs]
    via $x $y
}

proc gm::paint_tracks {} {
    variable tracks
    dict for {name entry} $tracks {
        lassign $entry y width xs
        if {[llength $xs] == 0} continue
        set xs [lsort -real $xs]
        set half [expr {$width / 2.0}]
        rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $half}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$y + $half}]
    }
}

# Place one generator transistor with its lower-left corner at (x, y).
# Returns the cell box, the diffusion top and bottom, the gate contact
# centre and the x of every source/drain strip, left to right.
proc gm::fet {name type width l ng x y} {
    # The generator's w is the width of one finger, not the total.
    set finger [expr {$width / double($ng)}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$type $name w $finger l $l nf $ng guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear

    variable pmos_well
    set rules $sg13g2::ruleset
    set to_poly_contact [dict get $rules gate_to_polycont]
    if {[string match *pmos $type]} {
        set above $pmos_well
    } else {
        set above [expr {$to_poly_contact + [dict get $rules contact_size] / 2.0 \
                             + [dict get $rules poly_surround]}]
    }
    set top [expr {$y2 - $above}]
    set pitch [expr {$l + 2.0 * [dict get $rules gate_to_diffcont]}]
    set centre [expr {($x1 + $x2) / 2.0}]
    set strips {}
    for {set k 0} {$k <= $ng} {incr k} {
        lappend strips [expr {$centre + ($k - $ng / 2.0) * $pitch}]
    }
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 centre $centre \
                top $top bottom [expr {$top - $finger}] \
                gate [expr {$top + $to_poly_contact}] strips $strips]
}

# Width of a row of generator cells placed side by side, from the same
# rules as the generator. Used only to centre rows on each other.
# cells: list of {l ng}
proc gm::cells_width {type cells space} {
    variable pmos_well
    set rules $sg13g2::ruleset
    set end [expr {[dict get $rules contact_size] + 2.0 * [dict get $rules diff_surround]}]
    if {[string match *pmos $type]} {set end [expr {$end + 2 * $pmos_well}]}
    set width [expr {([llength $cells] - 1) * $space}]
    foreach cell $cells {
        lassign $cell l ng
        set width [expr {$width + $end + $ng * ($l + 2.0 * [dict get $rules gate_to_diffcont])}]
    }
    return $width
}

# Fingers per unit of a common-centroid pattern such as {A B B A}, in
# which each letter is one unit of its device.
proc gm::unit_ng {ng pattern} {
    set units [llength [lsearch -all $pattern A]]
    if {$ng % $units != 0} {
        error "$ng fingers do not split into $units equal units"
    }
    return [expr {$ng / $units}]
}

# Metal1 from a gate contact up to its track.
proc gm::gate_riser {fet track} {
    variable gate_riser_w
    variable track_w
    set x [dict get $fet centre]
    set half [expr {$gate_riser_w / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {[dict get $fet gate] - 0.08}] \
        [expr {$x + $half}] [expr {[track_y $track] + $track_w / 2.0}]
    tap $track $x
}

# Dummy with every terminal on the ring net, joined to the ring side.
proc gm::dummy_strap {fet ring_x} {
    set x1 [dict get $fet x1]
    set x2 [dict get $fet x2]
    if {$ring_x < $x1} {set x1 $ring_x} else {set x2 $ring_x}
    rect metal1 $x1 [dict get $fet bottom] $x2 [expr {[dict get $fet gate] + 0.08}]
}

# INPUT PAIR
# One common-centroid pair in its own n-well on the source net, with an
# n+ ring on that net and a dummy at each end. Drains and the source run
# on Metal2 tracks over the fingers, gates on tracks above them.
proc gm::pair_width {pattern} {
    variable pair_l
    variable pair_ng
    variable well_margin
    variable ring_w
    variable ring_gap
    set cells [list [list $pair_l 1]]
    foreach slot $pattern {lappend cells [list $pair_l [unit_ng $pair_ng $pattern]]}
    lappend cells [list $pair_l 1]
    return [expr {2 * ($well_margin + $ring_w + $ring_gap) \
                      + [cells_width sg13_hv_pmos $cells 0]}]
}

# units: letter -> {instance prefix, gate net, drain net}
proc gm::pair_group {x0 y0 well units pattern gate_order} {
    variable pair_w
    variable pair_l
    variable pair_ng
    variable well_margin
    variable ring_w
    variable ring_gap
    variable diff_track_w
    variable track_w
    variable track_pitch
    variable gate_clear

    set finger [expr {$pair_w / double($pair_ng)}]
    set unit_ng [unit_ng $pair_ng $pattern]
    set x [expr {$x0 + $well_margin + $ring_w + $ring_gap}]
    set y [expr {$y0 + $well_margin + $ring_w + $ring_gap}]
    set count {}
    set placed {}
    foreach slot [list dummy {*}$pattern dummy] {
        dict incr count $slot
        if {$slot eq "dummy"} {
            set name ${well}_dummy[dict get $count $slot]
            set fet [fet $name sg13_hv_pmos $finger $pair_l 1 $x $y]
        } else {
            set name [lindex [dict get $units $slot] 0][dict get $count $slot]
            set fet [fet $name sg13_hv_pmos [expr {$finger * $unit_ng}] \
                         $pair_l $unit_ng $x $y]
        }
        lappend placed $slot $fet
        set x [dict get $fet x2]
    }

    # ring and well
    set top [dict get $fet top]
    set bottom [dict get $fet bottom]
    set rx1 [expr {$x0 + $well_margin}]
    set ry1 [expr {$y0 + $well_margin}]
    set rx2 [expr {$x + $ring_gap + $ring_w}]
    set last_gate [expr {$top + $gate_clear + ([llength $gate_order] - 1) * $track_pitch}]
    set ry2 [expr {$last_gate + $track_w / 2.0 + 0.5 + $ring_w}]
    rect nwell $x0 $y0 [expr {$rx2 + $well_margin}] [expr {$ry2 + $well_margin}]
    ring $rx1 $ry1 $rx2 $ry2 hvnsd hvnsc

    # tracks, drains low and source high
    set drains {}
    dict for {slot unit} $units {lappend drains [lindex $unit 2]}
    set k 0
    foreach net [list {*}[lsort -unique $drains] $well] {
        track pair:$net [expr {$bottom + $finger * (2 * $k + 1) / 6.0}] $diff_track_w
        incr k
    }
    set k 0
    foreach net $gate_order {
        track pair:$net [expr {$top + $gate_clear + $k * $track_pitch}] $track_w
        incr k
    }
    tap pair:$well [expr {$rx1 + $ring_w / 2.0}]
    tap pair:$well [expr {$rx2 - $ring_w / 2.0}]

    foreach {slot fet} $placed {
        if {$slot eq "dummy"} {
            if {[dict get $fet x1] < ($rx1 + $rx2) / 2.0} {
                dummy_strap $fet [expr {$rx1 + $ring_w / 2.0}]
            } else {
                dummy_strap $fet [expr {$rx2 - $ring_w / 2.0}]
            }
            continue
        }
        lassign [dict get $units $slot] prefix gate drain
        set k 0
        foreach strip [dict get $fet strips] {
            if {$k % 2 == 0} {tap pair:$well $strip} else {tap pair:$drain $strip}
            incr k
        }
        gate_riser $fet pair:$gate
    }
    return [list $x0 $y0 [expr {$rx2 + $well_margin}] [expr {$ry2 + $well_margin}]]
}

# MIRROR
# M3 and M4 common-centroid with dummies, inside a p+ ring on vss. Every
# gate is d1, so one Metal1 bus joins them and the M3 drains.
proc gm::mirror_width {pattern} {
    variable mirror_l
    variable mirror_ng
    variable ring_w
    variable nmos_ring_gap
    variable nmos_space
    set cells [list [list $mirror_l 1]]
    foreach slot $pattern {lappend cells [list $mirror_l [unit_ng $mirror_ng $pattern]]}
    lappend cells [list $mirror_l 1]
    return [expr {2 * ($ring_w + $nmos_ring_gap) \
                      + [cells_width sg13_hv_nmos $cells $nmos_space]}]
}

# units: letter -> {instance prefix, drain net, diode}
proc gm::mirror_group {x0 y0 units pattern} {
    variable mirror_w
    variable mirror_l
    variable mirror_ng
    variable ring_w
    variable nmos_ring_gap
    variable nmos_space
    variable diff_track_w

    set finger [expr {$mirror_w / double($mirror_ng)}]
    set unit_ng [unit_ng $mirror_ng $pattern]
    set x [expr {$x0 + $ring_w + $nmos_ring_gap}]
    set y [expr {$y0 + $ring_w + $nmos_ring_gap}]
    set count {}
    set placed {}
    foreach slot [list dummy {*}$pattern dummy] {
        dict incr count $slot
        if {$slot eq "dummy"} {
            set name vss_dummy[dict get $count $slot]
            set fet [fet $name sg13_hv_nmos $finger $mirror_l 1 $x $y]
        } else {
            set name [lindex [dict get $units $slot] 0][dict get $count $slot]
            set fet [fet $name sg13_hv_nmos [expr {$finger * $unit_ng}] \
                         $mirror_l $unit_ng $x $y]
        }
        lappend placed $slot $fet
        set x [expr {[dict get $fet x2] + $nmos_space}]
    }

    set top [dict get $fet top]
    set bottom [dict get $fet bottom]
    set rx1 $x0
    set ry1 $y0
    set rx2 [expr {[dict get $fet x2] + $nmos_ring_gap + $ring_w}]
    set ry2 [expr {[dict get $fet y2] + $nmos_ring_gap + $ring_w}]
    ring $rx1 $ry1 $rx2 $ry2 hvpsd hvpsc

    set k 0
    foreach net {z d1 vss} {
        track mirror:$net [expr {$bottom + $finger * (2 * $k + 1) / 6.0}] $diff_track_w
        incr k
    }
    tap mirror:vss [expr {$rx1 + $ring_w / 2.0}]
    tap mirror:vss [expr {$rx2 - $ring_w / 2.0}]

    # gate bus over the units, dummies left out
    set first [lindex $placed 3]
    set last [lindex $placed end-2]
    set gate [dict get $first gate]
    rect metal1 [lindex [dict get $first strips] 0] [expr {$gate - 0.08}] \
        [lindex [dict get $last strips] end] [expr {$gate + 0.08}]

    foreach {slot fet} $placed {
        if {$slot eq "dummy"} {
            if {[dict get $fet x1] < ($rx1 + $rx2) / 2.0} {
                dummy_strap $fet [expr {$rx1 + $ring_w / 2.0}]
            } else {
                dummy_strap $fet [expr {$rx2 - $ring_w / 2.0}]
            }
            continue
        }
        lassign [dict get $units $slot] prefix drain diode
        set k 0
        foreach strip [dict get $fet strips] {
            if {$k % 2 == 0} {
                tap mirror:vss $strip
            } else {
                tap mirror:$drain $strip
                if {$diode} {
                    rect metal1 [expr {$strip - 0.13}] [expr {$top - 0.2}] \
                        [expr {$strip + 0.13}] [expr {$gate + 0.08}]
                }
            }
            incr k
        }
    }
    return [list $rx1 $ry1 $rx2 $ry2]
}

# TAILS
# All tail sources and both range switches share one n-well on vdd with an
# n+ ring. Sources and drains drop to tracks below the row, gates rise to
# tracks above it.
# devices: list of {name width l ng gate strip-nets}
proc gm::tail_width {devices} {
    variable well_margin
    variable ring_w
    variable ring_gap
    set cells {}
    foreach device $devices {lappend cells [lrange $device 2 3]}
    return [expr {2 * ($well_margin + $ring_w + $ring_gap) \
                      + [cells_width sg13_hv_pmos $cells 0]}]
}

proc gm::tail_group {x0 y0 devices below above} {
    variable pmos_well
    variable well_margin
    variable ring_w
    variable ring_gap
    variable track_w
    variable track_pitch
    variable gate_clear

    set bottom [expr {$y0 + $well_margin + $ring_w + 0.5 + \
                          ([llength $below] - 1) * $track_pitch + $track_w / 2.0 + 0.8}]
    set x [expr {$x0 + $well_margin + $ring_w + $ring_gap}]
    set placed {}
    set top $bottom
    foreach device $devices {
        lassign $device name width l ng gate nets
        set fet [fet $name sg13_hv_pmos $width $l $ng $x [expr {$bottom - $pmos_well}]]
        lappend placed $device $fet
        set x [dict get $fet x2]
        set top [expr {max($top, [dict get $fet top])}]
    }

    set rx1 [expr {$x0 + $well_margin}]
    set ry1 [expr {$y0 + $well_margin}]
    set rx2 [expr {$x + $ring_gap + $ring_w}]
    set last_gate [expr {$top + $gate_clear + ([llength $above] - 1) * $track_pitch}]
    set ry2 [expr {$last_gate + $track_w / 2.0 + 0.5 + $ring_w}]
    rect nwell $x0 $y0 [expr {$rx2 + $well_margin}] [expr {$ry2 + $well_margin}]
    ring $rx1 $ry1 $rx2 $ry2 hvnsd hvnsc

    # below, one row of tracks per entry, nearest the fingers first
    set k 0
    foreach nets $below {
        foreach net $nets {
            track tail:$net [expr {$bottom - 0.8 - $track_w / 2.0 - $k * $track_pitch}] $track_w
        }
        incr k
    }
    set k 0
    foreach net $above {
        track tail:$net [expr {$top + $gate_clear + $k * $track_pitch}] $track_w
        incr k
    }
    tap tail:vdd [expr {$rx1 + $ring_w / 2.0}]
    tap tail:vdd [expr {$rx2 - $ring_w / 2.0}]

    foreach {device fet} $placed {
        lassign $device name width l ng gate nets
        foreach strip [dict get $fet strips] net $nets {
            rect metal1 [expr {$strip - 0.13}] [expr {[track_y tail:$net] - $track_w / 2.0}] \
                [expr {$strip + 0.13}] [expr {[dict get $fet bottom] + 0.1}]
            tap tail:$net $strip
        }
        gate_riser $fet tail:$gate
    }
    return [list $x0 $y0 [expr {$rx2 + $well_margin}] [expr {$ry2 + $well_margin}]]
}

# Vertical Metal1 in a routing channel, from one track to another.
proc gm::column {x width from to} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {min($from, $to) - 0.3}] \
        [expr {$x + $half}] [expr {max($from, $to) + 0.3}]
}

proc gm::pin {name x width top {bottom ""}} {
    variable pin_length
    if {$bottom eq ""} {set bottom [expr {$top - $pin_length}]}
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    box values [snap [expr {$x - $half}]] [snap [expr {$top - $pin_length}]] \
        [snap [expr {$x + $half}]] [snap $top]
    label $name center metal2
}

# BLOCK
proc gm::draw {} {
    variable cell
    variable tracks {}
    variable tail_w
    variable tail_l
    variable tail_ng
    variable tail_low_w
    variable tail_low_l
    variable tail_low_ng
    variable switch_w
    variable switch_l
    variable switch_ng
    variable core_x
    variable row_space
    variable well_space
    variable column_w
    variable rail_w
    variable pin_w
    variable top_margin
    variable bottom_margin
    variable ring_w
    variable well_margin
    variable left_columns
    variable right_columns

    set saved_units [units]
    units microns
    load $cell
    select top cell
    select area
    delete
    select clear

    # rows, bottom up, centred on the gap between the two pairs
    set pattern {A B B A}
    set tails [list \
        [list Mt1 $tail_w $tail_l $tail_ng bp {vdd t vdd}] \
        [list Mt2 $tail_low_w $tail_low_l $tail_low_ng bp {vdd s2 vdd s2 vdd}] \
        [list Msw $switch_w $switch_l $switch_ng hi {s2 t}] \
        [list Mswa $switch_w $switch_l $switch_ng hi {ta sa2}] \
        [list Mta2 $tail_low_w $tail_low_l $tail_low_ng bp {vdd sa2 vdd sa2 vdd}] \
        [list Mta1 $tail_w $tail_l $tail_ng bp {vdd ta vdd}]]
    set pair_width [pair_width $pattern]
    set mirror_width [mirror_width $pattern]
    set tail_width [tail_width $tails]
    set core_width [expr {max(2 * $pair_width + $well_space, $mirror_width, $tail_width)}]
    set centre [expr {$core_x + $core_width / 2.0}]

    set mirror [mirror_group [expr {$centre - $mirror_width / 2.0}] $bottom_margin \
                    {A {M3_ d1 1} B {M4_ z 0}} $pattern]
    set pair_y [expr {[lindex $mirror 3] + $row_space}]
    set main [pair_group [expr {$centre - $well_space / 2.0 - $pair_width}] $pair_y t \
                  {A {M1_ out d1} B {M2_ ref z}} $pattern {out ref}]
    set aux [pair_group [expr {$centre + $well_space / 2.0}] $pair_y ta \
                 {A {Mx_ s z} B {My_ ref d1}} $pattern {s ref}]
    set tail_y [expr {[lindex $main 3] + $well_space}]
    set tail [tail_group [expr {$centre - $tail_width / 2.0}] $tail_y $tails \
                  {{s2 sa2} {t ta} vdd} {hi bp}]

    set top [expr {[lindex $tail 3] + $top_margin}]
    set core_end [expr {max([lindex $mirror 2], [lindex $aux 2], [lindex $tail 2])}]

    # left channel
    set column [dict map {net x} $left_columns {set x}]
    foreach {net row} {vss mirror z mirror out pair ref pair} {
        set x [dict get $column $net]
        set width [expr {$net eq "vss" ? $rail_w : $column_w}]
        column $x $width [track_y $row:$net] [expr {$top - 1.3}]
        tap $row:$net $x
        if {$net eq "vss"} {
            # the vss rail runs down to the block's lower edge
            rect metal1 [expr {$x - $rail_w / 2.0}] 0 [expr {$x + $rail_w / 2.0}] [track_y $row:$net]
            tap $row:$net [expr {$x - 0.5}]
            tap $row:$net [expr {$x + 0.5}]
        }
        via $x [expr {$top - 1.25}]
        pin $net $x [expr {$net eq "vss" ? $rail_w : $pin_w}] $top
    }
    tap pair:z [dict get $column z]
    set x [dict get $column link]
    column $x $column_w [track_y mirror:d1] [track_y pair:d1]
    tap mirror:d1 $x
    tap pair:d1 $x
    column $x $column_w [track_y pair:t] [track_y tail:t]
    tap pair:t $x
    tap tail:t $x

    # right channel
    set column [dict map {net x} $right_columns {expr {$core_end + $x}}]
    set x [dict get $column ta]
    column $x $column_w [track_y pair:ta] [track_y tail:ta]
    tap pair:ta $x
    tap tail:ta $x
    foreach {net row} {s pair hi tail} {
        set x [dict get $column $net]
        column $x $column_w [track_y $row:$net] [expr {$top - 1.3}]
        tap $row:$net $x
        via $x [expr {$top - 1.25}]
        pin $net $x $pin_w $top
    }

    # pins over the tails
    set middle [expr {([lindex $tail 0] + [lindex $tail 2]) / 2.0}]
    set ring_top [expr {[lindex $tail 3] - $well_margin - $ring_w / 2.0}]
    foreach dx {-0.5 0.5} {via [expr {$middle + $dx}] $ring_top}
    pin vdd $middle $rail_w $top [expr {$ring_top - $ring_w / 2.0}]
    pin bp [expr {$middle - 3.0}] $pin_w $top [expr {[track_y tail:bp] - 0.25}]
    # hi_b reaches no device in this block, its stub only keeps the pin list
    pin hi_b [expr {$middle + 3.0}] $pin_w $top

    paint_tracks
    select clear
    writeall force $cell {*}[cellname list children $cell]
    units {*}$saved_units
    return $cell
}
