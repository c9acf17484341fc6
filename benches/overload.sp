* thicap overload: z against ref after 5 ms of input at +150 mV and at -150 mV, both ranges

.include netlist/thicap.spice

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0
Vbias vddb 0 'vdd'
Vref refsrc 0 'vdd/2'
Vmid mid 0 'vdd/2'
Vrange rangesrc 0 0
Vrangeh rangehsrc 0 'vdd'

* OVERLOAD FROM 0.2 MS TO 5.2 MS
Vplus srcp mid pwl(0 0 200u 0 201u 150m 5200u 150m 5201u 0)
Rsp srcp inp 1k
Ibp vddb ibp 10u
Rrp rangesrc rangep 1k
Clp outp 0 2p
Rrefp refsrc refp 100
Xplus inp outp refp ibp rangep vdd vss thicap

Vminus srcm mid pwl(0 0 200u 0 201u -150m 5200u -150m 5201u 0)
Rsm srcm inm 1k
Ibm vddb ibm 10u
Rrm rangesrc rangem 1k
Clm outm 0 2p
Rrefm refsrc refm 100
Xminus inm outm refm ibm rangem vdd vss thicap

* HIGH RANGE
Rsph srcp inph 1k
Ibph vddb ibph 10u
Rrph rangehsrc rangeph 1k
Clph outph 0 2p
Rrefph refsrc refph 100
Xplush inph outph refph ibph rangeph vdd vss thicap

Rsmh srcm inmh 1k
Ibmh vddb ibmh 10u
Rrmh rangehsrc rangemh 1k
Clmh outmh 0 2p
Rrefmh refsrc refmh 100
Xminush inmh outmh refmh ibmh rangemh vdd vss thicap

.control
save refp refm refph refmh xplus.xloop.z xminus.xloop.z xplush.xloop.z xminush.xloop.z
tran 200n 7.2m 0 2u
let eplus = 1000*(v(xplus.xloop.z) - v(refp))
let eminus = 1000*(v(xminus.xloop.z) - v(refm))
let eplush = 1000*(v(xplush.xloop.z) - v(refph))
let eminush = 1000*(v(xminush.xloop.z) - v(refmh))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata zsettle.txt eplus eminus eplush eminush
.endc
.end
