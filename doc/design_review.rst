Design review
=============

The thicap architecture was reviewed by reading before any circuit existed, and a second reading of it and the specification followed. Both worked concrete cases by hand, and neither simulated anything. The first circuit's servo was then reviewed again, with each case run, and the servo that replaced it had a review of its own. The tables keep each finding that held, what we changed and the test or run that covers it. Figures marked CI come from ``signoff run signoff/thicap.toml`` on the schematic netlists at the five corners, and figures marked extracted from ``signoff run signoff/thicap_layout.toml``, each on the tree of its review. The findings of the review of thicap carry the figures of the tree that closed them (79295b9), and the last three sections the figures of this tree. Other runs are named where they are used.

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
     - Confirmed on the first cut: -40.6 dBc at ss_cold with the well on ``ref``. The first finger's well now sits on z, which leaves 1 - n/2 of the square term. The replica and the second finger stay on ``ref``. On the first circuit the well on ``ref`` gave -41.5 dBc at ss_cold and the well on z -56.3 dBc (thd bench at each corner, the first on a copy with the well moved back).
     - thd_low at five corners (CI, -44.2 dBc worst at ff_cold, where the servo's detectors now cost most; extracted -43.5 dBc). Leaf DC sweep at ss_cold (``make dcsweep``): a1 = -6.31, a2 = 10.6 /V, a3 = 0.05 /V², incremental gain 1.35 times its mid value at -57.9 mV and half of it at -131 mV.
   * - DR-2
     - Steps of 10 mV move z by 66 mV and the triode conductance by 20 %, so a pole read from such steps is off by up to 15 %.
     - misses function_low
     - The step bench reads the pole from 1 mV steps, as the mean of both edges. Overshoot comes from 20 mV steps.
     - Step against ac (CI): 91.6 against 96.0 kHz at tt (-4.6 %), 100.6 against 105.9 kHz at ff_cold (-5.0 %). The servo, now faster, adds a slow tail to the step that reads the pole low. The estimator runs on a linear RC of known pole in ``tests/test_steppole.py``.
   * - DR-3
     - The buffer's output resistance lies in series with C and lowers the high-range pole by 3 to 9 %. A model with an ideal buffer misses model_pole_high.
     - misses model_pole_high
     - The model will carry r_o, the z pole and the buffer's DC level, all from the leaf cells. The model is not built yet.
     - Listed in ``signoff/pending``.
   * - DR-4
     - In the low range the opened loop is a band-pass that rises through unity near 140 kHz at a large lead. A margin read at the first crossing cannot fail.
     - stability_low cannot fail
     - The margin is read at the last falling unity crossing, and the crossover is printed.
     - ``tests/test_phasemargin.py``: a band-pass loop with a 30 degree margin, two falling crossings in both orders, a loop that stays below unity. Stability bench (CI): 84.1 degrees at 5.4 MHz at tt, 78.3 degrees worst (ff_cold).
   * - DR-5
     - A DC level at z moves b by n v0 / V_ov. Input DC, the replica current in the ``ref`` source and the offset at z each move the low pole by 5 to 10 %.
     - can miss f3db_low
     - An offset servo holds z at ``ref`` (see the second review). The replica runs at 2 uA. The input limit of ±2 mV is dropped.
     - ac prints z - ref (CI): 0.2 to 3.3 mV over the corners, and own rows hold it within ±10 mV, also over 20 seeds and with ±100 mV of input DC.
   * - DR-6
     - Corner shifts add linearly, and rppd rises with temperature, so the pole's extremes lie where the passives and temperature push the same way.
     - misses f3db_low at a crossing
     - Five corners. Every row runs at each, and mismatch runs at the outer four as own rows.
     - CI: 78.2 to 123.2 kHz and 320.5 to 474.1 kHz, extracted 78.0 to 122.5 kHz and 320.1 to 473.0 kHz. The crossings (``make crossing``) are listed in ``doc/design_notes.rst``.
   * - DR-7
     - At ss_cold the loop gain reaches 6. A z pole near 10 MHz, the w pole near 30 MHz and a mirror pole leave 42 to 44 degrees.
     - misses stability_low
     - Cz of 1 pF puts the z pole near 1.3 MHz at tt. The stability bench keeps the real replica on vc.
     - Stability bench (CI): at ss_cold 80.5 degrees, crossover 5.9 MHz, z pole 1.14 MHz. The servo's detectors add gate capacitance at z, which lowered the z pole from 1.36 MHz.
   * - DR-8
     - Entering the high range, the second finger's gate joins vc from a rail, and charge sharing lifts vc and switches the triode off for microseconds.
     - degrades settle_to_high
     - The second finger is short and vc carries 1 pF. Its two gate switches take hi and hi_b, and the weak pull-up of the first inverter delays the rise of hi_b, so they break before they make. A scratch run of the toggle deck at tt found gaps of 0.5 ns entering and 0.3 ns leaving the high range, which is thin. The finger is held off at ``ref`` rather than at vdd, which cuts the swing on its gate from about 3 V to 1.3 V.
     - Toggle bench (CI): vc moves 22 mV at tt (0.413 to 0.435 V) and 29 mV at worst (ff_cold). Settling takes 0.87 us to the high range and 1.46 us to the low range at tt, 1.88 us worst (ss_hot).
   * - DR-9
     - At 3.6 V the inverters and switches see more than the 3.3 V gate-source maximum of the process specification.
     - reliability
     - The supply range is the specification's, so no circuit change. It is stated in the README.
     - The run at 3.6 V with the kit's SOA checks on (``make soa``) is recorded in ``doc/design_notes.rst``: the gate stress of the inverters and switches is real, the drain and junction warnings are not.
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
     - Offset servo at z. The first one (a weak-inversion pair into a 7.5 pF integrator, steering a degenerated PMOS against a fixed 4 uA sink at z) was replaced after the review below by an auxiliary pair in the transconductor.
     - Own rows f3db_low_dc_minus and f3db_low_dc_plus, now at ±100 mV (CI): 87.1 to 130.3 kHz. Servo phase margin 84.9 degrees worst (own row stability_servo).
   * - R2-2
     - The offset term of b is about 15 % at ff_cold, not 4 %, and no mismatch run covers the corners where the pole is extreme.
     - can miss f3db_low
     - The servo removes the offset term: z - ref over 20 seeds has a sigma of 1.2 to 1.5 mV, against 4.7 mV on the first cut (ac bench, 20 seeds at tt, before the servo). Mismatch runs at the four outer corners as own rows.
     - Own rows f3db_low_mismatch_ends and f3db_high_mismatch_ends over 80 seeded runs (CI): 76.7 to 125.3 kHz and 317.3 to 476.3 kHz, extracted 76.3 to 125.3 kHz and 317.6 to 478.5 kHz.
   * - R2-3
     - Only f3db_low is judged on the extracted layout, though most rows call for extraction. Drawn wiring of 0.8 pF over the estimate would move the high pole by 4 % and the low pole by 1 %.
     - can miss f3db_high after layout
     - The filter is drawn, and the ac, step, thd, noise and toggle rows and the mismatch rows are held on its extracted netlist with unchanged limits.
     - ``signoff run signoff/thicap_layout.toml`` (extracted): every row met at the five corners and over mismatch.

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
     - Own row servo_startup_low (CI): 161 to 342 us over the corners, against 500 us, and 220 to 423 us with ±100 mV of input DC. In the high range, own row servo_startup_high, z is still up to 11.9 mV off between 0.5 and 2 ms (ss_cold), which is listed in ``signoff/pending`` (SR-3).
   * - SV-2
     - A 5 ms overload at ±150 mV wound the integrator to a rail, and z stayed more than 10 mV from ``ref`` for up to 5.5 ms after release.
     - bandwidth undefined for ms
     - The detectors grow exponentially with the error, so s slews at up to the full tail current while z is far off, and two diode-connected PMOS clamp s at about ±0.4 V from ``ref``, just past full steering of the auxiliary pair. A ±150 mV overload needs only ±150 mV at s and leaves it unclamped.
     - Own rows servo_overload_plus and servo_overload_minus (CI): 224 to 460 us, against 1000 us. The high range misses (SR-3). A 1 V overload (scratch runs at tt, ss_cold and ff_hot) clamped s at +0.32 to +0.37 V and -0.35 to -0.44 V, and z recovered within 0.46 ms.
   * - SV-3
     - A 0.3 V supply step moved z by 132 to 186 mV, because the injector's drive followed vdd.
     - pole and THD off for ms after supply steps
     - The correction is now the imbalance of a pair whose second gate is ``ref``, and Cs and Cz return to ``ref``. What remains comes from the bench's 2 pF load, which returns to ground: ``out`` lags ``ref`` through R1 during the edge and z moves b times that. With the load removed the same step moves z by 4 mV (scratch run).
     - Own rows servo_supply_step_low and servo_supply_step_high (CI): 15.3 to 30.0 mV in the low range against 20 mV, which misses at four corners and is listed in ``signoff/pending``, and 3.7 to 6.2 mV in the high range.
   * - SV-4
     - After a range toggle with 25 to 40 mV of input DC, z stepped 49 to 90 mV and took up to 1.5 ms to return, because the held correction did not scale with the tail current.
     - pole off by 10 % for a ms after each toggle
     - The auxiliary pair has the size of the main pair, and its tail is a copy of the main tail, switched by the same signal. A given input DC then needs the same g - ``ref`` in both ranges, and a toggle leaves z balanced.
     - Own rows servo_toggle_dc_plus and servo_toggle_dc_minus (CI): at most 1.3 us at every corner, against 20 us.
   * - SV-5
     - The fixed 4 uA sink bounded the positive correction, and the low pole reached 136.2 kHz at ff_cold with 100 mV of input DC.
     - misses f3db_low
     - The auxiliary pair corrects in both directions up to full steering of its own tail, which covers the main pair's imbalance at ±100 mV in both ranges. The input DC range in the README is now ±100 mV.
     - Own rows f3db_low_dc_minus and f3db_low_dc_plus at ±100 mV (CI): 87.1 to 130.3 kHz. The gm of the main pair compresses at 100 mV, which is what raises the pole by up to 6 %.

Review of the new servo
-----------------------

The auxiliary pair and the new servo were given, with the specification, the plan and the netlists, to a reviewer who had no part in them, with the task of finding cases that fail. Each case below was run by the reviewer on scratch copies of the schematic netlists, and its fix was then checked by the project's own rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case (as run)
     - Severity
     - Fix, or reason for none
     - Test or run
   * - SR-1
     - The first clamps (0.5 by 2 um) leak at 125 C. At ff_hot with 100 mV of input DC they drew 28 and 19 pA from s against about 100 pA in the detectors, and z sat 17.8 mV from ``ref`` (+13.4 to +21.4 mV over 20 seeds). A toggle with 100 mV of input DC then left z 26 mV off after 20 us.
     - misses the servo's purpose at the ends of the input DC range
     - Clamps of 0.5 by 13 um, and detector tails of twice the current.
     - Own rows zoffset_low_dc_plus and zoffset_low_dc_minus (CI): at most 4.7 mV at every corner.
   * - SR-2
     - The servo leaves z 4.5 mV above ``ref`` at ff_hot, and 20 seeds there spread from -3.9 to +9.1 mV, so the 10 mV of zoffset_low_mismatch is thin at the hot corners, where that row does not run.
     - thin margin
     - Same changes as SR-1.
     - Own row zoffset_low_mismatch_hot (CI): -6.8 to +7.8 mV over 20 seeds at ss_hot and ff_hot.
   * - SR-3
     - In the high range the servo is about nine times slower, because its loop gain is b. One millisecond after a ±150 mV overload, z was 26 to 37 mV from ``ref`` at every corner, and power-up in the high range with 40 mV of input DC took 2.2 to 2.8 ms.
     - misses the servo targets in the high range
     - Not fixed. Three ways to make the servo's speed follow the range were tried and undone, because each broke a row that is met now. They are recorded in ``doc/design_notes.rst``.
     - Own rows servo_overload_high_plus, servo_overload_high_minus and servo_startup_high (CI): 23.5 to 37.4 mV and 7.8 to 11.9 mV against 10 mV. Listed in ``signoff/pending``.
   * - SR-4
     - Power-up in the low range with 100 mV of input DC took 545 us at ss_cold and 719 us at ss_hot, and never settled at ff_hot (SR-1).
     - misses the start-up target at the ends of the input DC range
     - Detector ratio raised to 1:120 with twice the tail current, so the servo crosses over at 0.7 to 1.4 kHz, and the clamps of SR-1.
     - Own rows servo_startup_dc_plus and servo_startup_dc_minus (CI): 220 to 423 us.

The reviewer also ran, and found no fault in: a 5 ms overload of ±0.5 V in the low range (565 to 885 us to recover, before the changes above), THD at ss_cold with ±100 mV of input DC (-48.0 to -55.2 dBc), and toggles with ±100 mV of input DC at four corners (within 7 mV after 20 us). Reasoned only, not run: leakage of the well of Mcu, which sits on s and is not in the schematic models, and the servo's stability in the high range.

Review of the model
-------------------

The real-number model, its testbench and the bench that feeds it were given, with the specification, the plan and the netlists, to a reviewer who had no part in them, with the task of finding cases that fail. The reviewer ran each case below on scratch copies, at tt and ss_cold unless named, against the tree of the time. The fixes were then run by the model's own testbench and by ``signoff sim signoff/thicap.toml model`` at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case (as run)
     - Severity
     - Fix, or reason for none
     - Test or run
   * - MR-1
     - The model's THD at 20 mVpp reads 5.6 dB better than the transistors at tt (-53.9 against -48.3 dBc) and 5.0 dB at ss_cold (-50.0 against -45.0 dBc), so model_thd_low prints met at ss_cold where the transistors miss -46 dBc. The servo's output current lags the 10 kHz tone: the servo cell alone, driven with 60 mV at 10 kHz on z, gives a fundamental of 0.386 nA at -32 degrees against 0.467 nA at 0 degrees from the static table, and 41 pA at the second harmonic against 0.6 pA. With the servo held still, transistors and model agree within 0.1 dB (-56.27 and -56.16 dBc).
     - high for the stretch rows, which gate nothing
     - Not fixed. The detector mirrors run at tens of pA and their poles move with the current, which a static table cannot express. The bench now also runs the transistors' THD at each corner and prints the gap (thd_gap_low_db), and the datasheet gives both figures and the largest input from the transistors at tt and ss_cold.
     - Model bench at five corners: thd_gap_low_db -4.1 to -5.6 dB. ``make records``: transistors against model at 20, 64 and 111 mVpp at tt and ss_cold.
   * - MR-2
     - With 100 mV of input DC either way the model's low pole missed the transistors by -7.8 and -7.6 % at tt (96.15 against 104.32 and 104.12 kHz), because the cubic was always taken at balance while both pairs run 100 mV unbalanced.
     - medium
     - A second leaf deck fits the cubic again with the input 100 mV above and below ``ref``, with the servo's gate at its closed-loop value there. The model takes the cubic on the parabola through the three levels, at the DC that the servo has taken up.
     - Model bench: pole_err_low_dcp100_pct and pole_err_low_dcm100_pct, within ±0.25 % at the five corners. Testbench case dc_pole_plus and dc_pole_minus (A1 of 4 and 19 at the two levels).
   * - MR-3
     - The analyser kept input DC in its sums, so gain_db at 100 mV read -2.97 instead of -3.01 dB and the pole 97.39 instead of 96.15 kHz. distortion() restarted the servo at zero whatever the input DC and settled for one period, which read -43.2 dBc at 100 mV of DC against -53.7 dBc settled.
     - medium
     - The analyser takes the input DC out of both sums. The model starts from the operating point of its first input sample with the servo settled on that DC, and distortion() restarts it there.
     - Testbench case dc_pole_plus and dc_pole_minus; model bench pole_err_low_dcp100_pct.
   * - MR-4
     - The testbench passed with r_o doubled or dropped, f_z halved, the sign of A3 flipped, or g_z and A1 swapped.
     - medium
     - Known-answer cases for the shelf of r_o at 2 MHz, the gain at a 1 MHz z pole, HD3 size and phase for either sign of A3, HD2 phase for either sign of A2 against its expected value, and a servo with g_z unequal to A1.
     - Testbench, 14 checks. Each of the four mutations (r_o doubled, f_z halved, A3 negated in the step, g_z and A1 swapped) fails at least one (scratch run in Icarus).
   * - MR-5
     - The bench searched only ngspice's stdout for errors, and a deck whose measure failed on stderr still gave a value.
     - low
     - The bench searches the whole log of each deck.
     - ``tests/test_model.py``, test_spice_error_on_stderr_fails.
   * - MR-6
     - The loader took 9.0e3.7, 9000-5 and 9e3e-3 as 9000 and 1e999 as infinity, and Verilator took 9e as 9 where Icarus refused it.
     - low
     - Each value must be a whole number token and finite.
     - ``tests/test_model.py``, test_garbled_number in both simulators.
   * - MR-7
     - About half of the +0.6 to +0.8 % bias of the high pole came from the estimated wire load on ``out`` and p, which the leaf deck left out.
     - low
     - The leaf decks carry the same 80 fF on p, which joins C_x.
     - Model bench: pole_err_high_pct +0.24 to +0.57 % at the five corners.
   * - MR-8
     - A model that is never loaded drives ``out`` at 0 V without a message (read, not run).
     - low
     - The first step stops with an error when no parameter file was loaded.
     - Read.

The reviewer also checked, and found sound: the step against the plan's equations and the signs of A1, k_g, the servo table and r_o; 10 ns against 2.5 ns steps (0.02 and 0.075 % on the poles, 0.002 dB on THD); the analyser's sample pairing and whole-period windows; harmonics 2 to 10 and the -3.0103 dB point as the transistor benches take them; Icarus against Verilator (identical figures); and the R1 fault, which moves the filter to 171.5 kHz while the model stays at 96.2 kHz because ``devices.sp`` draws R1 as designed. Not checked by the reviewer: ff_hot, the high range's THD, the record mode, the extracted configuration and Verilator on the mutations.

Review of the pre-filtered servo
--------------------------------

The servo that replaced the exponential detectors (fine pairs behind a pre-filter, fast pairs on z, tails steered with the range, and a charge dummy) was given, with the specification, the plan and the netlists, to a reviewer who had no part in it, with the task of finding cases that fail. The reviewer ran each case with ``signoff sim`` on a copy of the schematic netlists of its first cut, at the corners named. The fixes were then run by the project's own rows on this tree (CI).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case (as run)
     - Severity
     - Fix, or reason for none
     - Test or run
   * - PR-1
     - The rangedc bench stopped with a time step too small at ss_cold (50.004 us, the rising range edge) and at ff_cold (250.014 us, the falling edge), twice in the same place. The reviewer's own toggle and overload decks stopped at range edges at ss_cold and ff_hot too.
     - the toggle rows have no value at two corners
     - The pre-filter was two triode PMOS of 90 um in series. A single device of 180 um and three of 60 um both ran rangedc at ss_cold and ff_cold and startup at tt and ff_cold (scratch runs). The three devices of 60 um fit the block. Their inner nodes carry 10 fF each of estimated wire load, without which the toggle bench and two ac seeds stopped in the same way (design notes), and every bench runs at the five corners (CI).
     - Own rows servo_toggle_dc_plus and servo_toggle_dc_minus (CI): at most 0.51 us at every corner.
   * - PR-2
     - zoffset_low_mismatch_hot reached -10.62 mV at ss_hot and -11.44 mV at ff_hot (sample 17), mean about -3.6 mV and sigma 3.5 mV.
     - an own row fails
     - Operating points at ff_hot showed the cause. The NMOS pairs' standing currents rise faster with temperature than the PMOS pairs' (fast pairs 23.9 against 17.2 pA), while 12.6 pA of gate-induced drain leakage of the down PMOS enters dn. The tail and bias devices are now 6 um long (sigma 3.0 mV in a scratch run), and a leakage dummy on dn centres the offset at 125 C (-0.03, 0.31 and 0.81 mV at tt, ss_hot and ff_hot). The dummy's leakage is the PDK model's.
     - Own rows zoffset_low_mismatch (CI): -3.75 to 5.18 mV at tt; zoffset_low_mismatch_hot (CI): -3.47 to 6.42 mV.
   * - PR-3
     - Power-up over 10 seeds at ss_hot took up to 524 us in the low range and 525 us with -100 mV of input DC, against the 500 us that the corner rows hold.
     - would miss start-up on some parts at ss_hot
     - Not fixed. The fixes of PR-2 centred the offset, but a run of 10 seeds at ss_hot on this tree still gives 405 to 557 us in the low range and 402 to 656 us with -100 mV of input DC (three and four seeds over 500 us). The approach to ``ref`` ends on the small-signal loop, which crosses over at 0.90 kHz at ss_hot against 1.36 kHz at tt, because the fine tails are a fixed current while the pairs' gm falls with temperature. A tail current that rises with temperature would even out the crossover, and it is not built. No row runs start-up over seeds. It is listed as a note in ``signoff/pending``.
     - Scratch run, startup bench at ss_hot with 10 seeds (``signoff sim signoff/thicap.toml startup --corner ss_hot --samples 10``).
   * - PR-4
     - A range change back to the low range with -100 mV of input DC at ff_hot took 20.6 us to come within 10 mV, against the 20 us that the toggle rows hold at ±40 mV.
     - thin margin on the toggle rows over mismatch
     - The charge dummy is now an exact copy of the auxiliary pair's device, and with the offset centred (PR-2) z no longer starts 5 mV off. The reviewer's deck on this tree brings z within 10 mV in at most 0.58 us after either change with ±100 mV of input DC, and in at most 8.0 us from the start of 10 us range edges with ±40 mV, at the five corners.
     - Own rows servo_toggle_dc_plus and servo_toggle_dc_minus (CI), and the reviewer's deck with ±100 mV rerun on this tree (scratch run at the five corners).
   * - PR-5
     - The step pole read 1.91 % under the ac pole at tt, 5.15 % at ss_cold and 5.25 % at ff_cold, and the servo crossed over at 1.38 to 1.97 kHz, twice the plan's 0.7 kHz.
     - thin margin on the 2 % target at tt
     - Kept. A lower crossover slows power-up at ss_hot further (PR-3). The step bench prints the distance at every corner, and the README gives it.
     - Step bench (CI): pole_low_err_pct -1.91 % at tt, -5.15 % at ss_cold, -0.82 % at ss_hot, -5.22 % at ff_cold, -0.72 % at ff_hot.
   * - PR-6
     - The fine pairs are expansive, not linear: their gain at 64 and 100 mV of error is 1.8 to 5.3 times the small-signal gain, and up and down differ (1804 against 1146 pA at ±100 mV). The netlist's comment claimed ±100 mV of linear range. THD with +100 mV of input DC was 10 to 12 dB worse than with -100 mV.
     - comment false, THD margin with input DC
     - The comment now says what the pairs do. Their current is limited by the tail, so large errors are bounded. The rows with input DC keep 12 dB to the specification's limit.
     - Own rows thd_low_dc_plus and thd_low_dc_minus (CI): -52.11 dBc (ss_cold) and -60.82 dBc (ff_cold) at worst.
   * - PR-7
     - The fine gain rose 7.6 times from the low to the high range against a ratio of b near 9, so the servo crossed over at 1.38 kHz in the low range and 0.99 kHz in the high range at tt.
     - loop gain unequal between the ranges
     - The fast pairs' share does not scale with the range. The steered tail is now 33 units, not 24, so the fine gain rises 12 times.
     - Stability bench (CI): crossover 1.36 and 1.27 kHz at tt, 0.90 and 0.83 kHz at ss_hot, 1.92 and 1.84 kHz at ff_cold (low and high range); margins 76.8 to 79.7 and 79.9 to 82.2 degrees.
   * - PR-8
     - ``signoff/pending`` still listed the three high-range servo rows, met at 0.70 to 3.95 mV and 0.015 to 1.93 mV, and the design notes had no section on the new servo.
     - stale records
     - The rows left ``signoff/pending``, and the design notes have a section on this servo.
     - ``make`` (its signoff run fails on a pending row under which nothing fails).
   * - PR-9
     - The clamp Mcu has its n-well on s, and that well's junction to the substrate is not in the MOS model, so its leakage into s at 125 C is not simulated (read, not run).
     - unknown offset at 125 C
     - Not fixed. The well is the smallest that the clamp allows. Its leakage adds to the offset of PR-2 and is not measured.
     - Read.

The reviewer also ran, and found no fault in: stability at five corners in both ranges and with ±100 mV of input DC (76.6 to 86.0 degrees); power-up and overload at five corners; power-up in the high range with ±100 mV of input DC and with the range changed during power-up (within 498 us); overload combined with range changes and input DC at tt and ss_hot (recovery within 514 us); 10 us range edges (z within 10 mV in 8 us); a 1 ms supply ramp at ss_hot; THD at 50 mVpp (-40.4 dBc at ff_cold); and the ac bench over seeds at the hot corners. Not run by the reviewer: the supply, noise and model benches, anything extracted, seeds of the THD at ss_cold, and edges of hi and hi_b apart.

Findings of the review of thicap, closed here
---------------------------------------------

The review of thicap before its second-order version left these findings to the servo. Each is now covered by a row or a run on this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Finding
     - Severity
     - What was done
     - Test or run
   * - RV-1
     - THD over 20 extracted seeds spread from -44.97 to -41.72 dBc at ff_cold and from -45.94 to -42.87 dBc at ss_cold, and no row watched it. With the servo held still THD was -56.5 dBc at tt.
     - 1.7 dB from thd_low over mismatch
     - The detectors that set the loop gain sit behind a pre-filter near 7.5 kHz and are 30 times unbalanced, and the exponential pairs on z act only beyond about 0.2 V.
     - Own rows thd_low_own at every corner (CI: -54.13 dBc worst, ff_cold; extracted: -52.72 dBc, ff_cold), thd_low_dc_plus and thd_low_dc_minus (CI), and thd_low_mismatch_ends over 20 extracted seeds at ff_cold and ss_cold (extracted: -56.10 to -50.25 dBc).
   * - RV-2
     - ``make`` stopped with Error 1 on a fresh clone, because ``signoff sim`` exits non-zero on the pending rows at tt.
     - the main command failed for every user
     - ``make`` now runs the rows of every bench at tt through ``signoff run`` on a configuration cut down to tt (``benches/corner_config.py``), which applies ``signoff/pending`` and exits 0 when only listed rows miss. A failed build, a crash or a miss that is not listed still stops it.
     - ``make`` on a clean clone with an empty HOME, run on an earlier commit of this change (exit 0 once the met high-range rows had left ``signoff/pending``).
   * - RV-3
     - The step's low pole read 91.6 kHz at tt against 96.0 kHz from .ac (-4.6 %).
     - thin margin on a locked row
     - The small-signal loop now crosses over at 1.36 kHz with a pre-filter, and the step bench takes the ac pole again in the same deck.
     - Step bench (CI): 93.14 against 94.95 kHz at tt (-1.91 %), within the 2 % target. The other corners are in PR-5.
   * - RV-4
     - Supply rejection at ``out`` fell to about -15 dB (low range) and -6 dB (high range) at 1 MHz and to -2 to -3 dB at worst above 1 MHz.
     - no row, but supply noise above 1 MHz reaches the ADC
     - The ac bench prints the rejection with ``vdd`` driven and ``ref`` held by its own source, and the datasheet states it at every corner. A quiet rail for the buffers is left for later work.
     - Ac bench (CI): -57.5 dB at 1 kHz, -20.8 and -17.9 dB at 100 kHz, -15.0 and -6.3 dB at 1 MHz, -1.7 and -2.7 dB worst above 1 MHz at tt (low and high range). The datasheet gives every corner.
   * - TR-3
     - A pre-filter in front of exponential detectors rings, because their large-signal gain carries the crossover past the pre-filter's pole. Linear detectors alone need a crossover of at least 2.4 kHz.
     - servo_startup_dc and servo_overload rows
     - The exponential pairs see unfiltered z with their knee near 0.2 V, and the pairs behind the pre-filter are limited by their tail current. The pre-filter's gate is vc. Cf is 30 by 30 um, because 37 by 37 um overshot 10.2 mV at power-up at ss_cold (design notes).
     - Own rows servo_startup_low (321.7 to 426.2 us), servo_startup_dc_plus and servo_startup_dc_minus (at most 444.7 us), servo_overload_plus and servo_overload_minus (at most 330.8 us), and the three high-range rows (at most 1.33 mV), all CI.
Review of the servo rework
--------------------------

The reworked servo, the drawn filter of the previous tree and its documents were measured from a clean clone: CI with an empty HOME, the ac bench's operating points over 20 seeds at ss_cold on both configurations, start-up over 20 seeds at ss_cold, and the layout scripts by reading. A reviewer with no part in the plan then read the plan, the specification and the as-built netlists, rows and layout scripts, and measured the committed GDS, without simulating. The findings and what covers each on this tree:

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Finding
     - Severity
     - What was done
     - Test or run
   * - RV-7
     - In the ac bench (six filters in one deck) Newton failed at ss_cold on schematic seeds 7, 8 and 14 and extracted seeds 6, 12, 16, 17 and 19, and ngspice fell back to a transient operating point with z 290 to 420 mV below ``ref`` in the low range. The f3db rows read that state, and no z-offset row ran at ss_cold or on the extracted configuration.
     - figures taken from a wrong state
     - The ac bench sets nodesets at the settled state: z and the servo's pre-filter node at ``ref``, and s at the input's DC. Without the pre-filter node the same seeds still fell back.
     - Own rows zoffset_low_mismatch_ends, zoffset_high_mismatch_ends, zoffset_low_dc_plus_mismatch_ends and zoffset_low_dc_minus_mismatch_ends over 20 seeds at the four outer corners on both configurations, on the runs of the f3db seed rows (CI: -7.3 to 7.2 mV on the schematic and -7.4 to 7.1 mV extracted). No CI run prints the transient-fallback note.
   * - RV-8
     - Power-up over 20 seeds took 380 to 571 us at ss_cold in the low range, five seeds over 500 us.
     - the pole out of its window for longer than the rows allow
     - The wells of the PMOS detector pairs moved to ``vdd`` and the nanoamp nodes shrank (design notes, Power-up over mismatch).
     - Own rows servo_startup_low_seeds, servo_startup_dc_plus_seeds and servo_startup_dc_minus_seeds over 20 seeds at ss_cold and ss_hot, on a short deck of three low-range filters, with the time in each band printed per seed (CI: at most 371 us, at ss_cold with the input 100 mV below ``ref``, against 575 us on the previous tree).
   * - RV-9
     - The drawn filter was 41,320 um2, 0.81 times a plain 76 pF cap_cmim, and the layout scripts 3,277 lines, with helpers defined five times and procedures that searched for free tracks.
     - the multiplier's reason to exist
     - The filter is redrawn as a carpet of its six plates over one field of devices, from a floorplan added up first (``doc/floorplan.rst``). One helper file and one short file per block place the devices at written coordinates and wire them on written tracks, 833 lines in all, and nothing searches for a path.
     - Own row area on the drawn configuration (CI: 14,958 um2), with every extracted row met
   * - RV-10
     - The servo, a leaf cell, was hand-written SPICE.
     - a requirement of the specification
     - The servo is ``xschem/thicap_servo.sch``, converted device for device from the former netlist, with the reason for each size beside its device. ``make netlist`` writes its netlist like the other leaves.
     - The netlist that the Makefile writes is the one that CI simulates, and ``tests/test_leaf_netlists.py`` reads it.
   * - RV-11
     - The model's servo had no pre-filter, and its THD at 20 mVpp read 2.2 to 6.5 dB worse than the transistors'.
     - the model misstated the product's distortion
     - The model's fine detectors see z through the pre-filter's pole, the fast ones z itself, and both reach s through one mirror lag, each taken from a leaf-cell simulation at the corner (design notes, Servo in the model).
     - Own row model_thd_gap_low, -2 to +2 dB, on the model bench at the five corners (CI: -0.11 to +0.50 dB).
   * - CR-1
     - The blocks' bare device area (servo 6,469 um2, transconductor 2,900 um2) did not fit under the ref-bottomed plates.
     - the area row fails as planned
     - The servo's MOS gate area fell from 2,766 to 1,440 um2, and devices lie under C's plates too (``doc/floorplan.rst``).
     - Own row area on the drawn configuration (CI: 14,958 um2), with every extracted row met, and the extracted THD, noise, peaking and overshoot rows.
   * - CR-2
     - A temperature-tracking fine tail would slow ss_cold further, and small-signal gain is not what limited ss_cold.
     - the start-up seed rows fail
     - The time per seed in each band showed the large-signal path as the limit, and the change acts there with the tail currents as they were.
     - The start-up seed rows above, with the breakdown printed.
   * - CR-3
     - The z-offset rows and nodesets would name nodes that the flat extracted netlist lacks. Checked and not a fault.
     - none
     - The drawn filter labels z, s, vc and the pre-filter node.
     - The z-offset rows on the drawn configuration.
   * - CR-4
     - CI took 1,885 s on one machine, and the new seed rows would add runs.
     - the 30-minute CI budget
     - The z-offset rows ride on the f3db seed runs, the start-up seeds run on a deck of about 10 s, both configurations run at once, and CI prints the time of every bench.
     - CI prints its time and a table of runs and seconds per run for every bench. It took 2774 s on 8 cores on the previous tree and 1225 s on this one, with the same runs, so the 30 minutes are not held with margin and ``signoff/pending`` lists it (ci_time). The drawn configuration's ac runs (41 s each on this tree, two operating points by gmin stepping) and its five step runs take most of it.

Review of the resized servo
---------------------------

The resized servo and the ac bench's nodesets were given, with the specification, the plan and the netlists, to a reviewer who had no part in them, with the task of finding cases that fail. The reviewer ran each case with ``signoff sim`` on copies of the configuration and of the benches, at the corners named, and edited no project file.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case (as run)
     - Severity
     - What was done
     - Test or run
   * - SR-1
     - The rangedc bench (range toggles with ±40 mV of input DC) over 10 seeds: after the change from the high to the low range z leaves the 10 mV band and is still outside it 200 us later in 5 of 10 seeds at ss_hot and 2 of 10 at ss_cold. On seed 8 at ss_hot with +40 mV, z goes from -2.9 mV before the change to -31.8 mV 20 us after it, and is at -14.4 mV 200 us after it. Without mismatch it settles in 0.6 us. Every operating point came from Newton.
     - z, and with it the pole, off its settled state for up to 0.3 ms after each change to the low range, on real parts
     - Not fixed on this tree. A longer deck (2 ms, input DC of 0 and ±40 mV, 10 seeds) gives up to 277 us to return within 10 mV at ss_hot, 242 us at tt and 237 us at ff_hot, with peaks of 79 to 95 mV, and the servo of the previous tree gives the same (up to 304 us). The change from low to high settles within 0.13 us, and ``out`` stays within 0.026 mV of its final value from 20 us on, so the specification's toggle row holds. The likely cause, not yet isolated by a run, is that the transconductor's offset against the auxiliary pair differs between the two tail currents. The servo trims it in the high range, and the low range's gain of about 7 then shows the difference at z.
     - Listed in ``signoff/pending`` (servo_toggle_mismatch). The own rows servo_toggle_dc_plus and servo_toggle_dc_minus run without mismatch and do not see it.
   * - SR-2
     - Power-up with ibias arriving 300 us after the supplies, 20 seeds at ss_cold: seed 4 stops at 2 us with a time step too small on ``hi_b`` in the bias cell's range inverter, while vdd ramps without ibias.
     - a deck that cannot run on one seed
     - Not fixed on this tree. The other 19 seeds settle within 371 us of ibias.
     - Listed in ``signoff/pending`` (startup_late_bias). No bench ramps vdd without ibias.

The reviewer also ran, and found no fault in: the ac bench over 20 seeds at the four outer corners (z within -7.3 and +7.2 mV, sigma up to 3.2 mV, low pole 75.9 to 123.5 kHz); the ac deck's operating point followed by 4 ms of transient over 10 seeds at ss_cold and ss_hot (z moved by at most 6 uV, so the nodesets lead Newton to the settled state, and z at the operating point equals z after a power-up of the same seed); the startup_seeds bench over 20 seeds at ss_cold and ss_hot (at most 426 us) and at ss_hot with 3.6 V (362 us); a 1 ms supply ramp; power-up in the high range, then a change to the low range; range changes with ±100 mV of input DC; overload over 10 seeds at ss_cold and ss_hot (at most 293 us and 5.1 mV); THD over 20 seeds at ss_cold and ff_cold (-56.4 to -52.0 dBc); servo stability over 10 seeds at ss_hot (78.2 degrees at worst); and the toggle bench over 10 seeds at ss_hot (2.55 us). A step of input DC from -100 to +100 mV, which no row holds, took 157 to 301 us in the low range and 323 to 475 us in the high range at ss_hot. Not run by the reviewer: the extracted configuration, the supply bench over seeds, startup_seeds at tt and the fast corners, and more than 20 seeds of the ac bench.

Datasheet and abstract
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Finding
     - Severity
     - What was done
     - Test or run
   * - DS-1
     - The largest input at -40 dBc was interpolated across the THD knee (80 mVpp gives -39.2 dBc at tt). The LEF abstract ended 0.27 um below the GDS.
     - misstated ratings
     - Bounds from check points, FIXED_BBOX
     - Own row lef_box
