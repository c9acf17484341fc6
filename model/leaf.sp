* thicap model leaf cells: transfer, z pole, input capacitance, buffer output resistance and servo detectors in both ranges

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0
Vref refsrc 0 'vdd/2'

* LOW RANGE, SERVO CLOSED
* Each copy holds the multiplier cells wired as in thicap_loop, with the
* drawn z capacitor (30 by 30 um to ref) and without R1 and C. The closed copy
* has its servo output on g and finds the servo's operating point.
Ibcl vdd ibcl 10u
Rrefcl refsrc refcl 100
Vrcl rgcl 0 0
Rrcl rgcl rangecl 1k
Vpcl pcl refcl dc 0
Xgmcl pcl refcl zcl scl bpcl hicl hibcl vdd vss thicap_gm
Xrtricl zcl refcl vccl hicl hibcl vdd vss thicap_rtri
XCzcl zcl refcl cap_cmim w=30u l=30u m=1
Xbufcl zcl wcl vdd vss thicap_buf
Xbiascl ibcl refcl rangecl bpcl vccl hicl hibcl vdd vss thicap_bias
Xservocl zcl refcl scl ibcl bpcl vccl hicl hibcl vdd vss thicap_servo

* LOW RANGE, SERVO HELD
* Cw is the estimated wire load of out and p that the schematic carries, so
* that it joins C_x.
Ibl vdd ibl 10u
Rrefl refsrc refl 100
Vrl rgl 0 0
Rrl rgl rangel 1k
Vxl pl refl dc 0 ac 1
Vgl gl 0 dc 0
Xgml pl refl zl gl bpl hil hibl vdd vss thicap_gm
Cwl pl vss 80f
Xrtril zl refl vcl hil hibl vdd vss thicap_rtri
XCzl zl refl cap_cmim w=30u l=30u m=1
Xbufl zl wl vdd vss thicap_buf
Xbiasl ibl refl rangel bpl vcl hil hibl vdd vss thicap_bias
Xservol zl refl gl ibl bpl vcl hil hibl vdd vss thicap_servo

* LOW RANGE, OUTPUT RESISTANCE
* Iw drives w with 1 A of ac, so v(w) is the buffer's output impedance.
Ibol vdd ibol 10u
Rrefol refsrc refol 100
Vrol rgol 0 0
Rrol rgol rangeol 1k
Vxol pol refol dc 0
Vgol gol 0 dc 0
Xgmol pol refol zol gol bpol hiol hibol vdd vss thicap_gm
Iwol 0 wol dc 0 ac 1
Xrtriol zol refol vcol hiol hibol vdd vss thicap_rtri
XCzol zol refol cap_cmim w=30u l=30u m=1
Xbufol zol wol vdd vss thicap_buf
Xbiasol ibol refol rangeol bpol vcol hiol hibol vdd vss thicap_bias
Xservool zol refol gol ibol bpol vcol hiol hibol vdd vss thicap_servo

* HIGH RANGE, SERVO CLOSED
Ibch vdd ibch 10u
Rrefch refsrc refch 100
Vrch rgch 0 'vdd'
Rrch rgch rangech 1k
Vpch pch refch dc 0
Xgmch pch refch zch sch bpch hich hibch vdd vss thicap_gm
Xrtrich zch refch vcch hich hibch vdd vss thicap_rtri
XCzch zch refch cap_cmim w=30u l=30u m=1
Xbufch zch wch vdd vss thicap_buf
Xbiasch ibch refch rangech bpch vcch hich hibch vdd vss thicap_bias
Xservoch zch refch sch ibch bpch vcch hich hibch vdd vss thicap_servo

* HIGH RANGE, SERVO HELD
Ibh vdd ibh 10u
Rrefh refsrc refh 100
Vrh rgh 0 'vdd'
Rrh rgh rangeh 1k
Vxh ph refh dc 0 ac 1
Vgh gh 0 dc 0
Xgmh ph refh zh gh bph hih hibh vdd vss thicap_gm
Cwh ph vss 80f
Xrtrih zh refh vch hih hibh vdd vss thicap_rtri
XCzh zh refh cap_cmim w=30u l=30u m=1
Xbufh zh wh vdd vss thicap_buf
Xbiash ibh refh rangeh bph vch hih hibh vdd vss thicap_bias
Xservoh zh refh gh ibh bph vch hih hibh vdd vss thicap_servo

* HIGH RANGE, OUTPUT RESISTANCE
Iboh vdd iboh 10u
Rrefoh refsrc refoh 100
Vroh rgoh 0 'vdd'
Rroh rgoh rangeoh 1k
Vxoh poh refoh dc 0
Vgoh goh 0 dc 0
Xgmoh poh refoh zoh goh bpoh hioh hiboh vdd vss thicap_gm
Iwoh 0 woh dc 0 ac 1
Xrtrioh zoh refoh vcoh hioh hiboh vdd vss thicap_rtri
XCzoh zoh refoh cap_cmim w=30u l=30u m=1
Xbufoh zoh woh vdd vss thicap_buf
Xbiasoh iboh refoh rangeoh bpoh vcoh hioh hiboh vdd vss thicap_bias
Xservooh zoh refoh goh iboh bpoh vcoh hioh hiboh vdd vss thicap_servo

