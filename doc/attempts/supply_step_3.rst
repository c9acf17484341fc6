Supply step, attempt 3: detector ratio 1:120
============================================

Row ``servo_supply_step_low``: largest \|z - ``ref``\| through a -0.3 V then +0.3 V supply step with 1 us edges, low range, at most 20 mV.

Change: the detectors' ratio raised to 1:120 with tails of 9 to 11 nA, longer clamps on s, the z capacitor returned to ``ref``.

Result (CI run of that tree, supply bench at the five corners): 15.3 to 30.0 mV, worst at ff_cold (30.0 mV). The high range, where b is about 0.7, stays within 6.2 mV, in line with the load term scaling with b.

Analysis: with the specification's 10 pF and the bench's grounded 2 pF load, the lag of ``out`` behind ``ref`` is set outside the IP, and z shows it multiplied by b. No circuit change of the IP removes it without changing b, which sets the pole. The row is out of reach with this capacitor and this load, and stays printed as unmet with its figure.
