Supply step, attempt 2: servo through an auxiliary pair
=======================================================

Row ``servo_supply_step_low``: largest \|z - ``ref``\| through a -0.3 V then +0.3 V supply step with 1 us edges, low range, at most 20 mV.

Change: the servo redesigned to act through an auxiliary PMOS pair of the transconductor's size, with enlarged weak-inversion detectors and Cs on ``ref``. The servo's speed and its own path from the supply changed, the load term of attempt 1 did not.

Result (CI run of that tree, supply bench at the five corners): 15.4 to 30.3 mV, worst at ff_cold.

Analysis: the worst corner and its size follow the load term of attempt 1, which grows with b and with the supply's slew through R_s + R1 against C_L. A faster servo cannot take it up within the 1 us edge, and a slower one leaves it longer.
