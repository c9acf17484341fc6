High-range servo, attempt 1: detector size and mirror length
============================================================

Rows ``servo_startup_high``, ``servo_overload_high_plus`` and ``servo_overload_high_minus``: z within 10 mV of ``ref`` 0.5 ms after power-up and 1 ms after the release of a ±150 mV overload, high range.

Changes, each on the tree of its time: small detector devices, then enlarged detectors, then the transconductor's mirror at 16 um length to cut its systematic offset.

Results: 1334 us to settle after power-up at ss_cold with the small detectors, 1270 us with the enlarged ones (CI runs of those trees), and 1189 to 1208 us at ss_cold with the longer mirror (scratch runs). The offset was not the cause, and the longer mirror was not kept.

Analysis: in the high range the servo's loop gain is b, about 0.7 against 6.4 in the low range, so its time constant is about nine times longer (about 2 ms). The power-up ramp leaves s about 20 mV from its final value and an overload about 150 mV, and both decay that slowly.
