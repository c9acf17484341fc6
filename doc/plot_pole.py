#!/usr/bin/env python3
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

PROCESSES = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
RANGES = {"f3db_low": "low range", "f3db_high": "high range"}
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "thicap_layout.limits.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
USAGE = """usage: plot_pole.py RUN PNG
RUN is the --out folder of
  signoff sim signoff/thicap_layout.toml ac --corner tt,ss_cold,ff_cold --samples 0 --at temp=-40,0,27,85,125 --out RUN -j 3"""


class InputError(Exception):
    pass


def read_windows(path):
    try:
        rows = tomllib.loads(path.read_text())["spec"]
        windows = {row["name"]: (row["min"], row["max"]) for row in rows if row.get("name") in RANGES}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: cannot read the specification windows ({error})")
    missing = set(RANGES) - set(windows)
    if missing:
        raise InputError(f"{path}: no row {', '.join(sorted(missing))}")
    return windows


def parse_where(where):
    corner, _, setting = where.partition(" ")
    name, _, temp = setting.partition("=")
    if name != "temp" or " " in temp:
        raise InputError(f"'{where}' is not a temperature sweep point")
    process = corner.split("_")[0]
    if process not in PROCESSES:
        raise InputError(f"'{where}': corner {corner} is not tt, ss or ff")
    return process, float(temp)


def read_sweep(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    points = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise InputError(f"{path}: header is {reader.fieldnames}, expected {COLUMNS}")
        for number, line in enumerate(reader, start=2):
            if None in line or None in line.values():
                raise InputError(f"{path}:{number}: expected {len(COLUMNS)} fields")
            if line["row"] not in RANGES:
                continue
            try:
                process, temp = parse_where(line["where"])
                value = float(line["value"])
            except (InputError, ValueError) as error:
                raise InputError(f"{path}:{number}: {error}")
            if line["unit"] != "kHz" or line["netlist"] != "layout":
                raise InputError(f"{path}:{number}: expected kHz on the layout netlist, "
                                 f"found {line['unit']} on {line['netlist']}")
            key = (process, temp, line["row"])
            if key in points:
                # ss_cold and ss_hot differ only in temperature, so sweeping both gives two
                # copies of every point. Refuse rather than pick one.
                raise InputError(f"{path}:{number}: second {process} corner at {temp:g} C, "
                                 "sweep one corner of each process")
            points[key] = value

    sweep = {}
    for process in PROCESSES:
        temps = sorted({temp for (owner, temp, _) in points if owner == process})
        if not temps:
            raise InputError(f"{path}: no {process} corner in the run")
        for temp in temps:
            for row in RANGES:
                if (process, temp, row) not in points:
                    raise InputError(f"{path}: {row} missing for {process} at {temp:g} C")
        sweep[process] = [(temp, points[(process, temp, "f3db_low")], points[(process, temp, "f3db_high")])
                          for temp in temps]
    return sweep


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 1
    run = Path(argv[1])
    output = Path(argv[2])

    try:
        windows = read_windows(LIMITS)
        sweep = read_sweep(run / "spec" / "values.csv")
    except InputError as error:
        print(f"plot_pole: {error}", file=sys.stderr)
        return 1

    # TABLE
    print(f"{'corner':<8}{'temp C':>8}{'low kHz':>10}{'high kHz':>10}")
    for process, points in sweep.items():
        for temp, low, high in points:
            print(f"{process:<8}{temp:>8g}{low:>10.1f}{high:>10.1f}")

    # PLOT
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100)
    for axis, (row, title) in zip(axes, RANGES.items()):
        bottom, top = windows[row]
        margin = 0.15 * (top - bottom)
        column = 1 if row == "f3db_low" else 2
        for process, colour in PROCESSES.items():
            points = sweep[process]
            axis.plot([point[0] for point in points], [point[column] for point in points],
                      "-o", color=colour, markersize=3, linewidth=1, label=process)
        axis.axhspan(bottom, top, color="tab:green", alpha=0.12, linewidth=0, zorder=0, label="specification")
        axis.set_title(title, fontsize=9)
        axis.set_xlim(-50, 135)
        axis.set_xticks([-40, 0, 27, 85, 125])
        axis.set_ylim(bottom - margin, top + margin)
        axis.set_xlabel("temperature (°C)")
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("-3 dB frequency (kHz)")
    axes[0].legend(fontsize=7, loc="upper left", ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
