Supply step, attempt 1: first servo with Cz and Cs on ref
=========================================================

Row ``servo_supply_step_low``: largest \|z - ``ref``\| through a -0.3 V then +0.3 V supply step with 1 us edges, low range, at most 20 mV.

Change: the first offset servo, with the z capacitor Cz and the servo capacitor Cs both returned to ``ref`` instead of vss, so that z and s follow ``ref`` through the step. A grounded Cz with R_MOS makes z lag ``ref`` by about R_MOS Cz dV/dt, some 15 mV at tt, and that term is gone.

Result (scratch runs of the supply bench on that tree): 21.1 mV at tt, 21.6 at ss_cold, 14.9 at ss_hot, 29.1 at ff_cold and 19.4 at ff_hot. The same deck with the 2 pF load cut to 1 fF gave 4.1 mV at tt, so the load is what is left.

Analysis: the bench's 2 pF load returns to ground, so ``out`` is charged through R_s + R1 while ``ref`` moves and lags by about (R_s + R1) C_L dV/dt (1 - exp(-1 us/tau)). z follows ``out`` - ``ref`` with gain b, about 19 mV at tt before any other effect. The term scales as (C_L / C) times the step on ``ref``, and it is the multiplier's correct answer to a real lag of ``out``.
