* thicap supply: z against ref through a -0.3 V and a +0.3 V supply step with 1 us edges, both ranges

.include netlist/thicap.spice

* SUPPLIES
* ref and the input follow vdd/2, as a divider on the same supply would.
Vdd vdd 0 pwl(0 'vdd' 50u 'vdd' 51u 'vdd-0.3' 150u 'vdd-0.3' 151u 'vdd')
Vss vss 0 0
Ehalf half 0 vdd 0 0.5
Vbias vddb 0 'vdd'

* LOW RANGE
Rsl half inl 1k
Ibl vddb ibl 10u
Rrl vss rangel 1k
Cll outl 0 2p
Rrefl half refl 100
Xlow inl outl refl ibl rangel vdd vss thicap

* HIGH RANGE
Rsh half inh 1k
Ibh vddb ibh 10u
Rrh vdd rangeh 1k
Clh outh 0 2p
Rrefh half refh 100
Xhigh inh outh refh ibh rangeh vdd vss thicap

.control
save refl refh xlow.xloop.z xhigh.xloop.z
tran 20n 250u 0 0.2u
let elow = 1000*(v(xlow.xloop.z) - v(refl))
let ehigh = 1000*(v(xhigh.xloop.z) - v(refh))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata zsettle.txt elow ehigh
.endc
.end
