namespace eval gm {}

# TRANSCONDUCTOR
# Each pair is ABBA with a dummy at each end, in an n-well on its own tail.
# The mirror is ABBA in one row of the shared substrate, a dummy at each end.
proc gm::mirror {} {
    return [lib::rows {
        {- 6 8 1}
        {M3a 12 8 2 d1 d1 vss}         # mirror diode, halves of 24/8, long L halves the offset
        {M4a 12 8 2 z d1 vss}          # mirror output, matched to M3
        {M4b 12 8 2 z d1 vss}
        {M3b 12 8 2 d1 d1 vss}
        {- 6 8 1}
    }]
}

proc gm::draw {x y} {
    set main [lib::group gm_main pmos t $x $y [lib::rows {
        {
            {- 9 3 1}
            {M1a 18 3 2 d1 out t}      # input pair, halves of 36/3, about 0.2 V overdrive
            {M2a 18 3 2 z ref t}       # large pair area for low offset at z
            {M2b 18 3 2 z ref t}
            {M1b 18 3 2 d1 out t}
            {- 9 3 1}
        }
    }]]
    set x [expr {[lindex $main 2] + 3.8}]
    set aux [lib::group gm_aux pmos ta $x $y [lib::rows {
        {
            {- 9 3 1}
            {Mxa 18 3 2 z s ta}        # auxiliary pair, as M1 and M2, servo output on its gate
            {Mya 18 3 2 d1 ref ta}
            {Myb 18 3 2 d1 ref ta}
            {Mxb 18 3 2 z s ta}
            {- 9 3 1}
        }
    }]]
    return [list [lindex $main 0] $y [lindex $aux 2] [lindex $aux 3]]
}

# Tail sources in the shared vdd well
proc gm::tails {} {
    return [lib::rows {
        {Mt1 4 4 2 t bp vdd}           # main tail, 4 uA, always on
        {Mt2 8 4 4 s2 bp vdd}          # adds 8 uA in the low range
        {Msw 4 0.5 1 t hi s2}          # range switch, short for a small drop
        {Mswa 4 0.5 1 ta hi sa2}       # copy of Msw, switched with it
        {Mta2 8 4 4 sa2 bp vdd}        # copy of Mt2
        {Mta1 4 4 2 ta bp vdd}         # auxiliary tail, copy of Mt1
    }]
}
