Design notes
============

Failures met while the first cut was designed, each with its cause and fix. Figures name the run that showed them. Where a run was a hand-written ngspice deck outside the project, it is called a scratch run.

Systematic offset at z
----------------------

The first sizing had the NMOS mirror of the transconductor at L = 4 um, and a scratch operating point at tt put z 11 mV below ``ref``, over the 10 mV budget. The cause is the drain voltage of the mirror diode (about 0.7 V) against that of its output at z (about 1.65 V), through the finite output resistance of the mirror and the pair. We lengthened the mirror to 8 um, which halved the offset, and the servo later removed what was left (-0.9 mV at tt in CI).

Buffer gain above one
---------------------

With equal currents the buffer's gain is the square root of the ratio of mobility times W/L. The first PMOS load gave a gain of 1.2 in a scratch ac run, because the mobility ratio at the NMOS's large overdrive is lower than the textbook value. We widened the PMOS diode to 28 um, which brought the gain to 1.01 at tt, and lengthened the triode to keep b.

Input DC moved the low pole out of its window
---------------------------------------------

The ac bench at each corner on the first cut (before the servo) gave 47.5 kHz at ss_cold with the input 19 mV below ``ref``, and 154.3 kHz at ff_hot with it 25 mV above. z moves by about b times the input DC, and the triode's conductance falls or rises with it. We added the offset servo at z (``thicap_servo``), which drives z to ``ref`` whatever the input DC and the transconductor's offset. CI now gives 80.2 to 124.9 kHz over the corners for both levels.

Servo that did nothing
----------------------

The first servo fed the transconductor's n input through a 150k/10k divider from its integrator. The integrator's sense pair runs on a few nA, and the divider loaded its output, so the servo output sat at ``ref`` and z kept its offset (scratch run). We moved the correction to a current injected into z by a PMOS whose gate is the integrator, so that the integrator sees only a gate.

Servo capacitor on the wrong terminal
-------------------------------------

The integrator's MOS capacitor was first written with its drain, not its gate, on the servo node. The node then had almost no capacitance, the servo ran near 100 kHz, and it removed the multiplication up to the pole, which moved to 145 kHz at tt (scratch ac run). The gate is now on the node. The servo's own loop gain is printed by the stability bench (crossover 0.39 kHz at tt in CI), so such a slip shows at once.

Servo tail in the step response
-------------------------------

With a servo crossover of 1.5 kHz, the output rose about 1 % past its final value after a step and came back over about 120 us. This slow tail, which is the +0.08 dB of low-range peaking that the ac bench then showed, biased the step bench's 10 to 90 % rise time, and the step pole read 4.5 % below the ac pole at tt. We halved the servo's tail current and raised its capacitor from 5 to 7.5 pF, which moved the crossover to about 0.4 kHz. The step pole is now 1.3 % below the ac pole at tt, and the peaking is 0.002 dB.

THD with the triode well on ref
-------------------------------

The thd bench on the first cut gave -40.6 dBc at ss_cold with the first finger's well on ``ref``, short of the -41 dBc that the thicap architecture (Budgets, triode linearity) sets before the well moves. With the well on z, the square term of the triode drops from n/2 to 1 - n/2, and the thd bench gave -53.4 dBc there, with the first version of the servo in place. On this tree the two wells give -41.5 and -56.3 dBc at ss_cold. The replica and the second finger keep their wells on ``ref``, and the pole moves by less than 0.2 %.

Testbench copies sharing one reference resistor
-----------------------------------------------

The ac bench first fed all four of its filter copies from one 100 Ohm to the reference source. In .ac every copy is driven at once, so their signal currents in ``ref`` coupled them and read the low pole about 1 % high. Every copy now has its own 100 Ohm, in the ac and the stability benches.

Leaf-cell sweep with shared bias
--------------------------------

The DC sweep at ss_cold holds two copies of the multiplier cells, one to find the servo's operating point and one to sweep. Both first hung on one 10 uA ibias source and one 100 Ohm reference resistor, so each bias diode took 5 uA and the sweep ran at half the bias (a2 = 17.2 /V in that run). Each copy now has its own source and resistor, and ``make dcsweep`` gives a1 = -6.31 and a2 = 10.6 /V.