* DETECTORS
* The servo cell alone in each range, with z forced from ref by Vzd and the
* pre-filter output zf forced to ref + e*(z - ref) + Vzfd. e = 1 sweeps both
* detector inputs together, e = 0 each on its own. Vtied ties the cell's
* inner node zf to zfd, where the control script can name it. The servo's
* output is held at the closed-loop gate voltage, as in the held copies. The
* ac source on zf gives the lag of the mirrors behind the fine pairs.
Ibdl vdd ibdl 10u
Rrefdl refsrc refdl 100
Vrdl rgdl 0 0
Rrdl rgdl rangedl 1k
Vzdl zdl refdl dc 0
Vgdl gdl 0 dc 0
Xbiasdl ibdl refdl rangedl bpdl vcdl hidl hibdl vdd vss thicap_bias
Xservodl zdl refdl gdl ibdl bpdl vcdl hidl hibdl vdd vss thicap_servo
Ezfdl ezfdl refdl zdl refdl 1
Vzfdl zfdl ezfdl dc 0 ac 1
Vtiedl xservodl.zf zfdl dc 0

Ibdh vdd ibdh 10u
Rrefdh refsrc refdh 100
Vrdh rgdh 0 'vdd'
Rrdh rgdh rangedh 1k
Vzdh zdh refdh dc 0
Vgdh gdh 0 dc 0
Xbiasdh ibdh refdh rangedh bpdh vcdh hidh hibdh vdd vss thicap_bias
Xservodh zdh refdh gdh ibdh bpdh vcdh hidh hibdh vdd vss thicap_servo
Ezfdh ezfdh refdh zdh refdh 1
Vzfdh zfdh ezfdh dc 0 ac 1
Vtiedh xservodh.zf zfdh dc 0

.control
save all

* SERVO OPERATING POINT
* Each held copy takes its auxiliary gate from the closed copy of its range,
* because the servo is far slower than anything measured here.
op
foreach r l h
  let ok = 0
  let ok = abs(v(zc$r) - v(refc$r)) lt 0.2
  if ok eq 0
    echo leaf_error = servo did not settle z in copy c$r
    quit 1
  end
  let gate = v(sc$r)
  alter vg$r dc = $&gate
  alter vgo$r dc = $&gate
  alter vgd$r dc = $&gate
end

* DC LEVELS AT x = 0
op
let w0_l = v(wl)
let w0_h = v(wh)
let ref_l = v(refl)
let ref_h = v(refh)
print w0_l w0_h ref_l ref_h

* CUBIC FIT OVER +-20 MV
* The grid is symmetric about 0, so the odd and even terms decouple and the
* normal equations are solved in closed form.
foreach r l h
  dc Vx$r -20m 20m 0.25m
  let x = v(p$r) - v(ref$r)
  let npoints = length(x)
  let mid = floor(npoints/2)
  let ok = 0
  let ok = (npoints eq 161) and (abs(x[mid]) lt 1u)
  if ok eq 0
    echo leaf_error = fit sweep grid in copy $r
    quit 1
  end
  let y = v(w$r)[mid] - v(w$r)
  let s2 = mean(x^2)
  let s4 = mean(x^4)
  let s6 = mean(x^6)
  let b1 = mean(x*y)
  let b2 = mean(x^2*y)
  let b3 = mean(x^3*y)
  let det = s2*s6 - s4*s4
  let a1_$r = (b1*s6 - b3*s4)/det
  let a2_$r = b2/s4
  let a3_$r = (s2*b3 - s4*b1)/det
  let fit = a1_$r*x + a2_$r*x^2 + a3_$r*x^3
  let residual_uv_$r = 1e6*vecmax(abs(y - fit))
  let zdev = v(z$r) - v(z$r)[mid]
  let bz1 = mean(x*zdev)
  let bz3 = mean(x^3*zdev)
  let gz_$r = (bz1*s6 - bz3*s4)/det
  print a1_$r a2_$r a3_$r residual_uv_$r gz_$r
end

* AUXILIARY INPUT
* The servo moves the auxiliary gate g. Its pull on w, against that of p,
* is the factor by which a servo step adds to x; the bench divides. Values
* pass between operating points in variables, because each op starts a new
* plot.
foreach r l h
  let gate = mean(v(g$r))
  let gate_low = gate - 10m
  let gate_high = gate + 10m
  set gate = "$&gate"
  set gate_low = "$&gate_low"
  set gate_high = "$&gate_high"
  alter vg$r dc = $gate_low
  op
  let gw_low_$r = v(w$r)
  print gw_low_$r
  alter vg$r dc = $gate_high
  op
  let gw_high_$r = v(w$r)
  print gw_high_$r
  alter vg$r dc = $gate
end

