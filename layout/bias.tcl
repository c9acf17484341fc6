namespace eval bias {}

# BIAS GENERATOR
# Mirrors from ibias and the range inverters. The replica stands with the
# triode fingers, and its sink Ms is here.
proc bias::sinks {} {
    return [lib::rows {
        {Md 50 2 5 ibias ibias vss}    # ibias diode, five 2 uA units
        {Mm 40 2 4 bp ibias vss}       # four units, 8 uA into the bp diode
        {Ms 10 2 1 vc ibias vss}       # one-unit replica sink, wide to stay saturated near 0.2 V
        {In1 2 0.5 1 hi_b range vss}   # first inverter, range to hi_b
        {In2 1 0.5 1 hi hi_b vss}      # second inverter, hi_b to hi
    }]
}

proc bias::sources {} {
    return [lib::rows {
        {Mpd 8 4 4 bp bp vdd}          # bp diode for the tail sources
        {Ip1 0.6 2 1 hi_b range vdd}   # weak pull-up, slow hi_b rise for break-before-make
        {Ip2 2 0.5 1 hi hi_b vdd}      # second inverter
    }]
}
