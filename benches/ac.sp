* thicap ac: pole, peaking, z offset and supply rejection in both ranges, and the low-range pole with 100 mV of input DC

.include netlist/thicap.spice

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0
Vref refsrc 0 'vdd/2'

* Each copy has its own 100 Ohm to the reference, because a shared one would
* couple their signal currents.

* LOW RANGE
Vinl srcl 0 dc 'vdd/2' ac 1
Rsl srcl inl 1k
Ibl vdd ibl 10u
Vrl rgl 0 0
Rrl rgl rangel 1k
Cll outl 0 2p
Rrefl refsrc refl 100
Xlow inl outl refl ibl rangel vdd vss thicap

* HIGH RANGE
Vinh srch 0 dc 'vdd/2' ac 1
Rsh srch inh 1k
Ibh vdd ibh 10u
Vrh rgh 0 'vdd'
Rrh rgh rangeh 1k
Clh outh 0 2p
Rrefh refsrc refh 100
Xhigh inh outh refh ibh rangeh vdd vss thicap

* LOW RANGE, INPUT DC AT THE ENDS OF ITS RANGE
Vinm srcm 0 dc 'vdd/2-100m' ac 1
Rsm srcm inm 1k
Ibm vdd ibm 10u
Vrm rgm 0 0
Rrm rgm rangem 1k
Clm outm 0 2p
Rrefm refsrc refm 100
Xlowm inm outm refm ibm rangem vdd vss thicap

Vinp srcp 0 dc 'vdd/2+100m' ac 1
Rsp srcp inp 1k
Ibp vdd ibp 10u
Vrp rgp 0 0
Rrp rgp rangep 1k
Clp outp 0 2p
Rrefp refsrc refp 100
Xlowp inp outp refp ibp rangep vdd vss thicap

* SUPPLY REJECTION, BOTH RANGES
* Each copy has a supply of its own that carries the ac signal, and feeds its
* ibias from it. The input, the range pin and ref are quiet, and ref has a
* source of its own, so the other copies' ref currents stay out of it.
Vddsl vddsl 0 dc 'vdd' ac 1
Vinsl srcsl 0 dc 'vdd/2'
Rssl srcsl insl 1k
Ibsl vddsl ibsl 10u
Vrsl rgsl 0 0
Rrsl rgsl rangesl 1k
Clsl outsl 0 2p
Vrefsl refsrcsl 0 'vdd/2'
Rrefsl refsrcsl refsl 100
Xsupl insl outsl refsl ibsl rangesl vddsl vss thicap

Vddsh vddsh 0 dc 'vdd' ac 1
Vinsh srcsh 0 dc 'vdd/2'
Rssh srcsh insh 1k
Ibsh vddsh ibsh 10u
Vrsh rgsh 0 'vdd'
Rrsh rgsh rangesh 1k
Clsh outsh 0 2p
Vrefsh refsrcsh 0 'vdd/2'
Rrefsh refsrcsh refsh 100
Xsuph insh outsh refsh ibsh rangesh vddsh vss thicap

* OPERATING POINT
* On some mismatch draws at ss_cold Newton misses the settled servo, and
* ngspice's transient fallback then leaves z hundreds of millivolts off. The
* settled state is z and the pre-filter at ref and s at the input's DC.
.nodeset v(xlow.xloop.z)={vdd/2} v(xlow.xloop.xservo.zf)={vdd/2} v(xlow.s)={vdd/2}
.nodeset v(xhigh.xloop.z)={vdd/2} v(xhigh.xloop.xservo.zf)={vdd/2} v(xhigh.s)={vdd/2}
.nodeset v(xlowm.xloop.z)={vdd/2} v(xlowm.xloop.xservo.zf)={vdd/2} v(xlowm.s)={vdd/2-0.1}
.nodeset v(xlowp.xloop.z)={vdd/2} v(xlowp.xloop.xservo.zf)={vdd/2} v(xlowp.s)={vdd/2+0.1}
.nodeset v(xsupl.xloop.z)={vdd/2} v(xsupl.xloop.xservo.zf)={vdd/2} v(xsupl.s)={vdd/2}
.nodeset v(xsuph.xloop.z)={vdd/2} v(xsuph.xloop.xservo.zf)={vdd/2} v(xsuph.s)={vdd/2}

