* thicap top level
* Hand-written. The five leaf cells come from the xschem schematics in xschem/.

.subckt thicap in out ref ibias range vdd vss
Xloop in out out s s ref ibias range vdd vss thicap_loop
.ends thicap

* Both loops with their breaking points brought out, so that the stability
* testbench can open them: p is the transconductor gate (thicap ties it to
* out) and g the servo's injector gate (tied to the servo output s).
.subckt thicap_loop in out p s g ref ibias range vdd vss

* FILTER
* 20 kOhm with 1 kOhm source and 10 pF x (1 + b) gives the pole
XR1 in out vss rppd w=1u l=77.5u b=0 m=1
* 10 pF, top plate on the filter node
XC out w cap_cmim w=81.6u l=81.6u m=1
* z pole near 1.3 MHz at tt for the low-range margin
XCz z vss cap_cmim w=25u l=25u m=1

* BLOCKS
Xgm p ref z bp hi hi_b vdd vss thicap_gm
Xrtri z ref vc hi hi_b vdd vss thicap_rtri
Xbuf z w vdd vss thicap_buf
Xbias ibias ref range bp vc hi hi_b vdd vss thicap_bias
Xservo z ref s g ibias vdd vss thicap_servo

* ESTIMATED WIRE LOADS
* Removed once the core is drawn and extracted.
Cwin in vss 20f
Cwout out vss 60f
Cwp p vss 20f
Cwz z vss 30f
Cww w vss 80f
Cwvc vc vss 20f
Cwbp bp vss 20f
Cwref ref vss 40f
.ends thicap_loop
