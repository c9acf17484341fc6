* thicap stability: multiplier loop opened at the transconductor gate and servo loop at the auxiliary pair gate, both ranges

.include netlist/thicap.spice

* SUPPLIES
Vdd vdd 0 'vdd'
Vss vss 0 0
Vref refsrc 0 'vdd/2'

* Each copy has its own 100 Ohm to the reference, because a shared one would
* couple their test signals.

* LOW RANGE
* The gate p takes its DC from out through Lbl and the test signal through Cbl.
* At 1 kHz and above, Lbl is open and Cbl a short, so out keeps only its own loads.
* The offset servo stays closed (g on s), because it only sets the z operating point.
Vinl srcl 0 dc 'vdd/2'
Rsl srcl inl 1k
Ibl vdd ibl 10u
Vrl rgl 0 0
Rrl rgl rangel 1k
Cll outl 0 2p
Lbl outl pl 1e9
Cbl tstl pl 1
Vtl tstl 0 dc 0 ac 1
Rrefl refsrc refl 100
Xlow inl outl pl sl sl refl ibl rangel vdd vss thicap_loop

* HIGH RANGE
Vinh srch 0 dc 'vdd/2'
Rsh srch inh 1k
Ibh vdd ibh 10u
Vrh rgh 0 'vdd'
Rrh rgh rangeh 1k
Clh outh 0 2p
Lbh outh ph 1e9
Cbh tsth ph 1
Vth tsth 0 dc 0 ac 1
Rrefh refsrc refh 100
Xhigh inh outh ph sh sh refh ibh rangeh vdd vss thicap_loop

* SERVO LOOP, LOW RANGE
* Opened at the auxiliary pair's gate g by a series source. g is a bare gate,
* so the return ratio is -v(s)/v(g) without further correction.
Vins srcs 0 dc 'vdd/2'
Rss srcs ins 1k
Ibs vdd ibs 10u
Vrs rgs 0 0
Rrs rgs ranges 1k
Cls outs 0 2p
Vts gs ss dc 0 ac 1
Rrefs refsrc refs 100
Xservo ins outs outs ss gs refs ibs ranges vdd vss thicap_loop

* SERVO LOOP, HIGH RANGE
Vinsh srcsh 0 dc 'vdd/2'
Rssh srcsh insh 1k
Ibsh vdd ibsh 10u
Vrsh rgsh 0 'vdd'
Rrsh rgsh rangesh 1k
Clsh outsh 0 2p
Vtsh gsh ssh dc 0 ac 1
Rrefsh refsrc refsh 100
Xservoh insh outsh outsh ssh gsh refsh ibsh rangesh vdd vss thicap_loop

.control
save outl pl xlow.z outh ph ss gs ssh gsh

ac dec 100 1 1g

* RETURN RATIO AND Z NODE
* T = -v(out)/v(p), so the negative-feedback loop reads about 0 degrees in
* mid-band and the margin is 180 plus the phase of T at the crossing.
let tlow = -v(outl)/v(pl)
let thigh = -v(outh)/v(ph)
let zlow = v(xlow.z)/v(pl)
let freq = real(frequency)
let tmag_low = mag(tlow)
let tphase_low = 180/pi*cph(tlow)
let tmag_high = mag(thigh)
let tphase_high = 180/pi*cph(thigh)
let zmag_low = mag(zlow)
let tservo = -v(ss)/v(gs)
let tmag_servo = mag(tservo)
let tphase_servo = 180/pi*cph(tservo)
let tservo_high = -v(ssh)/v(gsh)
let tmag_servo_high = mag(tservo_high)
let tphase_servo_high = 180/pi*cph(tservo_high)

* HAND-OFF TO PHASEMARGIN.PY
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loopgain.txt freq tmag_low tphase_low tmag_high tphase_high zmag_low tmag_servo tphase_servo tmag_servo_high tphase_servo_high
.endc
.end
