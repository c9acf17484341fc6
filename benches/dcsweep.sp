* thicap dcsweep: static transfer of the multiplier cells against the transconductor input, low range

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0
Vref refsrc 0 'vdd/2'
Rref refsrc ref 100
Ib vdd ibias 10u
Iba vdd ibiasa 10u
Rrefa refsrc refa 100
Vr rg 0 0
Rr rg range 1k

* MULTIPLIER CELLS, SERVO CLOSED
* Same wiring as thicap_loop without R1 and C. This copy only finds the servo
* output at x = 0. It has its own bias current and reference resistor, because
* sharing them would halve the bias of both copies.
Xgma refa refa za sa bpa hia hia_b vdd vss thicap_gm
Xrtria za refa vca hia hia_b vdd vss thicap_rtri
Xbufa za wa vdd vss thicap_buf
Xbiasa ibiasa refa range bpa vca hia hia_b vdd vss thicap_bias
Xservoa za refa sa ibiasa vdd vss thicap_servo

* MULTIPLIER CELLS, SERVO HELD
* The servo is far slower than the signal, so the swept copy holds the
* auxiliary pair's gate g at the closed-loop value instead of letting it null z.
Vx p ref dc 0
Vg g 0 dc 0
Xgm p ref z g bp hi hi_b vdd vss thicap_gm
Xrtri z ref vc hi hi_b vdd vss thicap_rtri
Xbuf z w vdd vss thicap_buf
Xbias ibias ref range bp vc hi hi_b vdd vss thicap_bias
Xservo z ref s ibias vdd vss thicap_servo

.control
save ref refa sa za p z w

* SERVO OPERATING POINT
op
let ok = 0
let ok = abs(v(za) - v(refa)) lt 0.2
if ok eq 0
  echo dcsweep_error = servo did not settle z
  quit 1
end
let gate = v(sa)
alter vg dc = $&gate
let z_offset_mv = 1000*(v(za) - v(refa))
print z_offset_mv

* CUBIC FIT OVER +-10 MV
* The grid is symmetric about 0, so the odd and even terms decouple and the
* normal equations are solved in closed form.
dc Vx -10m 10m 0.25m
let x = v(p) - v(ref)
let npoints = length(x)
let mid = floor(npoints/2)
let ok = 0
let ok = (npoints eq 81) and (abs(x[mid]) lt 1u)
if ok eq 0
  echo dcsweep_error = fit sweep grid
  quit 1
end
let y = v(w) - v(w)[mid]
let s2 = mean(x^2)
let s4 = mean(x^4)
let s6 = mean(x^6)
let b1 = mean(x*y)
let b2 = mean(x^2*y)
let b3 = mean(x^3*y)
let det = s2*s6 - s4*s4
let a1 = (b1*s6 - b3*s4)/det
let a2_per_v = b2/s4
let a3_per_v2 = (s2*b3 - s4*b1)/det
let fit = a1*x + a2_per_v*x^2 + a3_per_v2*x^3
let fit_residual_uv = 1e6*vecmax(abs(y - fit))
let w_offset_mv = 1000*(v(w)[mid] - v(ref)[mid])
print a1 a2_per_v a3_per_v2 fit_residual_uv w_offset_mv

* PINCH-OFF ON THE NEGATIVE SIDE
* The z gain first rises as x goes negative, while the triode leaves triode
* and its conductance drops, and only then falls. The sweep therefore runs
* well past -40 mV. Both the gain peak and the point where the gain has fallen
* to half its value at x = 0 are reported.
dc Vx -150m 40m 0.1m
let x = v(p) - v(ref)
let gain = deriv(v(z))
let mid = 1500
let ok = 0
let ok = abs(x[mid]) lt 1u
if ok eq 0
  echo dcsweep_error = pinch-off sweep grid
  quit 1
end
let zgain0 = gain[mid]
let half = zgain0/2
let peak = zgain0
let kpeak = mid
let khalf = -1
let k = mid
while k gt 1
  let k = k - 1
  if gain[k] gt peak
    let peak = gain[k]
    let kpeak = k
  end
  if gain[k] lt half
    let khalf = k
    break
  end
end
if khalf lt 0
  echo dcsweep_error = z gain stays above half down to -150 mV
  quit 1
end
let share = (gain[khalf+1] - half)/(gain[khalf+1] - gain[khalf])
let pinchoff_mv = 1000*(x[khalf+1] + share*(x[khalf] - x[khalf+1]))
let zgain_peak_mv = 1000*x[kpeak]
let zgain_peak_ratio = peak/zgain0
print pinchoff_mv zgain0 zgain_peak_mv zgain_peak_ratio
.endc
.end
