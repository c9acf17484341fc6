namespace eval buf {}

# BUFFER
proc buf::sink {} {
    return {Mn 6.8 2 2 w z vss}        ;# common source, about 220 uA at tt with the gate at ref
}

proc buf::load {} {
    return {Mp 28 2 4 w w vdd}         ;# diode load, gain near -1
}
