# The kit rc needs PDK to load its DRC and menu add-ons.
if {![info exists env(PDK)]} {set env(PDK) ihp-sg13g2}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# PROJECT SYMBOLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
