* thicap model passives: R1 and C as drawn, from the kit's devices at the corner

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0

* R1
* Four segments, as in the layout, with 1 mV across them about mid-supply
Vra ra 0 'vdd/2 + 0.5m'
Vrb rb 0 'vdd/2 - 0.5m'
XR1a ra r1a vss rppd w=1u l=19.38u b=0 m=1
XR1b r1a r1b vss rppd w=1u l=19.38u b=0 m=1
XR1c r1b r1c vss rppd w=1u l=19.38u b=0 m=1
XR1d r1c rb vss rppd w=1u l=19.38u b=0 m=1

* C
* Two plates, top plate driven, bottom plate held at mid-supply
Vct ct 0 dc 'vdd/2' ac 1
Vcb cb 0 dc 'vdd/2'
XC1 ct cb cap_cmim w=81.6u l=40.8u m=1
XC2 ct cb cap_cmim w=81.6u l=40.8u m=1

.control
op
let r1_ohm = 1m/abs(i(vra))
print r1_ohm

ac lin 1 100k 100k
let c_farad = abs(imag(i(vcb)))/(2*pi*100k)
print c_farad
.endc
.end
