* thicap offset servo, hand-written
* The fine pairs sit behind a pre-filter and set the loop gain, steered with
* the range. The fast pairs see z itself and act only beyond about 0.2 V.

.subckt thicap_servo z ref s ibias bp vc hi hi_b vdd vss

* PRE-FILTER
* Three triode PMOS on vc, the multiplier's own gate voltage, so that the
* corner follows the triode over the corners. With Cf the corner is near
* 7.5 kHz at tt. Bulk on ref, where both ends sit. Three devices of 60 um
* fit the block's width.
XMf1 z vc f1 ref sg13_hv_pmos w=0.5u l=60u ng=1 m=1
XMf2 f1 vc f2 ref sg13_hv_pmos w=0.5u l=60u ng=1 m=1
XMf3 f2 vc zf ref sg13_hv_pmos w=0.5u l=60u ng=1 m=1
* estimated wire loads of the inner nodes, which the drawn servo routes on
* Metal2 and Metal3; without them the nodes carry no capacitance of their own
* and ngspice stalled on them at range edges and in some operating points
Cwf1 f1 vss 10f
Cwf2 f2 vss 10f
* 30 x 30 um, about 1.9 pF: larger rings at power-up, smaller costs THD
XCf zf ref cap_cmim w=30u l=30u m=1

* LOCAL BIAS
* 10 nA from ibias through a long stack, then mirrored to both rails. The tail
* mismatch is the servo's offset, so every tail and bias device is 6 um long
* with 1 um fingers on both types, which also keeps narrow-width effects from
* unbalancing up against down.
XMb1 pb ibias b1 vss sg13_hv_nmos w=1.2u l=20u ng=1 m=1
XMb2 b1 ibias b2 vss sg13_hv_nmos w=1.2u l=20u ng=1 m=1
XMb3 b2 ibias vss vss sg13_hv_nmos w=1.2u l=20u ng=1 m=1
XMbp pb pb vdd vdd sg13_hv_pmos w=9u l=6u ng=9 m=1
XMbq nb pb vdd vdd sg13_hv_pmos w=9u l=6u ng=9 m=1
XMbn nb nb vss vss sg13_hv_nmos w=9u l=6u ng=9 m=1

* FINE UP: NMOS pair, zf against ref
* The zf device is 30 times weaker than the ref device, so at balance only a
* thirtieth of the tail flows to the mirror. Its current grows exponentially
* with zf until the whole tail flows, about 100 mV up, so large errors are
* limited by the tail. L = 12 um for matching.
XMfu du zf tf vss sg13_hv_nmos w=2u l=12u ng=1 m=1
XMfur vdd ref tf vss sg13_hv_nmos w=60u l=12u ng=30 m=1
* tail: 3 fingers (about 3.3 nA) in the low range, 33 more steered in by hi
* in the high range. The fine gain rises 12 times, the fast pairs' share does
* not, and the servo crosses over at nearly the same frequency in both ranges.
XMtf tf nb vss vss sg13_hv_nmos w=3u l=6u ng=3 m=1
XMtfh tfh nb vss vss sg13_hv_nmos w=33u l=6u ng=33 m=1
* steering switches: to the pair in the high range, to vdd in the low range,
* so that the extra tail never turns off and needs no time to start
XMtfs tf hi tfh vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMtfd vdd hi_b tfh vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1

* FINE DOWN: PMOS pair, the mirror image of the up pair, bulk at the source
XMfd dn zf tg tg sg13_hv_pmos w=2u l=12u ng=1 m=1
XMfdr vss ref tg tg sg13_hv_pmos w=60u l=12u ng=30 m=1
XMtg tg pb vdd vdd sg13_hv_pmos w=3u l=6u ng=3 m=1
XMtgh tgh pb vdd vdd sg13_hv_pmos w=33u l=6u ng=33 m=1
XMtgs tg hi_b tgh vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMtgd vss hi tgh vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* FAST UP: on z itself, exponential
* 10 nA tail from ibias; the 0.5/14 device against a 50/2 reference is off by
* a factor of 700 at balance, so it stays off until z is about 0.2 V above ref.
XMtu1 tu ibias tu1 vss sg13_hv_nmos w=1.2u l=20u ng=1 m=1
XMtu2 tu1 ibias tu2 vss sg13_hv_nmos w=1.2u l=20u ng=1 m=1
XMtu3 tu2 ibias vss vss sg13_hv_nmos w=1.2u l=20u ng=1 m=1
XMu du z tu vss sg13_hv_nmos w=0.5u l=14u ng=1 m=1
XMur vdd ref tu vss sg13_hv_nmos w=50u l=2u ng=5 m=1

* FAST DOWN: the PMOS image, 10 nA from pb
XMtd td pb vdd vdd sg13_hv_pmos w=9u l=6u ng=9 m=1
XMd dn z td td sg13_hv_pmos w=0.5u l=14u ng=1 m=1
XMdr vss ref td td sg13_hv_pmos w=50u l=2u ng=5 m=1

* MIRRORS INTO s
* 1/8 um: long for matching of the up against the down current
XMpu1 du du vdd vdd sg13_hv_pmos w=1u l=8u ng=1 m=1
XMpu2 s du vdd vdd sg13_hv_pmos w=1u l=8u ng=1 m=1
XMnd1 dn dn vss vss sg13_hv_nmos w=1u l=8u ng=1 m=1
XMnd2 s dn vss vss sg13_hv_nmos w=1u l=8u ng=1 m=1

* CLAMPS: diode-connected PMOS each way hold s within about 0.5 V of ref
XMcu ref ref s s sg13_hv_pmos w=0.5u l=13u ng=1 m=1
XMcd s s ref ref sg13_hv_pmos w=0.5u l=13u ng=1 m=1

* INTEGRATOR
* 55 x 55 um cap_cmim, about 4.5 pF: with the pairs' transconductance it sets
* the servo crossover near 1 to 2 kHz in both ranges
XCs s ref cap_cmim w=55u l=55u m=1

* CHARGE DUMMY
* The auxiliary pair's s-side device changes its current 3 times at a range
* change, and its gate charge with it. This copy, gate on s, steps its current
* the other way (high in the high range), so the two charges cancel.
XMk vss s tk tk sg13_hv_pmos w=36u l=3u ng=4 m=1
XMk1 tk bp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMk2 sk2 bp vdd vdd sg13_hv_pmos w=4u l=4u ng=2 m=1
XMksw tk hi_b sk2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* LEAKAGE DUMMY
* Held off, gate on ref above its drain and source on dn. At 125 C the NMOS
* pairs' standing currents outgrow the PMOS pairs', and z would sit 3.5 mV
* below ref at ff_hot. This device's gate-induced drain leakage into dn grows
* with temperature too and balances them. It is the PDK model's figure, so
* the offset at 125 C follows that model.
XMgd dn ref dn ref sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends thicap_servo
