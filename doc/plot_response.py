#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLUMNS = ["freq", "gl", "gh"]
USAGE = """usage: plot_response.py RUNS PNG
RUNS is the spec/ac folder of
  signoff sim signoff/thicap_layout.toml ac --samples 0 -j 3 --out RUN"""


class InputError(Exception):
    pass


def read_response(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)} in the header {header}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.isfinite(data).all():
        raise InputError(f"{path}: expected {len(header)} finite columns on every line")
    response = {column: data[:, header.index(column)] for column in COLUMNS}
    if response["freq"][0] > 1.001e3 or response["freq"][-1] < 0.999e8:
        raise InputError(f"{path}: the sweep does not cover 1 kHz to 100 MHz")
    return response


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 1
    runs = Path(argv[1])
    output = Path(argv[2])

    try:
        responses = {corner: read_response(runs / corner / "response.txt") for corner in CORNERS}
    except InputError as error:
        print(f"plot_response: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, response in responses.items():
        style = "-" if corner == "tt" else "--"
        for column, colour in (("gl", "tab:blue"), ("gh", "tab:red")):
            label = f"{'low' if column == 'gl' else 'high'} range, {corner}" if corner in ("tt", "ss_cold", "ff_hot") else None
            axis.semilogx(response["freq"], response[column], style, color=colour,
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
