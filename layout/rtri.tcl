namespace eval rtri {}

# TRIODE
# Both fingers and the replica stand side by side in the same orientation,
# each in its own n-well: the first finger's on z, the second finger's and
# the replica's on ref. The replica belongs to the bias generator.
proc rtri::draw {x y} {
    set first [lib::group rtri_r1 pmos z $x $y [lib::rows {
        {{Mr1 1 2.7 1 z vc ref}}       # finger 1, sets b near 6.2 in the low range
    }]]
    set x [expr {[lindex $first 2] + 3.8}]
    set second [lib::group rtri_r2 pmos ref $x $y [lib::rows {
        {{Mr2 2.7 1.6 1 z g2 ref}}     # short finger 2 for the high range, little gate charge
    }]]
    set x [expr {[lindex $second 2] + 3.8}]
    set replica [lib::group rtri_rep pmos ref $x $y [lib::rows {
        {{Mrep 1 2.6 1 vc vc ref}}     # replica diode, 0.5 V triode overdrive at ss_cold
    }]]
    return [list [lindex $first 0] $y [lindex $replica 2] [lindex $second 3]]
}

proc rtri::switches {} {
    return [lib::rows {
        {Mon 1 0.5 1 g2 hi vc}         # passes vc to g2 when hi, NMOS for vc at 0.2 to 0.45 V
        {Moff 1 0.5 1 g2 hi_b ref}     # holds g2 at ref when hi_b
    }]
}
