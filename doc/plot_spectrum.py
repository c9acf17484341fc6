#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ["frequency_hz", "dbc"]
TONE_HZ = 10e3
TOP_HZ = 100e3
USAGE = """usage: plot_spectrum.py SPECTRUM_CSV PNG
SPECTRUM_CSV is build/records/spectrum.csv from
  python3 model/records.py records RUN"""


class InputError(Exception):
    pass


def read_spectrum(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = path.read_text().split("\n")
    if lines[0].strip().split(",") != COLUMNS:
        raise InputError(f"{path}: header '{lines[0]}', expected {','.join(COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.isfinite(data).all():
        raise InputError(f"{path}: expected two finite columns on every line")
    frequency, level = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[-1] < TOP_HZ:
        raise InputError(f"{path}: frequencies must rise to {TOP_HZ / 1e3:g} kHz or more")
    tone = np.argmin(np.abs(frequency - TONE_HZ))
    if abs(frequency[tone] - TONE_HZ) > 1e-6 * TONE_HZ or abs(level[tone]) > 1e-3:
        raise InputError(f"{path}: no 0 dBc bin at {TONE_HZ / 1e3:g} kHz")
    return frequency, level


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 1
    output = Path(argv[2])

    try:
        frequency, level = read_spectrum(Path(argv[1]))
    except InputError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    shown = (frequency > 0) & (frequency <= TOP_HZ)
    step = frequency[1] - frequency[0]
    harmonics = np.arange(2, int(TOP_HZ / TONE_HZ) + 1)
    harmonic_level = level[np.rint(harmonics * TONE_HZ / step).astype(int)]

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(frequency[shown] / 1e3, level[shown], color="tab:blue", linewidth=0.7)
    for order, value in zip(harmonics[:3], harmonic_level[:3]):
        axis.annotate(f"HD{order} {value:.1f}", (order * TONE_HZ / 1e3, value), textcoords="offset points",
                      xytext=(4, 4), fontsize=7)

    axis.set_xlim(0, TOP_HZ / 1e3)
    axis.set_ylim(max(np.floor(level[shown].min() / 20) * 20, -200), 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("output (dBc)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
