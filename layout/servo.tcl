namespace eval servo {}

# OFFSET SERVO
# Row pieces for the shared wells, and the servo's own wells

# Mfu sits among the 30 reference fingers, dummies at the row ends
proc servo::fine_up {} {
    return [lib::rows {
        {
            {- 1 12 1}
            {Mfur1 10 12 10 vdd ref tf}    # Mfur, 30 fingers of 1/12 um in all, long for matching
            {- 1 12 1}
        } {
            {= vdd ref tf {du zf}}
            {Mfur2 5 12 5 vdd ref tf}
            {Mfu 1 12 1 du zf tf}          # a thirtieth of Mfur, so a thirtieth of the tail at balance
            {Mfur3 5 12 5 vdd ref tf}
        } {
            {- 1 12 1}
            {Mfur4 10 12 10 vdd ref tf}
            {- 1 12 1}
        }
    }]
}

proc servo::fine_down {} {
    return [lib::rows {
        {
            {- 1 12 1}
            {Mfdr1 10 12 10 vss ref tg}    # Mfdr, the image of Mfur
            {- 1 12 1}
        } {
            {= vss ref tg dn zf}
            {Mfdr2 5 12 5 vss ref tg}
            {Mfd 1 12 1 dn zf tg}          # image of Mfu
            {Mfdr3 5 12 5 vss ref tg}
        } {
            {- 1 12 1}
            {Mfdr4 10 12 10 vss ref tg}
            {- 1 12 1}
        }
    }]
}

# Bias stacks, fast up pair, fine tails and the down mirror. The fast pairs'
# 5 um reference fingers stand in the rows of wide fingers.
proc servo::references {} {
    return [lib::rows {
        {Mur 25 1 5 vdd ref tu}            # 700 times Mu, so the fast up pair is off below 0.2 V
        {Mdr 25 1 5 vss ref td}            # image of Mur
    }]
}

proc servo::sinks {} {
    return [lib::rows {
        {
            {= ibias {pb b2 tu2 du} {b1 vss tu1 z} tu}
            {Mb1 1.2 20 1 pb ibias b1}     # long stack from the ibias diode, about 10 nA
            {Mb2 1.2 20 1 b1 ibias b2}
            {Mb3 1.2 20 1 b2 ibias vss}
            {Mtu3 1.2 20 1 tu2 ibias vss}  # fast up tail, a copy of the Mb stack
            {Mtu2 1.2 20 1 tu1 ibias tu2}
            {Mtu1 1.2 20 1 tu ibias tu1}
            {Mu 0.5 14 1 du z tu}          # fast up pair, z side
        } {
            {= {nb tfh dn} vss {tf hi_b s} {hi vdd}}
            {Mbn 3 6 3 nb nb vss}          # nb diode, 1/6 um units like every tail
            {Mtf 1 6 1 tf nb vss}          # low-range tail, one unit
            {Mtfh 11 6 11 tfh nb vss}      # eleven more units in the high range
            {Mtfs 1 0.5 1 tf hi tfh}       # steers Mtfh into the pair, short for a small drop
            {Mtfd 1 0.5 1 vdd hi_b tfh}    # dumps Mtfh to vdd in the low range
            {Mnd1 1 8 1 dn dn vss}         # down mirror, long for matching
            {Mnd2 1 8 1 s dn vss}
        }
    }]
}

# Bias diodes, fine and fast down tails, the up mirror and the charge dummy's tail
proc servo::sources {} {
    return [lib::rows {
        {
            {= pb vdd tg {out w} {nb hi hi_b} {td tgh} vss}
            {Mbp 3 6 3 pb pb vdd}          # bias diode, 1/6 um units
            {Mbq 3 6 3 nb pb vdd}          # copy of Mbp into the nb diode
            {Mtg 1 6 1 tg pb vdd}          # low-range tail, one unit
            {Mtgh 11 6 11 tgh pb vdd}      # eleven more units in the high range
            {Mtgs 1 0.5 1 tg hi_b tgh}     # steers Mtgh into the pair
            {Mtgd 1 0.5 1 vss hi tgh}      # dumps Mtgh to vss in the low range
            {Mtd 3 6 3 td pb vdd}          # fast down tail, a copy of Mbp
        } {
            {= {dn tk} {z vdd} {td s bp} {hi_b sk2} du}
            {Md 0.5 14 1 dn z td}          # fast down pair, image of Mu
            {Mpu1 1 8 1 du du vdd}         # up mirror, long for matching
            {Mpu2 1 8 1 s du vdd}
            {Mk1 2 4 1 tk bp vdd}          # charge dummy tail, as the auxiliary tail
            {Mksw 2 0.5 1 tk hi_b sk2}
            {Mk2 4 4 2 sk2 bp vdd}
        }
    }]
}

# PRE-FILTER AND CLAMPS
# The pre-filter, Mcd and Mgd share a well on ref. Mk and Mcu each have
# their own well, on tk and s.
proc servo::prefilter {x y} {
    return [lib::group servo_filter pmos ref $x $y [lib::rows {
        {
            {Mf1 0.5 60 1 z vc f1}         # triode on vc, three with Cf set 7.5 kHz at tt
            {Mf2 0.5 60 1 f1 vc f2}
        } {
            {Mf3 0.5 60 1 f2 vc zf}
            {Mcd 0.5 13 1 s s ref}         # clamp, holds s within about 0.5 V of ref
            {Mgd 2 1 1 dn ref dn}          # leakage dummy, its GIDL into dn balances 125 C
        }
    }]]
}

proc servo::draw {x y} {
    set charge [lib::group servo_charge pmos tk $x $y [lib::rows {
        {{Mk 36 3 4 vss s tk}}             # copy of the auxiliary pair's s side, charge cancels
    }]]
    set x [expr {[lindex $charge 2] + 3.8}]
    set clamp [lib::group servo_clamp pmos s $x $y [lib::rows {
        {{Mcu 0.5 13 1 ref ref s}}         # clamp, the other way
    }]]
    return [list $x $y [lindex $clamp 2] [lindex $charge 3]]
}
