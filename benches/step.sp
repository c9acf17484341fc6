* thicap step: pole from 1 mV steps and overshoot from 20 mV steps, low range then high range in one run, and the low-range pole from .ac

.include netlist/thicap.spice

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0
Vbias vddb 0 'vdd'
Ibias vddb ibias 10u
Vref refsrc 0 'vdd/2'
Rref refsrc ref 100

* INPUT
* Offset steps about mid-supply in each range: +1 mV and back for the pole,
* then +20 mV and back for the overshoot. The 20 mV steps get 500 us each,
* because the offset servo adds a tail of about 1 % with a time constant near
* 120 us, and the peak must be taken against the final value after it.
Vmid mid 0 dc 'vdd/2' ac 1
Vstep src mid pwl(0 0
+ 30u 0 30.01u 1m 55u 1m 55.01u 0
+ 80u 0 80.01u 20m 580u 20m 580.01u 0
+ 1130u 0 1130.01u 1m 1155u 1m 1155.01u 0
+ 1180u 0 1180.01u 20m 1680u 20m 1680.01u 0)
Rsrc src in 1k

* RANGE
Vrange rangesrc 0 pwl(0 0 1080u 0 1080.02u 'vdd')
Rrange rangesrc range 1k

* DUT
Cload out 0 2p
Xdut in out ref ibias range vdd vss thicap

.control
* meas output goes to /dev/null, because every "name = value" line in the log
* is read as a figure.
save out
tran 10n 2180u 0 20n

* POLE
* Each edge is measured between levels taken from the settled output before
* the edge and 24 us after it. The edge is dropped if the output still moves
* by 1 % of the step over the last 4 us. A failed meas leaves its vector at
* the value set just before it, so every result is reset and checked.
let pole = 0*vector(4)
let k = 0
foreach edge 30u 55u 1130u 1155u
  let ts = $edge
  let t0 = $edge - 100n
  let tm = $edge + 20u
  let t1 = $edge + 24u
  let va = 0
  let vm = 0
  let vb = 0
  let trise = 0
  meas tran va find v(out) at=$&t0 > /dev/null
  meas tran vm find v(out) at=$&tm > /dev/null
  meas tran vb find v(out) at=$&t1 > /dev/null
  let step = abs(vb - va)
  let drift = abs(vb - vm)
  if step gt 0.5m and step lt 1.5m and drift lt 10u
    let l10 = va + 0.1*(vb - va)
    let l90 = va + 0.9*(vb - va)
    meas tran trise trig v(out) val=$&l10 cross=1 td=$&ts targ v(out) val=$&l90 cross=1 td=$&ts > /dev/null
    if trise gt 0
      let pole[k] = ln(9)/(2*pi*trise)
    end
  end
  let k = k + 1
end

* OVERSHOOT
* Both edges of the 20 mV step are measured and the larger overshoot is kept.
* The final value is taken 490 us after the edge and must agree within 1 % of
* the step with the value 90 us earlier.
let over = 0*vector(4) - 1
let k = 0
foreach edge 80u 580u 1180u 1680u
  let ts = $edge
  let t0 = $edge - 100n
  let tm = $edge + 400u
  let t1 = $edge + 490u
  let va = 0
  let vm = 0
  let vb = 0
  let peak = 0
  meas tran va find v(out) at=$&t0 > /dev/null
  meas tran vm find v(out) at=$&tm > /dev/null
  meas tran vb find v(out) at=$&t1 > /dev/null
  let step = abs(vb - va)
  let drift = abs(vb - vm)
  if step gt 10m and step lt 30m and drift lt 200u
    if vb gt va
      meas tran peak max v(out) from=$&ts to=$&t1 > /dev/null
    else
      meas tran peak min v(out) from=$&ts to=$&t1 > /dev/null
    end
    if peak ne 0
      let over[k] = 100*(peak - vb)/(vb - va)
      * Clamp with le, because a flat edge gives -0, which would print as negative.
      if over[k] le 0
        let over[k] = 0
      end
    end
  end
  let k = k + 1
end

* FIGURES
* A figure is printed only when every edge behind it was measured.
if pole[0] gt 0 and pole[1] gt 0
  let pole_low_khz = (pole[0] + pole[1])/2000
  print pole_low_khz
end
if pole[2] gt 0 and pole[3] gt 0
  let pole_high_khz = (pole[2] + pole[3])/2000
  print pole_high_khz
end
if over[0] ge 0 and over[1] ge 0
  let overshoot_low_pct = max(over[0], over[1])
  print overshoot_low_pct
end
if over[2] ge 0 and over[3] ge 0
  let overshoot_high_pct = max(over[2], over[3])
  print overshoot_high_pct
end

* SMALL-SIGNAL POLE, LOW RANGE
* The .ac runs at the operating point, where the range pin is still low. The
* step pole is passed on as a variable, because the tran vectors are out of
* reach once the ac plot is current.
let steplow = 0
if pole[0] gt 0 and pole[1] gt 0
  let steplow = pole_low_khz
end
set steplow = $&steplow
ac dec 100 1k 10meg
let gain = mag(v(out))
let fac = 0
meas ac fac when gain=0.70710678 > /dev/null
if fac gt 0
  let pole_low_ac_khz = fac/1000
  print pole_low_ac_khz
  if $steplow gt 0
    let pole_low_err_pct = 100*($steplow/pole_low_ac_khz - 1)
    print pole_low_err_pct
  end
end
.endc
.end
