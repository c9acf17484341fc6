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

Offset servo redesign
---------------------

The servo now works through an auxiliary PMOS pair in ``thicap_gm`` (Mx with its gate on the servo output, My with its gate on ``ref``). It has the size of the main pair and its own copy of the main tail, switched by the same ``hi``. Both pairs drain into the one NMOS mirror, which is twice as wide. ``thicap_servo`` integrates z - ``ref`` on Cs, which returns to ``ref``. Its detectors are two weak-inversion pairs of ratio about 1:120. While z is near ``ref`` they act as a slow linear OTA (crossover 0.7 to 1.4 kHz in the low range), and while z is far off the small device's current grows exponentially, up to the whole tail of 9 to 11 nA (operating points at tt, ss_cold and ff_hot), so s slews quickly. Two long diode-connected PMOS clamp s at about ±0.4 V from ``ref``.

The failures below were met while it was designed. Scratch runs are hand-written decks or ``signoff sim`` runs outside the project, at the corners named.

Detector ratio against THD and the step pole
--------------------------------------------

The detector ratio sets the servo's small-signal speed. The figures below for the earlier ratios come from scratch decks and ``signoff sim`` runs at tt and ss_cold on the trees of the time. With a ratio of 1:40 the servo crossed over at 1.7 kHz. Overload recovery was fast (326 and 344 us at tt), but the step pole read 92.4 kHz against 97.1 kHz from .ac, the low-range overshoot was 2.7 % and THD was -49.5 dBc at tt, because the detectors' exponential law reaches the 10 kHz signal at z. A ratio of 1:120 gave 0.52 kHz, a step pole of 95.7 kHz and -52.5 dBc, but recovery from the overload took longer than 1 ms at ss_cold. A ratio of 1:80 recovered in at most 705 us, but power-up with 100 mV of input DC then took 544 to 565 us at the hot corners. With twice the tail current (9 to 11 nA), longer clamps and a ratio of 1:120 the servo crosses over at 0.7 to 1.4 kHz, power-up with input DC takes at most 423 us and overload recovery at most 460 us (CI). The price is THD, -44.2 dBc at ff_cold, and the step pole at tt, 91.6 kHz against 96.0 kHz from .ac, within the 90 kHz limit of function_low_tt by 1.8 %. With the servo held at its operating point, THD at tt was -56.5 dBc (scratch run), so the detectors cost several dB of THD.

Offset left by small detector devices
-------------------------------------

The first detectors and mirrors were 0.5 by 2 um and 1 by 4 um. Their mismatch is the offset that the servo leaves at z, and the 20-seed run at tt reached -15.1 mV against the 10 mV of zoffset_low_mismatch (CI run of that tree). The detectors' small devices are now 1 by 24 um, the tails 1.2 by 20 um and the mirrors 1 by 8 um, which gives -7.2 to 4.7 mV over the same seeds at tt and -6.8 to 7.8 mV at the hot corners (CI). Mirrors of 2 by 8 um gave sigma 2.5 mV, but slowed their picoamp nodes enough that start-up in the low range took 630 us at tt (scratch run).

Clamp leakage at 125 C
----------------------

