#!/usr/bin/env python3
"""Writes doc/response.png from the ac testbench's response.txt at each corner."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else Path("build/plots/spec/ac")
    output = Path(argv[2]) if len(argv) > 2 else Path("doc/response.png")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        path = runs / corner / "response.txt"
        if not path.is_file():
            print(f"plot_response: {path} is missing", file=sys.stderr)
            return 1
        lines = path.read_text().split("\n")
        header = lines[0].split()
        data = np.loadtxt(lines[1:], ndmin=2)
        freq = data[:, header.index("freq")]
        style = "-" if corner == "tt" else "--"
        for column, colour in (("gl", "tab:blue"), ("gh", "tab:red")):
            label = f"{'low' if column == 'gl' else 'high'} range, {corner}" if corner in ("tt", "ss_cold", "ff_hot") else None
            axis.semilogx(freq, data[:, header.index(column)], style, color=colour,
                          alpha=1.0 if corner == "tt" else 0.5, linewidth=1, label=label)

    axis.axhline(-3, color="grey", linewidth=0.5)
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(-40, 2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out / in (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
