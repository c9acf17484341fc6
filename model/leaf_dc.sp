* thicap model leaf cells with input DC: the cubic of the multiplier 100 mV either side of ref, in one range

* RANGE
* The bench runs this deck once a range and sets highrange to 1 for the high
* range. With both ranges and the other leaf runs in one deck, the operating
* points with input DC failed at ss_cold, and a 0.25 mV sweep fell back to a
* transient operating point at every step.
.param highrange=0

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0
Vref refsrc 0 'vdd/2'

* SERVO CLOSED
* Each copy holds the multiplier cells wired as in thicap_loop, with the
* drawn z capacitor (30 by 30 um to ref) and without R1 and C. The closed
* copies have their servo output on g and find the servo's operating point,
* one at each level of input DC. Moving one copy from +100 to -100 mV between
* operating points failed to converge with the pre-filtered servo.
Ibcl vdd ibcl 10u
Rrefcl refsrc refcl 100
Vrcl rgcl 0 'vdd*highrange'
Rrcl rgcl rangecl 1k
Vpcl pcl refcl dc 0.1
Xgmcl pcl refcl zcl scl bpcl hicl hibcl vdd vss thicap_gm
Xrtricl zcl refcl vccl hicl hibcl vdd vss thicap_rtri
XCzcl zcl refcl cap_cmim w=30u l=30u m=1
Xbufcl zcl wcl vdd vss thicap_buf
Xbiascl ibcl refcl rangecl bpcl vccl hicl hibcl vdd vss thicap_bias
Xservocl zcl refcl scl ibcl bpcl vccl hicl hibcl vdd vss thicap_servo

Ibcm vdd ibcm 10u
Rrefcm refsrc refcm 100
Vrcm rgcm 0 'vdd*highrange'
Rrcm rgcm rangecm 1k
Vpcm pcm refcm dc -0.1
Xgmcm pcm refcm zcm scm bpcm hicm hibcm vdd vss thicap_gm
Xrtricm zcm refcm vccm hicm hibcm vdd vss thicap_rtri
XCzcm zcm refcm cap_cmim w=30u l=30u m=1
Xbufcm zcm wcm vdd vss thicap_buf
Xbiascm ibcm refcm rangecm bpcm vccm hicm hibcm vdd vss thicap_bias
Xservocm zcm refcm scm ibcm bpcm vccm hicm hibcm vdd vss thicap_servo

* The closed copies start from their settled state, z and the pre-filter at
* ref and s at the input's DC, as in the ac bench.
.nodeset v(zcl)={vdd/2} v(xservocl.zf)={vdd/2} v(scl)={vdd/2+0.1}
.nodeset v(zcm)={vdd/2} v(xservocm.zf)={vdd/2} v(scm)={vdd/2-0.1}

* SERVO HELD
* Cw is the estimated wire load of out and p that the schematic carries, so
* that it joins C_x.
Ibl vdd ibl 10u
Rrefl refsrc refl 100
Vrl rgl 0 'vdd*highrange'
Rrl rgl rangel 1k
Vxl pl refl dc 0
Vgl gl 0 dc 0
Xgml pl refl zl gl bpl hil hibl vdd vss thicap_gm
Cwl pl vss 80f
Xrtril zl refl vcl hil hibl vdd vss thicap_rtri
XCzl zl refl cap_cmim w=30u l=30u m=1
Xbufl zl wl vdd vss thicap_buf
Xbiasl ibl refl rangel bpl vcl hil hibl vdd vss thicap_bias
Xservol zl refl gl ibl bpl vcl hil hibl vdd vss thicap_servo

.control
save all

* MULTIPLIER WITH INPUT DC
* With 100 mV on the input either way, the servo sets g so that z sits at
* ref again, and both pairs then run unbalanced. The held copy takes that g
* and its cubic is fitted about the level, as about 0 in the other leaf deck.
op
let settled_plus = abs(v(zcl) - v(refcl)) lt 0.2
let settled_minus = abs(v(zcm) - v(refcm)) lt 0.2
let gate_plus = v(scl)
let gate_minus = v(scm)
set settled_plus = "$&settled_plus"
set settled_minus = "$&settled_minus"
set gate_plus = "$&gate_plus"
set gate_minus = "$&gate_minus"
foreach level 0.1 -0.1
  if $level gt 0
    set settled = $settled_plus
    set gate = $gate_plus
  else
    set settled = $settled_minus
    set gate = $gate_minus
  end
  if $settled eq 0
    echo leaf_error = servo did not settle z with input DC $level
    quit 1
  end
  alter vgl dc = $gate
* Input at the level before the op: with the gate set for 100 mV and the
* input still at ref, z sat far off and Newton fell back to a transient
* operating point at tt.
  alter vxl dc = $level
  op
  let start = $level - 20m
  let stop = $level + 20m
  dc Vxl $&start $&stop 0.5m
  let x = v(pl) - v(refl) - $level
  let npoints = length(x)
  let mid = floor(npoints/2)
  let ok = 0
  let ok = (npoints eq 81) and (abs(x[mid]) lt 1u)
  if ok eq 0
    echo leaf_error = fit sweep grid with input DC $level
    quit 1
  end
  let y = v(wl)[mid] - v(wl)
  let s2 = mean(x^2)
  let s4 = mean(x^4)
  let s6 = mean(x^6)
  let b1 = mean(x*y)
  let b2 = mean(x^2*y)
  let b3 = mean(x^3*y)
  let det = s2*s6 - s4*s4
  let c1 = (b1*s6 - b3*s4)/det
  let c2 = b2/s4
  let c3 = (s2*b3 - s4*b1)/det
  if $level gt 0
    let a1p = c1
    let a2p = c2
    let a3p = c3
    print a1p a2p a3p
  else
    let a1m = c1
    let a2m = c2
    let a3m = c3
    print a1m a2m a3m
  end
end
.endc
.end
