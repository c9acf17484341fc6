#!/usr/bin/env python3

import math
import os
import sys
from pathlib import Path

import numpy as np

from wrtable import read_table as read_wrdata

COLUMNS = ["freq", "tmag_low", "tphase_low", "tmag_high", "tphase_high", "zmag_low", "tmag_servo", "tphase_servo",
           "tmag_servo_high", "tphase_servo_high"]
MIN_POINTS = 20


def read_table(path):
    table = read_wrdata(path, COLUMNS, MIN_POINTS)
    if np.any(table["freq"] <= 0):
        raise ValueError(f"{path}: frequency not positive and increasing")
    return table


def phase_margin(freq, mag, phase_deg):
    """Margin in degrees and crossover in Hz at the last falling unity crossing.

    A loop that never reaches unity has a margin of 180 and no crossover.
    """
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if np.any(mag <= 0):
        raise ValueError("loop gain magnitude not positive")

    # The phase is unwrapped and taken near 0 where |T| is largest, because the
    # raw phase may carry any multiple of 360 degrees.
    phase = np.degrees(np.unwrap(np.radians(np.asarray(phase_deg, dtype=float))))
    peak = phase[np.argmax(mag)]
    phase -= 360.0 * math.floor((peak + 180.0) / 360.0)

    if mag.max() < 1.0:
        return 180.0, None
    if mag[-1] >= 1.0:
        raise ValueError("loop gain still at or above unity at the end of the sweep")

    falling = np.nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0]
    index = falling[-1]
    log_mag = np.log(mag[index:index + 2])
    share = log_mag[0] / (log_mag[0] - log_mag[1])
    log_freq = np.log(freq[index:index + 2])
    crossover = math.exp(log_freq[0] + share * (log_freq[1] - log_freq[0]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + crossing_phase, crossover


def corner_above_peak(freq, mag):
    """First frequency above the peak of mag where it has fallen by 3 dB."""
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    peak = int(np.argmax(mag))
    level = mag[peak] / math.sqrt(2.0)
    below = np.nonzero(mag[peak:] < level)[0]
    if below.size == 0:
        raise ValueError("no 3 dB point above the peak")
    index = peak + below[0] - 1
    log_mag = np.log(mag[index:index + 2])
    share = (log_mag[0] - math.log(level)) / (log_mag[0] - log_mag[1])
    log_freq = np.log(freq[index:index + 2])
    return math.exp(log_freq[0] + share * (log_freq[1] - log_freq[0]))


def figures(table):
    pm_low, cross_low = phase_margin(table["freq"], table["tmag_low"], table["tphase_low"])
    pm_high, cross_high = phase_margin(table["freq"], table["tmag_high"], table["tphase_high"])
    zpole = corner_above_peak(table["freq"], table["zmag_low"])
    pm_servo, cross_servo = phase_margin(table["freq"], table["tmag_servo"], table["tphase_servo"])
    pm_servo_high, cross_servo_high = phase_margin(table["freq"], table["tmag_servo_high"],
                                                   table["tphase_servo_high"])

    # A loop that stays below unity has no crossover, so it is printed as 0.
    return {
        "pm_low_deg": pm_low,
        "pm_high_deg": pm_high,
        "crossover_low_mhz": (cross_low or 0.0) / 1e6,
        "crossover_high_mhz": (cross_high or 0.0) / 1e6,
        "zpole_low_mhz": zpole / 1e6,
        "pm_servo_deg": pm_servo,
        "crossover_servo_khz": (cross_servo or 0.0) / 1e3,
        "pm_servo_high_deg": pm_servo_high,
        "crossover_servo_high_khz": (cross_servo_high or 0.0) / 1e3,
    }


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "loopgain.txt"
    else:
        print("phasemargin: no file given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2

    try:
        values = figures(read_table(path))
    except (OSError, ValueError) as error:
        print(f"phasemargin: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
