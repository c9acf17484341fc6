#!/usr/bin/env python3

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from wrtable import read_table as read_wrdata

MIN_POINTS = 20


def read_table(path):
    lines = Path(path).read_text().splitlines()
    header = lines[0].split() if lines else []
    if not header or header[0] != "time":
        raise ValueError(f"{path}: first column must be time")
    return read_wrdata(path, header, MIN_POINTS)


def window(time, start, stop):
    # A run started with uic keeps no sample at t = 0, so a window may open up
    # to a thousandth of its length before the first sample.
    slack = 1e-3 * (stop - start)
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise ValueError(f"window {start:g} to {stop:g} s outside the run, {time[0]:g} to {time[-1]:g} s")
    return (time >= start) & (time <= stop)


def settle_time(time, error, start, stop, tolerance):
    """Seconds from start until |error| stays within tolerance up to stop.

    The crossing is interpolated between samples. An error still outside the
    tolerance over the last tenth of the window means the window was too short,
    and is an error rather than a figure.
    """
    inside = window(time, start, stop)
    t = time[inside]
    e = np.abs(error[inside])
    tail = t >= stop - 0.1 * (stop - start)
    if np.any(e[tail] > tolerance):
        raise ValueError(f"error still beyond {tolerance:g} at {stop:g} s")
    outside = np.nonzero(e > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    share = (e[last] - tolerance) / (e[last] - e[last + 1])
    return t[last] + share * (t[last + 1] - t[last]) - start


def band_times(time, error, start, stop, tolerance, edges):
    """Seconds spent above, between and below the two edges before settling.

    The interval runs from start to the settling time. Crossings of each edge
    are interpolated, so the three figures add up to the settling time.
    Before the first sample the error is taken as that of the first sample.
    """
    low, high = edges
    if not 0 < low < high:
        raise ValueError(f"band edges {low:g} and {high:g} must be positive and rising")
    settled = start + settle_time(time, error, start, stop, tolerance)
    inside = window(time, start, stop)
    t = time[inside]
    e = error[inside]

    # Split every segment at the crossings of 0 and of both edges either way,
    # so that |error| is monotonic on each piece and lies in one band.
    points = [t]
    for level in (0.0, low, -low, high, -high):
        above = e - level
        crossing = np.nonzero(above[:-1] * above[1:] < 0)[0]
        share = above[crossing] / (above[crossing] - above[crossing + 1])
        points.append(t[crossing] + share * (t[crossing + 1] - t[crossing]))
    grid = np.unique(np.concatenate(points + [[start, settled]]))
    grid = grid[(grid >= start) & (grid <= settled)]
    magnitude = np.abs(np.interp(0.5 * (grid[:-1] + grid[1:]), t, e))
    spans = np.diff(grid)
    return (float(np.sum(spans[magnitude > high])),
            float(np.sum(spans[(magnitude > low) & (magnitude <= high)])),
            float(np.sum(spans[magnitude <= low])))


def peak(time, error, start, stop):
    inside = window(time, start, stop)
    return float(np.max(np.abs(error[inside])))


def parse_measure(text, kind):
    fields = text.split(":")
    if len(fields) != 4:
        raise ValueError(f"--{kind} {text}: expected NAME:COLUMN:START:STOP")
    name, column, start, stop = fields
    try:
        return name, column, float(start), float(stop)
    except ValueError:
        raise ValueError(f"--{kind} {text}: START and STOP must be numbers in seconds") from None


def parse_edges(text):
    try:
        low, high = (float(field) for field in text.split(","))
    except ValueError:
        raise ValueError(f"--band-edges {text}: expected LOW,HIGH in mV") from None
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling and peak of z - ref from a transient")
    parser.add_argument("table", help="wrdata file: time, then columns of z - ref in mV")
    parser.add_argument("--settle", action="append", default=[], metavar="NAME:COLUMN:START:STOP",
                        help="print NAME in us: time after START until |COLUMN| stays within the tolerance")
    parser.add_argument("--worst", action="append", default=[], metavar="NAME=A,B",
                        help="print NAME as the larger of figures A and B")
    parser.add_argument("--peak", action="append", default=[], metavar="NAME:COLUMN:START:STOP",
                        help="print NAME in mV: largest |COLUMN| between START and STOP")
    parser.add_argument("--bands", action="append", default=[], metavar="NAME:COLUMN:START:STOP",
                        help="print NAME_above200_us, NAME_mid_us and NAME_below100_us: time before settling "
                             "with |COLUMN| above, between and below the band edges")
    parser.add_argument("--band-edges", default="100,200", metavar="LOW,HIGH",
                        help="band edges in mV, which also name the figures")
    parser.add_argument("--tolerance", type=float, default=10.0, help="settling band in mV")
    args = parser.parse_args(argv)
    if not args.settle and not args.peak and not args.bands:
        parser.error("nothing to measure")

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.table
    try:
        table = read_table(path)
        figures = {}
        for text in args.settle:
            name, column, start, stop = parse_measure(text, "settle")
            if column not in table:
                raise ValueError(f"{path}: no column {column}")
            figures[name] = 1e6 * settle_time(table["time"], table[column], start, stop, args.tolerance)
        for text in args.peak:
            name, column, start, stop = parse_measure(text, "peak")
            if column not in table:
                raise ValueError(f"{path}: no column {column}")
            figures[name] = peak(table["time"], table[column], start, stop)
        for text in args.bands:
            name, column, start, stop = parse_measure(text, "bands")
            if column not in table:
                raise ValueError(f"{path}: no column {column}")
            edges = parse_edges(args.band_edges)
            above, middle, below = band_times(table["time"], table[column], start, stop, args.tolerance, edges)
            figures[f"{name}_above{edges[1]:g}_us"] = 1e6 * above
            figures[f"{name}_mid_us"] = 1e6 * middle
            figures[f"{name}_below{edges[0]:g}_us"] = 1e6 * below
        for text in args.worst:
            name, _, parts = text.partition("=")
            sources = parts.split(",")
            if not name or len(sources) < 2 or any(source not in figures for source in sources):
                raise ValueError(f"--worst {text}: expected NAME=A,B of measured figures")
            figures[name] = max(figures[source] for source in sources)
    except (OSError, ValueError) as error:
        print(f"zsettle_error = {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
