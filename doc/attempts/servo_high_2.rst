High-range servo, attempt 2: detector tails switched with the range
===================================================================

Rows ``servo_startup_high``, ``servo_overload_high_plus`` and ``servo_overload_high_minus``: z within 10 mV of ``ref`` 0.5 ms after power-up and 1 ms after the release of a ±150 mV overload, high range.

Change: a second stack of eight tail units per detector, turned on by ``hi``, to raise the servo's gain in the high range by the factor that b loses.

Results (scratch runs at ss_cold, ss_hot and ff_cold): start-up in the high range fell to 62 to 113 us. The return to the low range with 40 mV of input DC then took 96 to 159 us against the 20 us of the toggle rows, and ss_cold stopped with a time step too small at the range edge. Not kept.

Analysis: the tail steps by eight units at once, and the down detector reaches s through two mirrors while the up detector needs one, so the two paths answer at different speeds and their difference lands on s at every range change.
