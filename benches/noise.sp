* thicap noise: output noise from 1 kHz to 1 MHz, low range

.include netlist/thicap.spice

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0
Vref refsrc 0 'vdd/2'
Rref refsrc ref 100

* LOW RANGE
Vin src 0 dc 'vdd/2' ac 1
Rs src in 1k
Ib vdd ib 10u
Vr rg 0 0
Rr rg range 1k
Cl out 0 2p
Xdut in out ref ib range vdd vss thicap

.control
* NOISE
* Keep the default sparse solver here, because KLU returns wrong .noise results.
noise v(out) Vin dec 50 1k 1meg

* TRAPEZOID OVER THE SPECTRUM
setplot noise1
let npoints = length(frequency)
let ok = 0
let ok = npoints gt 100
if ok eq 0
  echo noise_low_error = noise analysis failed
  quit 1
end
let density = onoise_spectrum
let ok = 0
let ok = vecmin(density) gt 0
if ok eq 0
  echo noise_low_error = negative or zero noise density
  quit 1
end
let power = 0
let k = 1
while k lt npoints
  let power = power + 0.5*(frequency[k] - frequency[k-1])*(density[k]^2 + density[k-1]^2)
  let k = k + 1
end
let spectrum_uvrms = 1e6*sqrt(power)

* INTEGRATED BY NGSPICE
setplot noise2
let noise_low_uvrms = 1e6*onoise_total
let ok = 0
let ok = abs(noise_low_uvrms/noise1.spectrum_uvrms - 1) lt 0.02
if ok eq 0
  echo noise_low_error = integrated total and spectrum disagree
  print noise_low_uvrms noise1.spectrum_uvrms
  quit 1
end
let noise_low_density_1k_nv = 1e9*noise1.density[0]
print noise_low_uvrms noise_low_density_1k_nv
.endc
.end
