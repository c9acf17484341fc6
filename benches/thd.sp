* thicap thd: harmonic distortion at 10 kHz, 20 mVpp input, low range

.include netlist/thicap.spice

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0
Vref refsrc 0 'vdd/2'
Rref refsrc ref 100

* LOW RANGE
* The input amplitude and its DC offset from mid-supply can be set with
* --at amp_vpp=VALUE or dc_in=VALUE, because the .param that signoff appends
* after the deck wins.
.param amp_vpp=20m
.param dc_in=0
Vin src 0 dc 'vdd/2+dc_in' sin('vdd/2+dc_in' 'amp_vpp/2' 10k)
Rs src in 1k
Ib vdd ib 10u
Vr rg 0 0
Rr rg range 1k
Cl out 0 2p
Xdut in out ref ib range vdd vss thicap

.control
save out

* SETTLE, THEN FIVE PERIODS
* Points are kept from 100 us on. The step is capped at 50 ns, 200 points in
* a period of the tenth harmonic. Caps of 10, 25 and 50 ns gave the same THD
* to 0.001 dB at ff_cold, and 50 ns runs three times faster.
let f0 = 10k
let periods = 5
let tstep = 50n
let tstart = 100u
let tstop = tstart + periods/f0
tran $&tstep $&tstop $&tstart $&tstep
let ok = 0
let ok = length(time) gt 1000
if ok eq 0
  echo thd_low_error = transient failed
  quit 1
end
linearize v(out)

* DFT AT EACH HARMONIC
* The last point repeats the first period's start, so it is weighted out.
let npoints = length(time)
let weight = unitvec(npoints)
let weight[npoints-1] = 0
let vout = (v(out) - mean(v(out))) * weight
let phase0 = 2*pi*f0*(time - time[0])
let scale = 2*npoints/(npoints-1)
let harm = vector(11)
let k = 1
while k le 10
  let re = scale*mean(vout*cos(k*phase0))
  let im = scale*mean(vout*sin(k*phase0))
  let harm[k] = sqrt(re*re + im*im)
  let k = k + 1
end

* THD, HARMONICS 2 TO 10
let fund = harm[1]
let ok = 0
let ok = fund gt 5m
if ok eq 0
  echo thd_low_error = fundamental too small
  quit 1
end
let power = 0
let k = 2
while k le 10
  let power = power + harm[k]*harm[k]
  let k = k + 1
end
let thd_low_dbc = 10*log10(power) - 20*log10(fund)
let thd_low_hd2_dbc = 20*log10(harm[2]/fund)
let thd_low_hd3_dbc = 20*log10(harm[3]/fund)
let thd_low_fund_mv = 1000*fund
print thd_low_dbc thd_low_hd2_dbc thd_low_hd3_dbc thd_low_fund_mv
.endc
.end
