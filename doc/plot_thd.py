#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from records import CORNERS, LIMIT_DBC, RecordError, read_check_csv, read_sweep_csv  # noqa: E402

COLOUR = {"low": "tab:blue", "high": "tab:red"}
MARKER = {"tt": "o", "ss_cold": "s", "ss_hot": "^", "ff_cold": "v", "ff_hot": "D"}
LABELLED = ["tt", "ss_cold", "ff_hot"]
USAGE = """usage: plot_thd.py SWEEP_CSV PNG [CHECK_CSV]
SWEEP_CSV is build/records/thd_sweep.csv from
  python3 model/records.py records RUN
and CHECK_CSV is build/records/check.csv from
  python3 model/records.py check RUN THD_RUN"""


def rank(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def main(argv):
    if len(argv) not in (3, 4):
        print(USAGE, file=sys.stderr)
        return 1
    output = Path(argv[2])

    try:
        sweeps = read_sweep_csv(argv[1])
        checks = read_check_csv(argv[3]) if len(argv) == 4 else []
    except RecordError as error:
        print(f"plot_thd: {error}", file=sys.stderr)
        return 1
    failed = sorted({corner for (corner, _), rows in sweeps.items() if rows is None})
    if len(failed) == len({corner for corner, _ in sweeps}):
        print("plot_thd: every corner of the sweep failed", file=sys.stderr)
        return 1
    for corner in failed:
        print(f"plot_thd: {corner} failed in the sweep and is left out", file=sys.stderr)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)

    # MODEL SWEEPS
    for (corner, name), rows in sorted(sweeps.items(), key=lambda item: (rank(item[0][0]), item[0][1] == "high")):
        if rows is None:
            continue
        typical = corner == "tt"
        label = f"{name} range, {corner}" if corner in LABELLED else None
        axis.semilogx([1e3 * row[0] for row in rows], [row[1] for row in rows], "-" if typical else "--",
                      color=COLOUR[name], alpha=1.0 if typical else 0.5, linewidth=1, label=label)

    # TRANSISTOR CHECK POINTS
    for corner in sorted({row["corner"] for row in checks}, key=rank):
        points = [row for row in checks if row["corner"] == corner]
        axis.plot([1e3 * row["vpp"] for row in points], [row["transistor_thd_dbc"] for row in points],
                  MARKER.get(corner, "o"), color="black", markerfacecolor="none", markersize=6,
                  label=f"transistors, {corner}")

    axis.axhline(LIMIT_DBC, color="grey", linewidth=0.5)
    axis.set_xlim(5, 400)
    axis.set_xticks([5, 10, 20, 50, 100, 200, 400])
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_ylim(-100, -20)
    axis.set_xlabel("input amplitude (mVpp), 10 kHz")
    axis.set_ylabel("THD (dBc)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
