High-range servo, attempt 3: output mirrors switched with the range
===================================================================

Rows ``servo_startup_high``, ``servo_overload_high_plus`` and ``servo_overload_high_minus``: z within 10 mV of ``ref`` 0.5 ms after power-up and 1 ms after the release of a ±150 mV overload, high range.

Change: eight more mirror units on each side, turned on into s by ``hi`` and ``hi_b``.

Results (scratch runs at the four outer corners): the overload recovery in the high range became 0.2 to 0.8 mV at 1 ms. The switched-off units leak into s at 125 C, which left z 12.4 mV from ``ref`` at ff_hot in the low range, and the return to the low range took 80 to 130 us. Not kept.

Present tree, detector ratio 1:120 (CI): \|z - ``ref``\| from 0.5 to 2 ms after power-up is 7.8 to 11.9 mV (worst ss_cold), and from 1 to 2 ms after an overload 23.5 to 37.4 mV (worst ss_hot).

Analysis: a servo whose speed scales with the range needs up and down paths of equal depth, so that a change of their current leaves s alone, and no switched device on s. That design has not been tried, so these rows are not shown out of reach and stay open.
