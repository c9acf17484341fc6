namespace eval lib {
    variable gap 1.3             ;# diffusion to diffusion in a row, room for the gate pad
    variable row_rise 1.8        ;# diffusion top to the next row's diffusion bottom
    variable pitch 0.65          ;# Metal4 tracks over a row
    variable riser 0.4           ;# Metal3, as wide as a via pad to avoid notches; 0.25 apart (Mn.e)
    variable taps {}             ;# {net x y track}, track an index or @height
    variable tracks {}           ;# {net y}
    variable spines {}           ;# {net x heights}
    variable pads {}             ;# {net x1 y1 x2 y2}, Metal4 that is not a track
    variable lands {}            ;# {net x y}
    variable ports {}            ;# {net x index}
    variable count 0
}

proc lib::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc lib::rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc lib::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal `bottom` up to metal `top` (1 to 6, 6 is TopMetal1)
proc lib::stack {x y bottom top} {
    for {set m $bottom} {$m <= $top} {incr m} {
        square m$m $x $y [expr {$m == 1 ? 0.15 : ($m == 6 ? 0.82 : ($m == 5 && $top == 6 ? 0.55 : 0.2))}]
    }
    for {set m $bottom} {$m < $top} {incr m} {
        square via$m $x $y [expr {$m == 5 ? 0.31 : 0.1}]
    }
}

# DEVICE
# Generator transistor with its diffusion's lower-left corner at (x, y).
# Drains rise on Metal2 to a bar above, sources fall to a bar below, and the
# gate strap runs left to a pad. Each of the three is tapped to Metal3 and
# later to the Metal4 track of its net. Returns the right diffusion edge.
proc lib::fet {name kind w l nf x y d g s} {
    set finger [snap [expr {double($w) / $nf}]]
    set edge [expr {$kind eq "pmos" ? 0.62 : 0.0}]
    set low [expr {$kind eq "pmos" ? 0.62 : 0.18}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$kind $name w $finger l $l nf $nf \
        guard 0 topc 1 botc 0 viasrc 1 viadrn 1 viagate 0 conn_gates 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x - $edge}]] [snap [expr {$y - $low}]]
    select clear
    set top [expr {$y + $finger}]
    set middle [expr {$y + $finger / 2.0}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + 0.15 + $k * ($l + 0.38)}]
    }

    # BARS
    set drains {}
    set sources {}
    set k 0
    foreach column $columns {
        if {$k % 2} {lappend sources $column} else {lappend drains $column}
        incr k
    }
    foreach column $drains {
        rect m2 [expr {$column - 0.1}] $middle [expr {$column + 0.1}] [expr {$top + 0.8}]
    }
    foreach column $sources {
        rect m2 [expr {$column - 0.1}] [expr {$y - 0.35}] [expr {$column + 0.1}] $middle
    }
    rect m2 [expr {[lindex $drains 0] - 0.15}] [expr {$top + 0.65}] \
        [expr {[lindex $drains end] + 0.15}] [expr {$top + 0.95}]
    rect m2 [expr {[lindex $sources 0] - 0.15}] [expr {$y - 0.5}] \
        [expr {[lindex $sources end] + 0.15}] [expr {$y - 0.2}]

    # GATE PAD
    set gx [expr {$x - 0.55}]
    set gy [expr {$top + 0.22}]
    rect m1 $gx [expr {$top + 0.14}] [lindex $columns 0] [expr {$top + 0.30}]
    stack $gx $gy 1 3

    stack [lindex $drains end] [expr {$top + 0.8}] 2 3
    stack [lindex $sources 0] [expr {$y - 0.35}] 2 3
    tap $g $gx $gy
    tap $d [lindex $drains end] [expr {$top + 0.8}]
    tap $s [lindex $sources 0] [expr {$y - 0.35}]
    return [expr {[lindex $columns end] + 0.15}]
}