.control
save outl outh outm outp refl refh refm refp xlow.xloop.z xhigh.xloop.z xlowm.xloop.z xlowp.xloop.z outsl outsh
op
let zoff_low_mv = 1000*(v(xlow.xloop.z)-v(refl))
let zoff_high_mv = 1000*(v(xhigh.xloop.z)-v(refh))
let zoff_low_dcm100_mv = 1000*(v(xlowm.xloop.z)-v(refm))
let zoff_low_dcp100_mv = 1000*(v(xlowp.xloop.z)-v(refp))
print zoff_low_mv zoff_high_mv zoff_low_dcm100_mv zoff_low_dcp100_mv

ac dec 100 1k 100meg
let gl = db(v(outl))
let gh = db(v(outh))
let gm = db(v(outm))
let gp = db(v(outp))
meas ac fl when gl=-3.0103 > /dev/null
meas ac fh when gh=-3.0103 > /dev/null
meas ac fm when gm=-3.0103 > /dev/null
meas ac fp when gp=-3.0103 > /dev/null
meas ac pkl max gl > /dev/null
let gl0 = gl[0]
let gh0 = gh[0]
meas ac pkh max gh > /dev/null
let f3db_low_khz = fl/1000
let f3db_high_khz = fh/1000
let f3db_low_dcm100_khz = fm/1000
let f3db_low_dcp100_khz = fp/1000
let peaking_low_db = pkl - gl0
let peaking_high_db = pkh - gh0
print f3db_low_khz f3db_high_khz f3db_low_dcm100_khz f3db_low_dcp100_khz peaking_low_db peaking_high_db

* STOPBAND
* Above the z pole the multiplier fades and the buffer's output resistance,
* in series with C, sets a floor on the response, so its highest point from
* ten times the nominal pole up to 100 MHz is printed for the datasheet.
meas ac sbl max gl from=1meg to=100meg > /dev/null
meas ac sbh max gh from=4meg to=100meg > /dev/null
let stopband_low_db = sbl
let stopband_high_db = sbh
print stopband_low_db stopband_high_db
meas ac g1l find gl at=1meg > /dev/null
meas ac g10l find gl at=10meg > /dev/null
meas ac g1h find gh at=1meg > /dev/null
meas ac g10h find gh at=10meg > /dev/null
let stop_low_1meg_db = g1l
let stop_low_10meg_db = g10l
* The sweep ends at 100 MHz, where a measure finds nothing, so the last
* point is read directly.
let last = length(gl) - 1
let stop_low_100meg_db = gl[last]
let stop_high_1meg_db = g1h
let stop_high_10meg_db = g10h
let stop_high_100meg_db = gh[last]
print stop_low_1meg_db stop_low_10meg_db stop_low_100meg_db stop_high_1meg_db stop_high_10meg_db stop_high_100meg_db

* SUPPLY REJECTION
* Gain from vdd to out. The sweep starts at 1 kHz, where a measure finds
* nothing, so the first point is read directly.
let psl = db(v(outsl))
let psh = db(v(outsh))
meas ac p100kl find psl at=100k > /dev/null
meas ac p1ml find psl at=1meg > /dev/null
meas ac pwl max psl from=1meg to=100meg > /dev/null
meas ac p100kh find psh at=100k > /dev/null
meas ac p1mh find psh at=1meg > /dev/null
meas ac pwh max psh from=1meg to=100meg > /dev/null
let psr_low_1k_db = psl[0]
let psr_low_100k_db = p100kl
let psr_low_1meg_db = p1ml
let psr_low_worst_db = pwl
let psr_high_1k_db = psh[0]
let psr_high_100k_db = p100kh
let psr_high_1meg_db = p1mh
let psr_high_worst_db = pwh
print psr_low_1k_db psr_low_100k_db psr_low_1meg_db psr_low_worst_db
print psr_high_1k_db psr_high_100k_db psr_high_1meg_db psr_high_worst_db

* RESPONSE FOR THE DATASHEET PLOT
let freq = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata response.txt freq gl gh
.endc
.end
