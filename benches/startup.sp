* thicap startup: z against ref after the supply, ref and ibias ramp from zero, both ranges, and with 100 mV of input DC

.include netlist/thicap.spice

* SUPPLIES FROM ZERO
* Every node starts at 0 V (uic), and vdd, ref, the input, ibias and the
* high-range pin ramp together in 10 us.
Vdd vdd 0 pwl(0 0 10u 'vdd')
Vss vss 0 0
Vref refsrc 0 pwl(0 0 10u 'vdd/2')
Vmid mid 0 pwl(0 0 10u 'vdd/2')
Vbias vddb 0 pwl(0 0 10u 'vdd')

* LOW RANGE
Rsl mid inl 1k
Ibl vddb ibl pwl(0 0 10u 10u)
Vrl rgl 0 0
Rrl rgl rangel 1k
Cll outl 0 2p
Rrefl refsrc refl 100
Xlow inl outl refl ibl rangel vdd vss thicap

* HIGH RANGE
Rsh mid inh 1k
Ibh vddb ibh pwl(0 0 10u 10u)
Rrh vdd rangeh 1k
Clh outh 0 2p
Rrefh refsrc refh 100
Xhigh inh outh refh ibh rangeh vdd vss thicap

* LOW RANGE, INPUT 100 MV ABOVE AND BELOW REF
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
save refl refh refp refm xlow.xloop.z xhigh.xloop.z xplus.xloop.z xminus.xloop.z
tran 100n 2m 0 1u uic
let elow = 1000*(v(xlow.xloop.z) - v(refl))
let ehigh = 1000*(v(xhigh.xloop.z) - v(refh))
let eplus = 1000*(v(xplus.xloop.z) - v(refp))
let eminus = 1000*(v(xminus.xloop.z) - v(refm))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata zsettle.txt elow ehigh eplus eminus
.endc
.end
