* thicap rangedc: z against ref after range toggles with the input 40 mV above and below ref

.include netlist/thicap.spice

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0
Vbias vddb 0 'vdd'
Vref refsrc 0 'vdd/2'

* RANGE
* Low to high at 50 us, back to low at 250 us, from an operating point in
* which the servo already holds the input DC.
Vrange rangesrc 0 pwl(0 0 50u 0 50.02u 'vdd' 250u 'vdd' 250.02u 0)

* INPUT DC AT +40 MV
Vinp srcp 0 'vdd/2+40m'
Rsp srcp inp 1k
Ibp vddb ibp 10u
Rrp rangesrc rangep 1k
Clp outp 0 2p
Rrefp refsrc refp 100
Xplus inp outp refp ibp rangep vdd vss thicap

* INPUT DC AT -40 MV
Vinm srcm 0 'vdd/2-40m'
Rsm srcm inm 1k
Ibm vddb ibm 10u
Rrm rangesrc rangem 1k
Clm outm 0 2p
Rrefm refsrc refm 100
Xminus inm outm refm ibm rangem vdd vss thicap

.control
save refp refm xplus.xloop.z xminus.xloop.z
tran 20n 450u 0 0.1u
let eplus = 1000*(v(xplus.xloop.z) - v(refp))
let eminus = 1000*(v(xminus.xloop.z) - v(refm))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata zsettle.txt eplus eminus
.endc
.end
