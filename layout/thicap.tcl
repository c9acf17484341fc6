# Run from an empty work folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/thicap.tcl
# It writes thicap.gds and thicap.lef there. EXTBlock goes onto R1 afterwards
# (layout/extblock.py).

set here [file dirname [file normalize [info script]]]
foreach part {lib passives gm rtri buf bias servo} {
    source [file join $here $part.tcl]
}
units microns
file delete -force thicap.mag
load thicap

# SHARED SUBSTRATE
set sinks [lib::group sinks nmos vss 2.4 2.4 [concat \
    [servo::fine_up] \
    [list [lindex [servo::sinks] 1]] \
    [list [lindex [servo::sinks] 0]] \
    [list [concat [gm::mirror] [bias::sinks] [list [buf::sink] [lindex [servo::references] 0]] [rtri::switches]]]]]

# SHARED VDD WELL
set y [expr {[lindex $sinks 3] + 2.8}]
set sources [lib::group sources pmos vdd 2.4 $y [concat \
    [servo::fine_down] \
    [servo::sources] \
    [list [concat [gm::tails] [bias::sources] [list [buf::load] [lindex [servo::references] 1]]]]]]

# OWN WELLS
set y [expr {[lindex $sources 3] + 3.8}]
set gm [gm::draw 2.4 $y]
set x [expr {[lindex $gm 2] + 3.8}]
set triode [rtri::draw $x $y]
set x [expr {[lindex $triode 2] + 3.8}]
set filter [servo::draw $x $y]
passives::r1 159.0 2.0
set y [expr {[lindex $gm 3] + 3.8}]
set prefilter [servo::prefilter 2.4 $y]

# PLATES
# The carpet is lifted so that the gap between C's halves lies over the out
# and w slot of the shared vdd well.
set lift 0.55
proc up {y} {return [expr {$y + $::lift}]}
passives::plate C1 81.6 40.8 0.0 [up 0.0]      ;# top out, bottom w
passives::plate C2 81.6 40.8 0.0 [up 43.6]
passives::plate Cs 55.0 55.0 83.4 [up 29.4]    ;# top s, bottom ref
passives::plate Cvc 25.0 25.0 83.4 [up 0.0]    ;# top vc, bottom ref
passives::plate Cz 30.0 30.0 140.2 [up 54.4]   ;# top z, bottom ref
passives::plate Cf 30.0 30.0 140.2 [up 0.0]    ;# top zf, bottom ref

# w between C1 and C2, less a hole for the out island
lib::rect m5 0.0 [up 42.0] 43.9 [up 43.6]
lib::rect m5 46.1 [up 42.0] 82.8 [up 43.6]
lib::rect m6 35.0 [up 41.0] 55.0 [up 44.6]
passives::island out 45.0 [up 42.8] 45.0 [up 42.8]
passives::bottom w 10.0 [up 42.8]
passives::bottom w 30.0 [up 42.8]

# ref: Cvc to Cs, Cs to Cz and to Cf
lib::rect m5 83.4 [up 26.2] 109.6 [up 29.4]
lib::rect m5 139.6 [up 54.4] 140.2 [up 85.6]
lib::rect m5 139.6 [up 29.4] 140.2 [up 31.2]
passives::bottom ref 100.0 [up 27.8] 23.75

# ISLANDS
# In the corners beside Cs, Cvc, Cf and Cz, each on a track of its net or
# tapping one
passives::island s 125.0 12.75 125.0 [up 31.0]
passives::island vc 112.0 20.5 108.0 20.5
passives::island zf 150.0 37.85 150.0 [up 29.6]
passives::island z 160.0 53.0 160.0 [up 56.0] 18.55

# PROBED NODES
# Benches probe and nodeset these by their schematic names.
lib::name xloop/z m3 160.0 53.0
lib::name s m4 125.0 12.75
lib::name xloop/vc m4 112.0 20.5
lib::name xloop/xservo/zf m4 150.0 37.85

