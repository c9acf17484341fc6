namespace eval passives {}

# R1
# One generator row of six 19.375 um segments in a p+ guard ring. The outer
# two are dummies, the inner four run in series from in to out.
proc passives::r1 {x y} {
    box values $x $y $x $y
    magic::gencell sg13g2::rppd R1 w 1 l 19.375 nx 6 bar 0 vias 1 guard 1
    set cx [expr {$x + 4.76}]
    set cy [expr {$y + 10.68}]
    set high [expr {$cy + 9.93}]
    set low [expr {$cy - 9.93}]
    set columns {}
    foreach k {-5 -3 -1 1 3 5} {lappend columns [expr {$cx + $k * 0.74}]}

    # JUMPERS
    foreach k {1 2 3} {
        set jy [expr {$k % 2 ? $low : $high}]
        lib::rect m1 [expr {[lindex $columns $k] - 0.4}] [expr {$jy - 0.2}] \
            [expr {[lindex $columns [expr {$k + 1}]] + 0.4}] [expr {$jy + 0.2}]
    }

    # DUMMIES, both ends to the ring
    foreach jy [list $low $high] {
        lib::rect m1 [expr {$x - 0.08}] [expr {$jy - 0.2}] [expr {[lindex $columns 0] + 0.4}] [expr {$jy + 0.2}]
        lib::rect m1 [expr {[lindex $columns 5] - 0.4}] [expr {$jy - 0.2}] [expr {$x + 9.6}] [expr {$jy + 0.2}]
    }

    # TAPS to tracks just above the ring
    set track [expr {$y + 22.6}]
    lib::stack [lindex $columns 1] $high 2 3
    lib::tap in [lindex $columns 1] $high [lib::track in $track]
    lib::stack [lindex $columns 4] $high 2 3
    lib::tap out [lindex $columns 4] $high [lib::track out $track]
    lib::rect m1 [expr {$cx - 0.3}] [expr {$y + 21.36 - 0.15}] [expr {$cx + 0.3}] [expr {$y + 21.36 + 0.15}]
    lib::stack $cx [expr {$y + 21.36}] 1 3
    lib::tap vss $cx [expr {$y + 21.36}] [lib::track vss [expr {$track + 0.65}]]
}

# PLATES
# Generator cells at their lower-left corners. Metal5 joins the bottom
# plates of one net across the gaps, and each top plate reaches its track
# through TopMetal1 and an island of Metal5 beside its plate.
proc passives::plate {name w l x y} {
    box values $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmax $w lmax $l
}

# Island at (x, y), TopMetal1 on into the plate at (x2, y2). It lands
# on a track of net at y, or else taps the track at height to.
proc passives::island {net x y x2 y2 {to ""}} {
    if {$to eq ""} {
        lib::land $net $x $y 6
    } else {
        lib::stack $x $y 3 6
        lib::pad $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        lib::tap $net $x $y @$to
    }
    lib::rect m6 [expr {min($x, $x2) - 0.82}] [expr {min($y, $y2) - 0.82}] \
        [expr {max($x, $x2) + 0.82}] [expr {max($y, $y2) + 0.82}]
}

# Via4 from a bottom plate down to a track of net, in the same two ways
proc passives::bottom {net x y {to ""}} {
    if {$to eq ""} {
        lib::land $net $x $y 5
    } else {
        lib::stack $x $y 3 5
        lib::pad $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        lib::tap $net $x $y @$to
    }
}
