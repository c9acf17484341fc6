Design review
=============

The thicap architecture was reviewed by reading before any circuit existed, and a second reading of it and the specification followed. Both worked concrete cases by hand, and neither simulated anything. The tables keep each finding that held, what we changed and the test or run that covers it. Figures marked CI come from ``signoff run signoff/thicap.toml`` on the schematic netlists of this tree, at the five corners. Other runs are named where they are used.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - A triode with its well on ``ref`` conducts k(V_ov v + (n/2) v²). At ss_cold, 20 mVpp at 10 kHz gives about -40 dBc at ``out``.
     - misses thd_low
     - Confirmed on the first cut: -40.6 dBc at ss_cold with the well on ``ref``. The first finger's well now sits on z, which leaves 1 - n/2 of the square term. The replica and the second finger stay on ``ref``. On this tree the well on ``ref`` gives -41.5 dBc at ss_cold and the well on z gives -56.3 dBc (thd bench at each corner, the first on a copy with the well moved back).
     - thd_low at five corners (CI, -55.8 dBc worst). Leaf DC sweep at ss_cold (``make dcsweep``): a1 = -6.31, a2 = 10.6 /V, a3 = 0.05 /V², incremental gain 1.35 times its mid value at -57.9 mV and half of it at -131 mV.
   * - DR-2
     - Steps of 10 mV move z by 66 mV and the triode conductance by 20 %, so a pole read from such steps is off by up to 15 %.
     - misses function_low
     - The step bench reads the pole from 1 mV steps, as the mean of both edges. Overshoot comes from 20 mV steps.
     - Step against ac (CI): 96.4 against 97.7 kHz at tt (-1.3 %), 106.3 against 107.9 kHz at ff_cold (-1.4 %). The estimator runs on a linear RC of known pole in ``tests/test_steppole.py``.
   * - DR-3
     - The buffer's output resistance lies in series with C and lowers the high-range pole by 3 to 9 %. A model with an ideal buffer misses model_pole_high.
     - misses model_pole_high
     - The model will carry r_o, the z pole and the buffer's DC level, all from the leaf cells. The model is not built yet.
     - Listed in ``signoff/pending``.
   * - DR-4
     - In the low range the opened loop is a band-pass that rises through unity near 140 kHz at a large lead. A margin read at the first crossing cannot fail.
     - stability_low cannot fail
     - The margin is read at the last falling unity crossing, and the crossover is printed.
     - ``tests/test_phasemargin.py``: a band-pass loop with a 30 degree margin, two falling crossings in both orders, a loop that stays below unity. Stability bench (CI): 83.7 degrees at 5.5 MHz at tt, 77.7 degrees worst (ff_cold).
   * - DR-5
     - A DC level at z moves b by n v0 / V_ov. Input DC, the replica current in the ``ref`` source and the offset at z each move the low pole by 5 to 10 %.
     - can miss f3db_low
     - An offset servo holds z at ``ref`` (see the second review). The replica runs at 2 uA. The input limit of ±2 mV is dropped.
     - ac prints z - ref (CI): -1.8 to -0.8 mV over the corners, and own rows hold it within ±10 mV, also over 20 seeds.
   * - DR-6
     - Corner shifts add linearly, and rppd rises with temperature, so the pole's extremes lie where the passives and temperature push the same way.
     - misses f3db_low at a crossing
     - Five corners. Every row runs at each, and mismatch runs at the outer four as own rows.
     - CI: 79.8 to 124.5 kHz and 323.7 to 477.6 kHz. Crossing of fast transistors at 125 C with 3.0 V (``make crossing``): 124.1 and 471.0 kHz, THD -61.2 dBc.
   * - DR-7
     - At ss_cold the loop gain reaches 6. A z pole near 10 MHz, the w pole near 30 MHz and a mirror pole leave 42 to 44 degrees.
     - misses stability_low
     - Cz of 1 pF puts the z pole near 1.3 MHz at tt. The stability bench keeps the real replica on vc.
     - Stability bench (CI): at ss_cold 80.1 degrees, crossover 6.0 MHz, z pole 1.36 MHz.
   * - DR-8
     - Entering the high range, the second finger's gate joins vc from a rail, and charge sharing lifts vc and switches the triode off for microseconds.
     - degrades settle_to_high
     - The second finger is short and vc carries 1 pF. Its two gate switches take hi and hi_b, and the weak pull-up of the first inverter delays the rise of hi_b, so they break before they make. A scratch run of the toggle deck at tt found gaps of 0.5 ns entering and 0.3 ns leaving the high range, which is thin. The finger is held off at ``ref`` rather than at vdd, which cuts the swing on its gate from about 3 V to 1.3 V.
     - Toggle bench (CI): vc moves 24 mV at tt (0.413 to 0.437 V) and 32 mV at worst (ff_cold), settling 0.61 us to the high range and 0.99 us worst.
   * - DR-9
     - At 3.6 V the inverters and switches see more than the 3.3 V gate-source maximum of the process specification.
     - reliability
     - The supply range is the specification's, so no circuit change. It is stated in the README.
     - The run at 3.6 V with the kit's SOA checks on is not made yet; listed in ``signoff/pending``.
   * - DR-10
     - On the first budgets the dynamic range is 41 to 44 dB, short of the 52 dB stretch row.
     - stretch row
     - The well on z lowers THD at 20 mVpp to about -56 dBc, which raises the largest input at -40 dBc. The model will measure it.
     - Listed in ``signoff/pending`` with the model.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R2-1
     - A steady shunt current puts DC on the input. In the low range z moves by about b times that DC, and the triode's conductance with it. On the first cut, 19 mV below ``ref`` gave 47.5 kHz at ss_cold and 25 mV above gave 154.3 kHz at ff_hot (ac bench at each corner, before the servo).
     - misses f3db_low
     - Offset servo at z: a weak-inversion pair senses z - ref into a 7.5 pF integrator, which steers a degenerated PMOS against a fixed 4 uA sink at z. Its loop crosses unity near 0.4 kHz, so the multiplier is whole from a few kHz up.
     - Own rows f3db_low_dc_minus and f3db_low_dc_plus (CI): 80.2 to 124.9 kHz, within 0.5 % of the pole at ``ref``. Servo phase margin 89 degrees (own row stability_servo).
   * - R2-2
     - The offset term of b is about 15 % at ff_cold, not 4 %, and no mismatch run covers the corners where the pole is extreme.
     - can miss f3db_low
     - The servo removes the offset term: z - ref over 20 seeds has a sigma of 1.2 to 1.5 mV, against 4.7 mV on the first cut (ac bench, 20 seeds at tt, before the servo). Mismatch runs at the four outer corners as own rows.
     - Own rows f3db_low_mismatch_ends and f3db_high_mismatch_ends (CI): 78.8 to 128.5 kHz and 320.5 to 482.2 kHz over 80 seeded runs.
   * - R2-3
     - Only f3db_low is judged on the extracted layout, though most rows call for extraction. Drawn wiring of 0.8 pF over the estimate would move the high pole by 4 % and the low pole by 1 %.
     - can miss f3db_high after layout
     - Once the filter is drawn, the ac, step, thd, noise and toggle rows and the mismatch rows go into the drawn-cell configuration with unchanged limits. The layout is not drawn yet.
     - Listed in ``signoff/pending``.