# SPINES
# Metal3 columns that join the row tracks of a net, each at an x where no
# tap of another net stands in the rows that it crosses
lib::spines bp 40.35 {47.35 49.85} 88.40 {19.85 49.85}
lib::spines d1 21.10 {17.90 64.35} 73.50 {17.90 65.65}
lib::spines dn 69.20 {37.20 84.20} 110.55 {11.45 37.20} 5.10 {37.20 46.05}
lib::spines du 70.30 {7.80 48.65} 113.55 {7.80 14.90}
lib::spines f2 35.90 {80.20 81.60}
lib::spines g2 108.58 {25.70 63.05}
lib::spines hi 126.72 {22.45 44.00} 103.45 {13.40 22.45} 92.30 {22.45 52.45}
lib::spines hi_b 124.24 {21.80 44.00} 107.33 {12.75 21.80} 94.24 {21.80 55.05} 44.25 {48.00 55.05}
lib::spines ibias 96.35 {14.25 19.20}
lib::spines nb 32.35 {11.45 44.00}
lib::spines out 43.20 {43.35 63.70} 162.25 {43.35 24.60}
lib::spines pb 4.40 {14.90 41.40}
lib::spines range 87.74 {21.15 54.40}
lib::spines ref 17.65 {33.10 35.90} 17.60 {3.70 6.50} 17.60 {6.50 9.30} 17.65 {35.90 39.25} \
    102.03 {56.35 64.35} 101.36 {64.35 83.55} 111.26 {64.35 83.55} 122.41 {63.70 83.55} \
    18.35 {9.30 33.10} 14.75 {39.25 65.00} 71.00 {35.90 65.00} 74.19 {65.00 83.55} \
    101.35 {23.75 56.35} 146.65 {23.75 63.05}
lib::spines s 66.35 {63.70 82.90} 123.39 {12.75 63.05} 141.04 {63.05 63.70} 38.10 {47.35 82.90} \
    118.25 {63.05 82.90}
lib::spines t 14.05 {50.50 63.05}
lib::spines ta 51.10 {53.10 63.05}
lib::spines td 129.00 {44.65 57.65} 20.35 {47.35 57.65}
lib::spines tf 29.35 {5.00 7.15} 29.35 {10.60 12.75} 29.35 {7.15 10.60}
lib::spines tg 30.05 {34.40 36.55} 30.05 {36.55 40.55} 45.85 {36.55 42.70}
lib::spines tk 113.15 {46.05 64.35}
lib::spines tu 138.35 {16.20 25.05}
lib::spines vc 3.00 {78.25 80.95} 116.20 {20.50 63.05} 99.20 {20.50 63.05} 95.50 {63.05 78.25}
lib::spines vdd 10.75 {38.60 42.05} 31.05 {46.70 51.15} 28.75 {42.05 46.70} 141.43 {4.35 9.95} \
    3.70 {32.45 38.60} 109.80 {5.85 13.40} 141.70 {24.40 32.45} 140.73 {9.95 24.40} \
    105.25 {13.40 32.45}
lib::spines vss 71.00 {15.55 17.25} 10.70 {8.65 12.10} 71.00 {12.10 15.55} 3.65 {3.05 8.65} \
    141.48 {33.75 39.90} 129.90 {35.25 45.30} 140.05 {17.25 33.75} 53.90 {17.25 35.25} \
    157.25 {17.25 25.25} 109.85 {35.25 57.00} 140.36 {39.90 63.70}
lib::spines w 104.30 {23.10 55.70} 30.35 {43.35 55.70}
lib::spines z 136.20 {15.55 18.55} 90.89 {64.35 63.70} 2.30 {46.70 78.90} 97.05 {18.55 63.70} \
    111.95 {18.55 63.70} 4.40 {65.65 78.90} 42.80 {65.65 64.35}
lib::spines zf 65.75 {7.80 37.85} 62.88 {37.85 82.25}

# PORTS
lib::port in 161.54 24.60 1
lib::port out 162.25 24.60 2
lib::port ref 16.93 3.70 3
lib::port ibias 4.35 14.25 4
lib::port range 87.74 21.15 5
lib::port vdd 141.43 4.35 6
lib::port vss 0.50 3.05 7

# GUARD RING
set top [expr {[lindex $prefilter 3] + 1.9}]
set ring [lib::ring p 0.5 0.5 170.9 $top]
lib::stack 0.5 0.5 1 3
lib::tap vss 0.5 0.5 @3.05

lib::route
select top cell
writeall force thicap
gds write thicap.gds

# ABSTRACT
# Magic sizes the LEF from its paint, but the GDS grows ThickGateOx 0.27 um
# (TGO.b) past the guard ring, the outermost thick-oxide active. The abstract
# is set to cover both, so that no thin-oxide neighbour is placed under it.
set tgo 0.27
set paint [select bbox]
set abstract [list \
    [expr {min([lindex $paint 0], [lindex $ring 0] - $tgo)}] \
    [expr {min([lindex $paint 1], [lindex $ring 1] - $tgo)}] \
    [expr {max([lindex $paint 2], [lindex $ring 2] + $tgo)}] \
    [expr {max([lindex $paint 3], [lindex $ring 3] + $tgo)}]]
property FIXED_BBOX $abstract
lef write thicap.lef -hide
quit -noprompt
