* thicap startup seeds: z against ref after power-up from zero, low range, input DC 0 and 100 mV either way

.include netlist/thicap.spice

* SUPPLIES FROM ZERO
* Every node starts at 0 V (uic), and vdd, ref, the inputs and ibias ramp
* together in 10 us.
Vdd vdd 0 pwl(0 0 10u 'vdd')
Vss vss 0 0
Vref refsrc 0 pwl(0 0 10u 'vdd/2')
Vmid mid 0 pwl(0 0 10u 'vdd/2')
Vbias vddb 0 pwl(0 0 10u 'vdd')

* INPUT AT REF
Rsz mid inz 1k
Ibz vddb ibz pwl(0 0 10u 10u)
Rrz vss rangez 1k
Clz outz 0 2p
Rrefz refsrc refz 100
Xzero inz outz refz ibz rangez vdd vss thicap

* INPUT 100 MV ABOVE AND BELOW REF
Vdcp srcp mid dc 100m
Rsp srcp inp 1k
Ibp vddb ibp pwl(0 0 10u 10u)
Rrp vss rangep 1k
Clp outp 0 2p
Rrefp refsrc refp 100
Xplus inp outp refp ibp rangep vdd vss thicap

Vdcm srcm mid dc -100m
Rsm srcm inm 1k
Ibm vddb ibm pwl(0 0 10u 10u)
Rrm vss rangem 1k
Clm outm 0 2p
Rrefm refsrc refm 100
Xminus inm outm refm ibm rangem vdd vss thicap

.control
save refz refp refm xzero.xloop.z xplus.xloop.z xminus.xloop.z
tran 100n 1m 0 1u uic
let ezero = 1000*(v(xzero.xloop.z) - v(refz))
let eplus = 1000*(v(xplus.xloop.z) - v(refp))
let eminus = 1000*(v(xminus.xloop.z) - v(refm))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata zsettle.txt ezero eplus eminus
.endc
.end