Review of the first servo
-------------------------

The first servo (a weak-inversion sense pair into a MOS integrator returned to vss, steering a degenerated PMOS from vdd against a fixed 4 uA sink at z) was read again and each case was run on the schematic netlists from a real state rather than from the operating point. The transconductor and the servo were then redesigned. The auxiliary pair and the new servo are described in ``doc/design_notes.rst``. Figures marked CI come from ``signoff run signoff/thicap.toml`` on this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - SV-1
     - At power-up from zero the integrator capacitor started at vss, so the injector ran well above the sink and z sat 0.2 to 0.46 V above ``ref`` for 2.3 to 5.1 ms.
     - pole off for ms after power-up
     - Cs now returns to ``ref``, so s starts at ``ref`` with the supply, where the auxiliary pair is balanced.
     - Own row servo_startup_low (CI): 277 to 498 us over the corners, against 500 us. The same case in the high range, own row servo_startup_high, misses (1270 us at ss_cold) and is listed in ``signoff/pending``.
   * - SV-2
     - A 5 ms overload at ±150 mV wound the integrator to a rail, and z stayed more than 10 mV from ``ref`` for up to 5.5 ms after release.
     - bandwidth undefined for ms
     - The detectors grow exponentially with the error, so s slews at up to the full tail current while z is far off, and two diode-connected PMOS clamp s at about ±0.4 V from ``ref``, just past full steering of the auxiliary pair. A ±150 mV overload needs only ±150 mV at s and leaves it unclamped.
     - Own rows servo_overload_plus and servo_overload_minus (CI): 427 to 705 us, against 1000 us. A 1 V overload (scratch run) clamped s at +0.37 and -0.43 V and recovered in 0.67 ms at tt.
   * - SV-3
     - A 0.3 V supply step moved z by 132 to 186 mV, because the injector's drive followed vdd.
     - pole and THD off for ms after supply steps
     - The correction is now the imbalance of a pair whose second gate is ``ref``, and Cs and Cz return to ``ref``. What remains comes from the bench's 2 pF load, which returns to ground: ``out`` lags ``ref`` through R1 during the edge and z moves b times that. With the load removed the same step moves z by 4 mV (scratch run).
     - Own rows servo_supply_step_low and servo_supply_step_high (CI): 15.4 to 30.3 mV in the low range against 20 mV, which misses at four corners and is listed in ``signoff/pending``, and 3.9 to 6.8 mV in the high range.
   * - SV-4
     - After a range toggle with 25 to 40 mV of input DC, z stepped 49 to 90 mV and took up to 1.5 ms to return, because the held correction did not scale with the tail current.
     - pole off by 10 % for a ms after each toggle
     - The auxiliary pair has the size of the main pair, and its tail is a copy of the main tail, switched by the same signal. A given input DC then needs the same g - ``ref`` in both ranges, and a toggle leaves z balanced.
     - Own rows servo_toggle_dc_plus and servo_toggle_dc_minus (CI): at most 2.2 us at every corner and crossing, against 20 us.
   * - SV-5
     - The fixed 4 uA sink bounded the positive correction, and the low pole reached 136.2 kHz at ff_cold with 100 mV of input DC.
     - misses f3db_low
     - The auxiliary pair corrects in both directions up to full steering of its own tail, which covers the main pair's imbalance at ±100 mV in both ranges. The input DC range in the README is now ±100 mV.
     - Own rows f3db_low_dc_minus and f3db_low_dc_plus at ±100 mV (CI): 87.2 to 131.0 kHz. The gm of the main pair compresses at 100 mV, which is what raises the pole by up to 6 %.
