* thicap top level
* Hand-written. The five leaf cells come from the xschem schematics in xschem/.

.subckt thicap in out ref ibias range vdd vss
Xloop in out out s s ref ibias range vdd vss thicap_loop
.ends thicap

* Both loops with their breaking points brought out, so that the stability
* testbench can open them. p is the transconductor gate (thicap ties it to
* out) and g the auxiliary pair's gate (tied to the servo output s).
.subckt thicap_loop in out p s g ref ibias range vdd vss

* FILTER
* 20 kOhm with 1 kOhm source and 10 pF x (1 + b) gives the pole. Drawn as a
* serpentine of four segments, whose end contacts add about 1 %.
XR1a in r1a vss rppd w=1u l=19.38u b=0 m=1
XR1b r1a r1b vss rppd w=1u l=19.38u b=0 m=1
XR1c r1b r1c vss rppd w=1u l=19.38u b=0 m=1
XR1d r1c out vss rppd w=1u l=19.38u b=0 m=1
* 10 pF, top plate on the filter node, in two halves because one MIM may not
* exceed 5625 um2
XC1 out w cap_cmim w=81.6u l=40.8u m=1
XC2 out w cap_cmim w=81.6u l=40.8u m=1
* z pole near 1.1 MHz at tt (stability bench) for the low-range margin. It returns to ref,
* so that z follows ref through a supply step.
XCz z ref cap_cmim w=30u l=30u m=1

* BLOCKS
Xgm p ref z g bp hi hi_b vdd vss thicap_gm
Xrtri z ref vc hi hi_b vdd vss thicap_rtri
Xbuf z w vdd vss thicap_buf
Xbias ibias ref range bp vc hi hi_b vdd vss thicap_bias
Xservo z ref s ibias bp vc hi hi_b vdd vss thicap_servo

* ESTIMATED WIRE LOADS
* The drawn configuration compares and simulates the layout without them.
Cwin in vss 20f
Cwout out vss 60f
Cwp p vss 20f
Cwz z vss 30f
Cww w vss 80f
Cwvc vc vss 20f
Cwbp bp vss 20f
Cwref ref vss 40f
Cws s vss 20f
.ends thicap_loop
