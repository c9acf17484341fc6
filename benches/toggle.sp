* thicap toggle: settling after each range change, supply current in each range and the vc swing

.include netlist/thicap.spice

* SUPPLIES
* ibias has its own source, so the vdd source carries the IP supply current only.
Vdd vdd 0 'vdd'
Vss vss 0 0
Vbias vddb 0 'vdd'
Ibias vddb ibias 10u
Vref refsrc 0 'vdd/2'
Rref refsrc ref 100

* INPUT
Vin src 0 'vdd/2'
Rsrc src in 1k

* RANGE
* Low to high at 20 us, back to low at 100 us.
Vrange rangesrc 0 pwl(0 0 20u 0 20.02u 'vdd' 100u 'vdd' 100.02u 0)
Rrange rangesrc range 1k

* DUT
Cload out 0 2p
Xdut in out ref ibias range vdd vss thicap

.control
* meas output goes to /dev/null, because every "name = value" line in the log
* is read as a figure.
save out range vdd xdut.xloop.vc i(vdd)
tran 10n 180u 0 20n

* SETTLING
* Final is the output 60 us after the edge. It must hold within 0.1 mV over
* the last 10 us before that, otherwise the window is too short and no
* settling figure is printed.
let half = v(vdd)[0]/2
let settle = 0*vector(2) - 1
let k = 0
foreach direction rise fall
  let tmid = 0
  meas tran tmid when v(range)=$&half $direction=1 > /dev/null
  if tmid gt 0
    let tend = tmid + 60u
    let vfinal = 0
    meas tran vfinal find v(out) at=$&tend > /dev/null
    let error = abs(v(out) - vfinal)
    let window = (time ge tmid) * (time le tend)
    let tail = (time ge tend - 10u) * (time le tend)
    let drift = vecmax(error * tail)
    if vfinal gt 0 and drift lt 100u
      let tlast = vecmax((error gt 1m) * window * time)
      if tlast gt tmid
        let settle[k] = tlast - tmid
      else
        let settle[k] = 0
      end
    end
  end
  let k = k + 1
end

* SUPPLY CURRENT
* Quiet intervals at the end of each range, well after the settling.
let iddh = 0
let iddl = 0
meas tran iddh avg i(vdd) from=80u to=95u > /dev/null
meas tran iddl avg i(vdd) from=160u to=175u > /dev/null

* VC SWING
let vcmin = -1
let vcmax = -1
meas tran vcmin min v(xdut.xloop.vc) from=15u to=180u > /dev/null
meas tran vcmax max v(xdut.xloop.vc) from=15u to=180u > /dev/null

* FIGURES
if settle[0] ge 0
  let settle_to_high_us = settle[0]*1e6
  print settle_to_high_us
end
if settle[1] ge 0
  let settle_to_low_us = settle[1]*1e6
  print settle_to_low_us
end
if iddh lt 0
  let idd_high_ma = -iddh*1000
  print idd_high_ma
end
if iddl lt 0
  let idd_low_ma = -iddl*1000
  print idd_low_ma
end
if vcmin ge 0 and vcmax ge 0
  let vc_min_v = vcmin
  let vc_max_v = vcmax
  print vc_min_v
  print vc_max_v
end
.endc
.end