The first clamps were 0.5 by 2 um. At ff_hot with 100 mV of input DC, s sits about 94 mV from ``ref``, and the clamps then leaked 28 and 19 pA out of s against detector currents near 100 pA (reviewer's operating point at ff_hot), which left z 17.8 mV from ``ref`` (found in review, scratch runs). Clamps of 0.5 by 13 um and detector tails of twice the current bring this to 4.7 mV (CI, own row zoffset_low_dc_plus). A 0.3 um wide clamp failed the kit's minimum active area (Act.d) in the drawn servo.

Supply step with a grounded load
--------------------------------

The supply row holds \|z - ``ref``\| within 20 mV while vdd steps by 0.3 V in 1 us, with ``ref`` and the input at vdd/2. The bench's 2 pF load returns to ground, so ``out`` must be charged through R1 while ``ref`` moves, and it lags by about (R_s + R1) C_L dV/dt (1 - exp(-1 us/tau)). z follows ``out`` - ``ref`` with gain b, which gives about 19 mV at tt before any other effect. Recorded attempts:

- First servo with Cz and Cs returned to ``ref`` (scratch runs): 21.1 mV at tt, 21.6 at ss_cold, 14.9 at ss_hot, 29.1 at ff_cold and 19.4 at ff_hot. The same deck with the load cut to 1 fF gave 4.1 mV at tt, which confirms that the load is the cause.
- Servo with the auxiliary pair and enlarged detectors (CI): 15.4 to 30.3 mV, worst at ff_cold.
- Present servo, detector ratio 1:120 (CI): 15.3 to 30.0 mV, worst at ff_cold. The high range, where b is about 0.7, stays within 6.2 mV.

Cz was moved from vss to ``ref`` as part of the first attempt, because a grounded Cz with R_MOS makes z lag ``ref`` by about R_MOS Cz dV/dt (15 mV at tt). No circuit change of the IP removes the load term, which scales as (C_L / C) times the step on ``ref`` and is the multiplier's correct answer to a real lag of ``out``. The three attempts and this analysis show the row out of reach with the specification's 10 pF and the bench's grounded load. It stays listed in ``signoff/pending`` with its figure.

Servo speed in the high range
-----------------------------

The specification asks for z within 10 mV of ``ref`` 0.5 ms after power-up and 1 ms after an overload, and we hold the high range to it too. There the servo's loop gain is b, about 0.7 against 6.4 in the low range, so its time constant is about nine times longer (2 ms). The power-up ramp leaves s about 20 mV from its final value, and an overload about 150 mV, and both decay that slowly. Since a 1 ms limit cannot be told from a settling time that runs past the transient, the high-range rows take the largest \|z - ``ref``\| over the interval in which z must already be within 10 mV (0.5 to 2 ms after power-up, 1 to 2 ms after release). Recorded attempts:

- Small detector devices: 1334 us to settle at ss_cold after power-up (CI run of that tree).
- Enlarged detectors: 1270 us at ss_cold (CI run of that tree).
- Mirror of the transconductor at 16 um length, to cut its systematic offset: 1189 to 1208 us at ss_cold (scratch runs), so the offset was not the cause, and the change was not kept.
- Detector tails switched with the range, a second stack of eight units per detector turned on by ``hi`` (scratch runs at ss_cold, ss_hot and ff_cold): start-up in the high range fell to 62 to 113 us, but the return to the low range with 40 mV of input DC then took 96 to 159 us against 20 us, and ss_cold stopped with a time step too small at the edge. The tail steps by eight units at once, and the down detector reaches s through two mirrors while the up detector needs one, so the two paths answer at different speeds and the difference lands on s. Not kept.
- Output mirrors switched with the range, eight more units on each side turned on into s by ``hi`` and ``hi_b`` (scratch runs at the four outer corners): overload recovery in the high range became 0.2 to 0.8 mV at 1 ms, but the switched-off units leak into s at 125 C, which left z 12.4 mV from ``ref`` at ff_hot in the low range, and the return to the low range took 80 to 130 us. Not kept.
- Present tree, detector ratio 1:120 (CI): \|z - ``ref``\| from 0.5 to 2 ms after power-up is 7.8 to 11.9 mV (worst ss_cold), and from 1 to 2 ms after an overload 23.5 to 37.4 mV (worst ss_hot).
- Cs cut from 55 by 55 um to 20 by 20 um in a scratch copy, to see what a capacitor switched with the range could give (``signoff sim`` of the startup and overload benches at ss_cold and ss_hot): the overload in the high range fell to 0.9 to 3.9 mV at 1 to 2 ms, but power-up in the high range still left 12.4 mV at ss_hot after 0.5 ms, where z - ``ref`` decayed from -24 to -12 mV with a time constant near 0.3 ms. The smaller Cs alone does not meet the power-up row, and a switch on s would add the leakage of attempt 3, so it was not built.

The rows stay listed in ``signoff/pending``. A servo whose speed scales with the range needs up and down paths of equal depth, so that a change of their current leaves s alone, and no switched device on s.
- Pre-filtered servo with the fine tails steered by the range (below, CI on this tree): the three high-range rows are met, with at most 1.3 mV after power-up and 0.3 mV after an overload. They have left ``signoff/pending``.

Servo out of the signal
-----------------------

The servo with detectors on z itself cost THD, because their exponential law acts on the 10 kHz swing at z (-44.2 dBc at ff_cold, design review RV-1), and in the high range it ran nine times slower than in the low range. The present servo (``xschem/thicap_servo.sch``) splits the detection into two paths that feed the same mirrors into s.

- Fine path: two pairs of ratio 1:30, an NMOS pair for up and a PMOS pair for down, behind a pre-filter of three triode PMOS on ``vc`` and Cf (corner near 7.5 kHz at tt, from a scratch .ac of the filter alone). They set the small-signal loop gain. Their tails are one unit of 3.3 nA in the low range, and 11 more units are steered in by ``hi`` in the high range. The extra units are steered to a rail in the low range, never turned off.
- Fast path: the former exponential pairs, now at ratio 1:700 on unfiltered z, with a knee near 0.2 V. They act only after power-up and overload, where the pre-filter would otherwise slow the loop and make it ring (design review, TR-3).
- Charge dummy: a copy of the auxiliary pair's s-side device with its gate on s, whose tail steps the other way at a range change.
- Leakage dummy: a PMOS held off on dn, which balances the up and down paths at 125 C.

The failures below were met while it was designed. Scratch runs are ``signoff sim`` runs of the named benches on copies of this tree.

Up against down offset from narrow fingers
------------------------------------------

The local bias first mirrored the 10 nA into the NMOS and PMOS tails through devices of different finger widths. Narrow-width effects differ between the two types, so the up and down tails differed by about 10 % and left z 12 mV from ``ref`` at tt (scratch operating point). Every bias and tail device now has 1 um fingers on both types, and the offset is below 2 mV at the five corners.

Tail switched off at a range change
-----------------------------------

Turning the extra tail units off in the low range made their drain node float, and ngspice stopped with a time step too small at the range edge (scratch run at tt). The extra units are now steered to ``vdd`` (NMOS tail) or ``vss`` (PMOS tail), so they keep running and their drains stay defined.

Gate charge of the auxiliary pair at a range change
---------------------------------------------------

The auxiliary pair's tail steps 3 times at a range change, and the gate charge of its s-side device with it. Without compensation s jumped by 5 to 9 mV (scratch rangedc runs at ss_cold, tt and ff_hot), which the slow low-range loop then took about 100 us to remove. A 2.6 by 2.6 um capacitor from ``hi`` to s cancelled it at tt, but the charge rises with temperature, and at ff_hot the return to the low range with 40 mV of input DC took 78 to 105 us against 20 us. The charge dummy carries the same charge the other way at every corner. With the dummy at 1.0 times the device the jump of s fell to 0.1 mV, but z still went 13 mV from ``ref`` at ff_hot, because the transconductor's offset moves by 0.2 to 2.2 mV (referred to s) between the ranges, most at the hot corners. A dummy 1.17 times as large left at most 8.2 mV after 20 us (ff_hot), and 1.25 times 7.1 mV (ss_cold), in scratch runs at the five corners, and we first chose 1.2. The offset fixes below (Offset at 125 C) also removed most of that shift, and 1.2 then left z about 10 mV above ``ref`` after the change at every corner and 44 us to settle at ff_cold. An exact copy leaves at most 5.3 mV after 20 us (scratch runs at the five corners), so the dummy is now an exact copy.

Overshoot after power-up
------------------------

With Cf at 37 by 37 um (corner near 5 kHz) z rose 10.2 mV past ``ref`` about 500 us after power-up at ss_cold, just outside the 10 mV band, so servo_startup_low read 521 us. The same run without the charge dummy gave 9.9 mV, so the pre-filter's lag was the cause. Cf at 30 by 30 um gives 7.5 mV and costs 0.3 dB of THD at ff_cold (-54.15 against -54.44 dBc), and 26 by 26 um gave 6.4 mV but -52.3 dBc (scratch runs).

Pre-filter chain that stalled ngspice
-------------------------------------

The pre-filter was first four triode PMOS of 45 um. Their inner nodes carry almost no capacitance, and at tt and ff_cold the start-up bench stopped with a time step too small on one of them during the supply ramp (scratch run of every bench at the five corners). Two devices of 90 um ran there, but the review found the rangedc bench stopping at the range edges at ss_cold and ff_cold (design review, PR-1). A single device of 180 um and three of 60 um both ran the start-up and rangedc benches at the five corners (scratch runs). A 180 um device does not fit the servo block, so the pre-filter is three devices of 60 um. In the first whole run of them, the toggle bench at ff_cold and two of 20 seeds of the ac bench at ss_cold stopped the same way (CI run of that tree), while the 180 um device ran both. The inner nodes carried no capacitance but their junctions. The schematic now gives them 10 fF each of estimated wire load to ``vss``, as for the top-level nets, and both cases run (scratch runs). The drawn configuration takes their real wiring from extraction.

Offset at 125 C
---------------

The first cut of this servo left z 3.5 mV below ``ref`` at ff_hot, and 20 seeds there reached -11.4 mV against the 10 mV of zoffset_low_mismatch_hot (scratch run of the ac bench over the row's seeds, and design review PR-2). Operating points at ff_hot with a current probe on every drain of du, dn and s gave the cause. The NMOS pairs' standing currents rise faster with temperature than the PMOS pairs' (fast pairs 23.9 against 17.2 pA, fine pairs 117.0 against 113.8 pA), and the down PMOS, whose drains sit 1.4 V below their gates, add 12.6 pA of gate-induced drain leakage into dn (4.3 pA into s from the up mirror). At tt the paths agree within 1 pA.

- Tail and bias devices of 6 um instead of 2 um cut sigma from 3.5 to 3.0 mV (20 seeds at ff_hot, scratch run). Mirrors of 12 um instead of 8 um cut it to 2.6 mV, but the lower pole of the mirror nodes made power-up at ss_cold take 643 us and THD at ff_cold fall to -52.6 dBc, so the mirrors stay at 8 um.
- A fast pair 28 um long halves its standing current and brought ff_hot to -2.9 mV (scratch operating point). Not kept, because the leakage dummy does more.
- A PMOS held off with its gate on ``ref`` and its drain and source on dn adds gate-induced drain leakage that grows with temperature as the imbalance does. With 2 um it gives -0.03, 0.31 and 0.81 mV at tt, ss_hot and ff_hot (scratch operating points). Its leakage is the PDK model's, so the offset at 125 C follows that model. A 1 um dummy on s instead moved ff_hot the wrong way, to -5.3 mV.

Equal loop gain in both ranges
------------------------------

With 24 steered units the fine gain rose 9 times and the loop 7.6 times, because the fast pairs' share does not scale with the range. The servo then crossed over at 1.38 kHz in the low range and 0.99 kHz in the high range at tt (design review, PR-7). With 33 units (11 of the present 3.3 nA units) it crosses at 1.36 and 1.27 kHz (CI).

Power-up over mismatch
----------------------

Power-up over 20 seeds took up to 575 us at ss_cold and 592 us at ss_hot in the low range, 12 of 120 seed cases over 500 us (design review RV-8, startup_seeds bench on the servo of the previous tree). The bench prints, per seed, how long z - ``ref`` spends above 200 mV, between 100 and 200 mV and below 100 mV before it settles into 10 mV. With the input 100 mV below ``ref``, the worst case, 179 to 247 us went above 100 mV. That is the large-signal path: nodes that nanoamp tails must slew before the detectors conduct. Small-signal gain was not the limit (design review CR-2).

- The wells of the PMOS fine and fast pairs moved from their tails to ``vdd``. On its tail the well's capacitance sat on a node that a 3.3 nA tail slews, and the down pair stayed off while it rose. Alone, this cut the time between 100 and 200 mV at ss_cold from 47 to 90 us to 12 to 21 us (scratch run).
- The bias and tail units went from 3 to 1 um fingers per 3.3 nA, the fine pairs from 2 and 60 um to 1 and 30 um wide (12 um long), and the fast pairs' reference devices from 50/2 to 25/1 um, which keeps their W/L. Every tail carries the current it did, so the loop gain is unchanged. Alone, this cut the time above 200 mV at ss_cold from 79 to 92 us to 39 to 52 us with the input at ``ref`` (scratch run).

Together they give these settling times over the 20 seeds of the rows (startup_seeds bench, CI), in us:

==========  =============  =============  =============
Corner      Input at ref   +100 mV        -100 mV
==========  =============  =============  =============
ss_cold     131 to 319     95 to 172      171 to 371
ss_hot      176 to 345     210 to 322     170 to 339
==========  =============  =============  =============

Most of what is left lies below 100 mV. Once the fine pairs take over, z overshoots ``ref`` by 8 to 35 mV at 150 to 290 us, because the pre-filter delays them, and a seed whose offset adds to that overshoot leaves the band last. The servo's MOS gate area fell from 2,766 to 1,440 um2. The narrower fine pairs raise the offset by about the square root of two, and the z-offset rows over 20 seeds still hold (CI).

The same change cost elsewhere, and we measured each cost at its worst corner:

- The low-range supply step, which is out of reach, went from 28.2 to 29.6 mV at ff_cold (16.5 to 29.6 mV over the corners, CI). It was not run over seeds. We took the start-up rows over that 1.4 mV, because the supply row misses by its load term either way (Supply step with a grounded load).
- THD at 20 mVpp went from -54.1 to -53.6 dBc at ff_cold (CI of the previous tree and of this one). Over 20 seeds on the schematic it reads -56.4 to -52.0 dBc at ss_cold and ff_cold (design review, Review of the resized servo), and -60.1 to -53.1 dBc extracted (CI), against the -50 dBc of thd_low_own and the -40 dBc of the specification.
- z at the operating point over 20 seeds spreads wider, -7.3 to 7.2 mV at the outer corners (CI) against -3.5 to 6.4 mV at the hot corners before, within the 10 mV of the z-offset rows.

Operating points by ngspice's fallback
--------------------------------------

In the ac bench (six filters in one deck) Newton missed the settled servo on three schematic and five extracted seeds at ss_cold. ngspice then took a transient operating point that left z 290 to 420 mV below ``ref`` in the low range, and the f3db rows read that state (design review RV-7). The deck now sets nodesets at the settled state: z and the pre-filter node at ``ref``, and s at the input's DC. With nodesets on z and s alone the same seeds still fell back, and with the pre-filter node added every seed converged by Newton (scratch runs at ss_cold). The z-offset rows over 20 seeds at the outer corners now fail any such state. On the extracted netlist a nodeset names xloop_z, s and xloop_xservo_zf, and while the compact layout was drawn without those labels ngspice refused the deck, so a lost label stops the ac rows rather than passing them.

CI time
-------

With the compact layout, the z-offset rows and the start-up seeds, CI took 2774 s on 8 cores on the previous tree and 1225 s on this one, which runs the same benches (CI of each tree), against the 30 minutes that we aim for. The time thus depends on the machine, and the aim is not held with margin. Each extracted ac run solves the operating point twice, once for the z offsets and again inside ``ac``, about 13.5 s each by gmin stepping (scratch copy of the extracted ac run at tt: 31.2 s whole, 17.7 s without the first op). The five extracted step runs take 9.4 minutes each (CI of this tree), a 2.2 ms transient at 20 ns steps. Not fixed on this tree, and ``signoff/pending`` lists it.

Settling figures voided by rounded time
---------------------------------------

The servo benches first wrote their waveforms with 7 digits, and near the 20 ns range edge two time points printed alike. ``benches/zsettle.py`` refused the file (time not increasing), so the toggle rows had no value at ff_cold. The benches now write 12 digits.

C over the largest MIM
----------------------

The kit allows at most 5625 um2 in one MIM device (MIM.g), and 81.6 by 81.6 um is 6659 um2. C is drawn as two plates of 81.6 by 40.8 um side by side, wired in parallel, and the top-level netlist lists the two halves.

R1 contacts
-----------

R1 is drawn as four 19.38 um segments in series, with a dummy at each end. The end contacts of the segments add about 1 %: four segments simulate 20.20 kOhm at tt against 19.98 kOhm for one 77.5 um device. The top-level netlist lists the four segments, so the schematic simulates what is drawn.

Pins that met in the routing channel
------------------------------------

The first top-level layout placed the upper row without regard to the lower row's pins. Two Metal2 risers of ``out`` ended 0.04 um apart in the channel and broke M2.b (KLayout DRC of the top level). Each upper block then moved right in 0.5 um steps until none of its risers came within 1 um of a lower riser whose span it shared. That search is gone with the compact layout (Compact layout below), whose tracks and spines are written in the scripts.

Generator widths
----------------

Magic's IHP transistor generator takes w as the width of one finger, while the netlists give the total width. The block scripts pass w/nf, and LVS of each block confirms the totals.

Crossings outside the locked corners
------------------------------------

The passives at their slow (wcs) and fast (bcs) corners against typical transistors, at -40 C and 125 C with 3.3 V, and fast transistors at 125 C with 3.0 V, were run once with every bench (``make crossing``, configuration ``benches/crossing.toml``, schematic netlists of this tree). Worst figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst at a crossing
   * - -3 dB frequency, low range
     - 70 to 135 kHz
     - 75.6 kHz (tt_wcs_cold), 124.0 kHz (tt_bcs_hot)
   * - -3 dB frequency, high range
     - 300 to 520 kHz
     - 319.3 kHz (tt_wcs_cold), 469.8 kHz (tt_bcs_hot)
   * - Same, low range, ±100 mV of input DC
     - 70 to 135 kHz
     - 84.6 kHz (tt_wcs_cold), 130.9 kHz (tt_bcs_hot)
   * - Pole from a transient, low and high range
     - 70 to 135 and 300 to 520 kHz
     - 72.7 and 318.2 kHz (tt_wcs_cold), 122.7 and 472.8 kHz (tt_bcs_hot)
   * - THD, 10 kHz, 20 mVpp, low range
     - -40 dBc
     - -43.8 dBc (tt_wcs_cold)
   * - Noise, 1 kHz to 1 MHz, low range
     - 80 uVrms
     - 39.5 uVrms (tt_wcs_hot)
   * - Peaking and overshoot
     - 1 dB and 10 %
     - 0.044 dB and 4.3 % (tt_wcs_cold)
   * - Settling after a toggle
     - 20 us
     - 1.85 us (tt_wcs_hot)
   * - Phase margin, multiplier and servo loops
     - 45 deg
     - 79.5 deg (tt_bcs_cold) and 84.6 deg (tt_bcs_hot)
   * - Servo: power-up, low range, and with ±100 mV of input DC
     - 500 us
     - 328 us (tt_wcs_hot) and 487 us (tt_bcs_cold)
   * - Servo: power-up, high range, \|z - ``ref``\| from 0.5 to 2 ms
     - 10 mV
     - 12.3 mV (tt_bcs_cold), misses as at the corners
   * - Servo: overload recovery, low range
     - 1000 us
     - 448 us (tt_wcs_hot)
   * - Servo: overload, high range, \|z - ``ref``\| from 1 to 2 ms
     - 10 mV
     - 36.9 mV (tt_wcs_hot), misses as at the corners
   * - Servo: supply step, low / high range
     - 20 mV
     - 26.7 mV (tt_bcs_cold), misses as at the corners / 5.8 mV
   * - Servo: toggle with ±40 mV of input DC
     - 20 us
     - 0.99 us (ff_hot_3v0)

Nothing misses at a crossing that does not also miss at a locked corner, so no crossing is added as a row. The thinnest margin is the power-up with 100 mV of input DC at tt_bcs_cold, 487 us against 500 us.

Gate stress at 3.6 V
--------------------

The filter was run at 3.6 V with the kit's safe-operating-area check on (``make soa``, configuration ``benches/soa.toml``: toggle and start-up benches at tt and at ff_cold, SWSOA = 1). The sg13_hv model cards warn above 3.0 V on gate-source, gate-drain, gate-bulk and drain-source, and above 1.6 V on the bulk junctions. ngspice prints the warnings without a time, and the operating-point iterations print values of several volts that no converged solution reaches, so we read the converged operating point at 3.6 V and compared each kind of warning with the SG13G2 Process Specification (Rev. 1.2), Sections 2.4 and 2.5 (HV-NMOS and HV-PMOS):

- Gate oxide. The process specification allows VGS up to 3.3 V at 27 C for the HV devices. The range inverters (Ip1, In1, Ip2, In2) swing their gates rail to rail, so one device of each sees 3.6 V. The range switches Msw and Mswa (gate on ``hi`` at 0 V, well on vdd) and the finger switches Mon and Moff (gate on ``hi`` or ``hi_b`` at 3.6 V, bulk on vss) see 3.6 V from gate to bulk, and Mon 3.04 V from gate to source in the high range. These warnings are real: the supply range is the specification's, so no circuit change is made, and the stress is stated in the README.
- Drain-source. Up to 3.6 V, where the process specification gives a drain-source breakdown of at least 5.3 V (BVDSSNHV045, BVDSSPHV04). Not a real stress.
- Bulk junctions. Up to 3.6 V against a card limit of 1.6 V, where the process specification gives a junction breakdown of 12 V (BVNPWhv, BVPNWhv). Not a real stress.

Model
-----

The real-number model (``model/thicap.sv``) takes its parameters at each corner from the leaf cells and the kit's devices (``model/leaf.sp``, ``model/leaf_dc.sp``, ``model/devices.sp``). The failures below were met while it was built. Figures marked model bench come from ``signoff sim signoff/thicap.toml model`` at the five corners on this tree.

Ringing of the fast states
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first step used the trapezoidal rule for all three states. With r_o = 0 and the z pole far above the step rate, as in the testbench's plain RC, a range change left an undamped alternation of one step, which read -64.5 dBc of THD on a linear filter. The z pole and the r_o*C corner now take backward Euler, which damps them at any step. The main pole keeps the trapezoidal rule, and the poles at tt moved by less than 0.1 %.

One sample too many
~~~~~~~~~~~~~~~~~~~

SystemVerilog's int' cast rounds, and the analyser added 0.5 before it, so a window of 10,000 steps took 10,001. Every harmonic then read about 1.2e-7 V of leakage, which is -88 dBc on a linear filter. The window now rounds once.

Model without the servo
~~~~~~~~~~~~~~~~~~~~~~~

The first model, as the thicap architecture (Model) writes it, had no servo. At tt it read -56.2 dBc of THD at 20 mVpp against -48.3 dBc from the transistors, and the largest input at -40 dBc came out near 128 mVpp. A transistor run with the servo's gate held still gave -56.3 dBc (scratch run), so the model's static path was right and the servo's detectors add the rest. The servo now is in the model as its static current against z, taken from the leaf cells, on a 3.8 to 5.2 pF node (leaf-cell .ac over the corners) that steers x through the auxiliary pair. That closes part of the gap: the model bench gives thd_gap_low_db of -4.1 to -5.6 dB at the five corners. The rest is the lag of the detector mirrors, which run at tens of pA (design review, MR-1), and the model's THD and dynamic range are therefore optimistic. The datasheet gives the transistors' figures beside them.

Servo in the model
------------------

With the pre-filtered servo the model's static current on z read THD 2.2 to 6.5 dB worse than the transistors at 20 mVpp (design review RV-11). The model's servo now has the transistors' structure: the fine detectors see z through a first-order pre-filter at f_pre, the fast detectors see z itself, both currents reach s through one mirror lag at f_mirror, and the auxiliary pair's gate-drain capacitance couples z into s. The leaf deck (``model/leaf.sp``) gives each parameter at the corner: the servo alone in each range is swept with z and the pre-filter's output forced together and apart, which splits the detector current into a fine and a fast table, f_pre is the -3 dB point of the pre-filter as simulated (5.4 to 9.5 kHz over the corners), and f_mirror is fitted to the phase of the current into s (15 to 22 kHz in the low range).

The pre-filter and the detector tables alone left the model 1.0 to 2.0 dB worse than the transistors (scratch run of the model bench at the five corners, on that version of the model). A scratch .ac of the servo cell showed a further pole near 18 kHz at tt, set by the mirrors' gate capacitance at their 0.1 nA standing current, which attenuates the servo's harmonic currents. With it the gap is -0.11 to +0.50 dB (model_thd_gap_low, model bench at the five corners). Two pole laws that follow the signal (a pole moved with zf, and each mirror as a subthreshold diode on its gate capacitance) made the gap larger in scratch runs, so the pole is fixed. Above 20 mVpp the model stays pessimistic, by up to 4.8 dB at 50 mVpp at ff_cold.

At tt one operating point of ``model/leaf_dc.sp`` was reached only through ngspice's transient fallback. The held copy took the servo's gate for 100 mV of input DC while its own input still stood at ``ref``, so its z started far from its settled value. It now steps its input to the level before the operating point, and the closed copies start from nodesets at the settled state, as the ac bench does. The cubic at +100 mV moved by 0.2 % in a3 (scratch run of the deck at tt).

Input DC and the model's pole
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 100 mV of input DC the model's low pole read 7.8 % under the transistors at tt, because the cubic was taken at balance (design review, MR-2). The cubic is now fitted with the input 100 mV above and below ``ref`` as well. That fit at first ran in the same deck as the other leaf runs, and at ss_cold its high-range sweep fell back to a transient operating point at every step and ran past the bench's 10 minutes. It is now a deck of its own, run once a range, with an operating point before each sweep and a 0.5 mV grid: 2 to 3 s at ss_cold. The model bench gives pole_err_low_dcp100_pct and pole_err_low_dcm100_pct within ±0.25 %.

Icarus and strings
~~~~~~~~~~~~~~~~~~

Icarus Verilog 13 compared a byte of a string with a one-character literal wrongly, crashed on a queue of strings in an automatic task, and would not take an array element as the first argument of $sscanf. Verilator returned -1, not 2, from a $sscanf whose third conversion met the end of the line. The parameter loader therefore splits each line by character codes into a fixed array and checks each value token itself, and both simulators give identical figures (simulators_worst_ratio = 0 at every corner).

R1 ring metal
-------------

Our own wide-metal script (``layout/rules/widespace.py``) found four 0.2 um slots in Metal1 around R1, where M1.e asks for 0.22 um beside a line wider than 0.3 um. The Metal1 that ``layout/passives.tcl`` drew over the guard ring sat 0.2 um outside the rppd generator's own 0.16 um ring metal, over runs of 6.6 to 19.5 um. The kit's KLayout DRC of the drawn filter passed with them in place. Each slot lies inside one merged polygon, between the two ring metals and the dummy straps that join them. The ring metal was made to reach inwards over the generator's, and the script gave no violation, with 0.25 um as the smallest Metal1 space beside a wide line. The compact layout keeps R1's generator ring and gives no violation either (extracted run, layout_rules).

Compact layout
--------------

The previous drawn filter was 41,320 um2, 0.81 times a plain 76 pF cap_cmim, because its blocks stood in a row beside the plates with a routing channel between them (design review RV-9, CR-1). The present one is a carpet of the six plates over one field of devices, 14,958 um2 against a budget of 15,000 um2. Its floorplan was added up first (``doc/floorplan.rst``), and the servo was resized to fit (Power-up over mismatch). All NMOS share one substrate group and all PMOS with their body on vdd one well, so that the spacing between groups is paid once.

The first drawing of the carpet left five gaps of 0.23 um on Metal3 beside wide spines, where our own wide-metal script (``layout/rules/widespace.py``) asks for 0.24 um. The kit's DRC passed it. The spines were moved, and the route now checks the Metal3 and Metal4 spacing of every wire before it draws and stops on a conflict.

About half of the devices lie under C, whose bottom plate w carries the buffer's output. We judged that coupling by the extracted rows rather than by estimate. Extracted THD at 20 mVpp reads -55.6 dBc at ff_cold, against -52.7 dBc on the previous layout, and the noise, peaking and overshoot rows keep their margins (extracted run).