* DETECTOR LAW
* The current that the servo pushes into s is the current in the gate
* source. Each sweep goes to a file for the bench to split and resample:
* both inputs together, then z with zf at ref (fast detectors) and zf with z
* at ref (fine detectors). Each runs out from balance, first up and then
* down, because a sweep that began at either end fell back to a transient
* operating point at ss_cold or ff_cold.
set wr_singlescale
foreach r l h
  alter @ezfd{$r}[gain] = 1
  set wr_vecnames
  dc Vzd$r 0 0.3 5m
  let zdev = v(zd$r) - v(refd$r)
  let zfdev = v(zfd$r) - v(refd$r)
  let current = i(vgd$r)
  wrdata detector_both_{$r}.txt zdev zfdev current
  unset wr_vecnames
  set appendwrite
  dc Vzd$r 0 -0.3 -5m
  let zdev = v(zd$r) - v(refd$r)
  let zfdev = v(zfd$r) - v(refd$r)
  let current = i(vgd$r)
  wrdata detector_both_{$r}.txt zdev zfdev current
  unset appendwrite
  alter @ezfd{$r}[gain] = 0
  set wr_vecnames
  dc Vzd$r 0 0.3 5m
  let zdev = v(zd$r) - v(refd$r)
  let zfdev = v(zfd$r) - v(refd$r)
  let current = i(vgd$r)
  wrdata detector_fast_{$r}.txt zdev zfdev current
  unset wr_vecnames
  set appendwrite
  dc Vzd$r 0 -0.3 -5m
  let zdev = v(zd$r) - v(refd$r)
  let zfdev = v(zfd$r) - v(refd$r)
  let current = i(vgd$r)
  wrdata detector_fast_{$r}.txt zdev zfdev current
  unset appendwrite
  set wr_vecnames
  dc Vzfd$r 0 0.3 5m
  let zdev = v(zd$r) - v(refd$r)
  let zfdev = v(zfd$r) - v(refd$r)
  let current = i(vgd$r)
  wrdata detector_fine_{$r}.txt zdev zfdev current
  unset wr_vecnames
  set appendwrite
  dc Vzfd$r 0 -0.3 -5m
  let zdev = v(zd$r) - v(refd$r)
  let zfdev = v(zfd$r) - v(refd$r)
  let current = i(vgd$r)
  wrdata detector_fine_{$r}.txt zdev zfdev current
  unset appendwrite
end
set wr_vecnames

* SMALL-SIGNAL RESPONSE
* The z pole is where the transfer from p to w has fallen by 3 dB. The
* buffer's output resistance is read at 100 kHz, where the filter's pole
* current flows through it, and so is the capacitance from z into the held
* servo output, mostly the auxiliary pair's gate to drain. There the
* servo's own current is some fifty times smaller.
ac dec 50 1k 100meg
let k100 = 100
let ok = 0
let ok = abs(frequency[k100]/100k - 1) lt 1e-6
if ok eq 0
  echo leaf_error = ac grid
  quit 1
end
foreach r l h
  let gain = mag(v(w$r))
  let level = gain[0]/sqrt(2)
  let kz = -1
  let k = 1
  while k lt length(gain)
    if gain[k] lt level
      let kz = k
      break
    end
    let k = k + 1
  end
  if kz lt 0
    echo leaf_error = no z pole below 100 MHz in copy $r
    quit 1
  end
  let share = (gain[kz-1] - level)/(gain[kz-1] - gain[kz])
  let fz_$r = exp(ln(real(frequency[kz-1])) + share*ln(real(frequency[kz]/frequency[kz-1])))
  let a1ac_$r = gain[0]
  let cx_$r = abs(imag(i(vx$r)[k100]))/(2*pi*100k)
  let ro_$r = real(v(wo$r)[k100])
  let ro1k_$r = real(v(wo$r)[0])
  let czs_$r = imag(i(vg$r)[k100]/v(z$r)[k100])/(2*pi*100k)
  print fz_$r a1ac_$r cx_$r ro_$r ro1k_$r czs_$r
end

* PRE-FILTER AND MIRROR LAG
* The gain from z to the fine detectors' input zf, and the current into s
* per volt on zf, go to files, where the bench finds the pre-filter's pole
* and the mirrors' pole. z and zf stay at ref in the detector copies, as
* left by the last sweep.
foreach r l h
  let prefilter = mag(v(xservo{$r}.zf)/v(z$r))
  wrdata prefilter_{$r}.txt prefilter
  let admittance = i(vgd$r)/(v(zfd$r) - v(refd$r))
  let real_part = real(admittance)
  let imaginary_part = imag(admittance)
  wrdata mirror_{$r}.txt real_part imaginary_part
end

* SERVO NODE CAPACITANCE
* A second run excites the gate source of each output-resistance copy alone.
alter @iwol[acmag] = 0
alter @iwoh[acmag] = 0
alter @vgol[acmag] = 1
alter @vgoh[acmag] = 1
ac lin 1 1k 1k
foreach r l h
  let cs_$r = abs(imag(i(vgo$r)))/(2*pi*1k)
  print cs_$r
end
.endc
.end