# Tie ring on centre lines: p for the substrate, n for a well. Returns the
# outer edge of its active.
proc lib::ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "hvpsubdiff" : "hvnsubdiff"}]
    set cut [expr {$kind eq "p" ? "hvpsubdiffcont" : "hvnsubdiffcont"}]
    foreach {layer width} [list $diff 0.4 m1 0.3] {
        set h [expr {$width / 2.0}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
    # contacts stop short of the corners
    rect $cut [expr {$x1 + 0.5}] [expr {$y1 - 0.08}] [expr {$x2 - 0.5}] [expr {$y1 + 0.08}]
    rect $cut [expr {$x1 + 0.5}] [expr {$y2 - 0.08}] [expr {$x2 - 0.5}] [expr {$y2 + 0.08}]
    rect $cut [expr {$x1 - 0.08}] [expr {$y1 + 0.5}] [expr {$x1 + 0.08}] [expr {$y2 - 0.5}]
    rect $cut [expr {$x2 - 0.08}] [expr {$y1 + 0.5}] [expr {$x2 + 0.08}] [expr {$y2 - 0.5}]
    return [list [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]]
}

# GROUP
# Rows of devices in one tie ring, and for pmos in one n-well on bulk. The
# first row is at the bottom. A device is {name w l nf d g s}, a dummy
# {- w l nf}, a number in a row is a gap in um, and {= slot ...} writes the
# row's Metal4 slots from the bottom, each a list of nets that share it.
# (x, y) is the lower-left corner of the ring's centre lines. Each row
# carries its own Metal4 tracks, so that no tap leaves its row. Returns the
# ring's corners.
proc lib::group {name kind bulk x y rows {tie ""}} {
    variable gap
    variable row_rise
    variable count
    variable taps
    variable pitch
    set pmos [expr {$kind eq "pmos"}]
    if {$tie eq ""} {set tie [expr {$pmos ? $bulk : "vss"}]}
    set inset [expr {$pmos ? 1.15 : 1.1}]
    set ry [expr {$y + 1.0}]
    set right 0
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach row $rows {
        set rx [expr {$x + $inset}]
        set finger 0
        set first [llength $taps]
        set written {}
        foreach device $row {
            if {[lindex $device 0] eq "="} {
                set written [lrange $device 1 end]
                continue
            }
            if {[llength $device] == 1} {
                set rx [expr {$rx + $device}]
                continue
            }
            lassign $device unit w l nf d g s
            if {$unit eq "-"} {
                set unit D[incr count]
                set d $bulk
                set g $bulk
                set s $bulk
            }
            set finger [expr {max($finger, double($w) / $nf)}]
            set rx [expr {[fet ${name}_$unit $kind $w $l $nf $rx $ry $d $g $s] + $gap}]
        }
        set right [expr {max($right, $rx - $gap)}]

        # ROW TRACKS
        # Written slots first, then one slot for each net left over
        set slots $written
        set placed [concat {*}$slots]
        foreach one [lrange $taps $first end] {
            set net [lindex $one 0]
            if {$net ni $placed} {
                lappend slots $net
                lappend placed $net
            }
        }
        if {$index == $last && $tie ni $placed} {lappend slots $tie}
        set k 0
        set index_of {}
        foreach slot $slots {
            foreach net $slot {
                dict set index_of $net [track $net [expr {$ry - 0.35 + $k * $pitch}]]
            }
            incr k
        }
        set updated [lrange $taps 0 [expr {$first - 1}]]
        foreach one [lrange $taps $first end] {
            lappend updated [lreplace $one 3 3 [dict get $index_of [lindex $one 0]]]
        }
        set taps $updated
        set top [expr {$ry + $finger}]
        set ry [expr {$ry + max($finger + $row_rise, [llength $slots] * $pitch + 0.1)}]
        incr index
    }
    set x2 [expr {$right + $inset - 0.1}]
    set y2 [expr {$top + 1.4}]
    ring [expr {$pmos ? "n" : "p"}] $x $y $x2 $y2
    if {$pmos} {
        rect nwell [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
    }
    stack $x2 $y2 1 3
    tap $tie $x2 $y2 [dict get $index_of $tie]
    puts [format "GROUP %-12s %7.2f %7.2f %7.2f %7.2f" $name [expr {$x - 0.9}] [expr {$y - 0.9}] \
        [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]]
    return [list $x $y $x2 $y2]
}

# Rows or devices written with a comment beside each device
proc lib::rows {text} {
    return [regsub -all -line {#.*$} $text {}]
}

# ROUTING
# Every tap rises or falls on Metal3 to a Metal4 track of its net, given by
# index or as @height. Spines on Metal3 join the tracks of a net.
proc lib::tap {net x y {to ""}} {
    variable taps
    lappend taps [list $net [snap $x] [snap $y] $to]
}

proc lib::track {net y} {
    variable tracks
    lappend tracks [list $net [snap $y]]
    return [expr {[llength $tracks] - 1}]
}

# A spine joins the tracks of one net at the heights given, on Metal3 at x.
# Of two tracks at one height the nearer in x is taken.
proc lib::spine {net x ys} {
    variable spines
    lappend spines [list $net [snap $x] $ys]
}

# Spines of one net, each as x followed by its heights
proc lib::spines {net args} {
    foreach {x ys} $args {spine $net $x $ys}
}

# Landing of a plate or an island on the track of net at height y
proc lib::land {net x y top} {
    variable lands
    stack $x $y 4 $top
    lappend lands [list $net [snap $x] $y]
}

# Name of a node that benches probe, on the metal at (x, y)
proc lib::name {text layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::label $text c $layer
}

# Port on Metal3 from the lower cell edge up to the track of net at height y
proc lib::port {net x y index} {
    variable ports
    tap $net $x 0 @$y
    lappend ports [list $net [snap $x] $index]
}

# Track of net at height y whose span of taps lies nearest to x
proc lib::nearest {net x y} {
    variable tracks
    variable taps
    set best ""
    set k 0
    foreach track $tracks {
        lassign $track tnet ty
        if {$tnet eq $net && abs($ty - $y) < 0.01} {
            set xs {}
            foreach one $taps {
                if {[lindex $one 3] eq $k} {lappend xs [lindex $one 1]}
            }
            set away 1e9
            if {[llength $xs]} {
                set away [expr {max(0, [tcl::mathfunc::min {*}$xs] - $x, $x - [tcl::mathfunc::max {*}$xs])}]
            }
            if {$best eq "" || $away < $nearest} {
                set best $k
                set nearest $away
            }
        }
        incr k
    }
    if {$best eq ""} {error "no track of $net at $y near $x"}
    return $best
}

proc lib::pad {net x1 y1 x2 y2} {
    variable pads
    lappend pads [list $net $x1 $y1 $x2 $y2]
}

proc lib::overlap {a1 a2 b1 b2 room} {
    return [expr {$a1 < $b2 + $room && $b1 < $a2 + $room}]
}

proc lib::route {} {
    variable taps
    variable tracks
    variable spines
    variable pads
    variable lands
    variable ports
    variable riser
    set verticals {}
    set reach [lrepeat [llength $tracks] {}]
    set landed {}
    set faults {}
    foreach one $lands {
        lassign $one net x y
        set k [nearest $net $x $y]
        lset reach $k [concat [lindex $reach $k] $x]
        dict lappend landed $k $x
    }
    foreach one $taps {
        lassign $one net x y to
        if {[string index $to 0] eq "@"} {
            set to [nearest $net $x [string range $to 1 end]]
        }
        if {$to eq ""} {error "tap of $net at $x $y has no track"}
        set ty [lindex $tracks $to 1]
        lappend verticals [list $net $x [expr {min($y, $ty) - 0.2}] [expr {max($y, $ty) + 0.2}]]
        lset reach $to [concat [lindex $reach $to] $x]
    }
    foreach one $spines {
        lassign $one net x ys
        foreach ty $ys {
            set best [nearest $net $x $ty]
            lset reach $best [concat [lindex $reach $best] $x]
        }
        lappend verticals [list $net $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
    }

    # METAL3
    foreach one $verticals {
        lassign $one net x lo hi
        foreach other $verticals {
            lassign $other onet ox olo ohi
            if {($onet ne $net || abs($ox - $x) > 0.01) && abs($ox - $x) < $riser + 0.25 \
                    && [overlap $lo $hi $olo $ohi 0.22]} {
                lappend faults "Metal3 of $net at $x ($lo to $hi) meets Metal3 of $onet at $ox ($olo to $ohi)"
            }
        }
        rect m3 [expr {$x - $riser / 2.0}] $lo [expr {$x + $riser / 2.0}] $hi
    }
    foreach one $ports {
        lassign $one net x index
        box values [snap [expr {$x - 0.2}]] 0 [snap [expr {$x + 0.2}]] 0.5
        magic::label $net c m3
        magic::port make $index
    }

    # METAL4
    set drawn {}
    set k 0
    foreach track $tracks {
        lassign $track net ty
        set xs [lindex $reach $k]
        incr k
        if {$xs eq ""} {error "track of $net at $ty has no tap"}
        foreach x $xs {
            if {![dict exists $landed [expr {$k - 1}]] || $x ni [dict get $landed [expr {$k - 1}]]} {
                stack $x $ty 3 4
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set half 0.2
        foreach other $drawn {
            lassign $other onet oy ox1 ox2 ohalf
            if {$onet ne $net && [overlap $x1 $x2 $ox1 $ox2 0.22] && abs($oy - $ty) < $half + $ohalf + 0.21} {
                lappend faults "track of $net at $ty ($x1 to $x2) meets the track of $onet at $oy ($ox1 to $ox2)"
            }
        }
        foreach pad $pads {
            lassign $pad pnet a b c d
            if {$pnet ne $net && [overlap $x1 $x2 $a $c 0.25] \
                    && [overlap [expr {$ty - $half}] [expr {$ty + $half}] $b $d 0.21]} {
                lappend faults "track of $net at $ty meets a pad of $pnet"
            }
        }
        lappend drawn [list $net $ty $x1 $x2 $half]
        rect m4 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    }
    if {[llength $faults]} {
        error [join [lsort -unique $faults] \n]
    }
}
