#!/usr/bin/env python3
"""Prints the runs and seconds per run of each bench in a signoff output folder."""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Wall seconds of one run, from its first written file to its last."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(times) - min(times)


def bench_times(root):
    """{bench folder, relative to root: [seconds of each run]}.

    A run is a folder that holds a run.log. A root with no run in it is an
    error, because a report of nothing would read as a fast CI.
    """
    root = Path(root)
    if not root.is_dir():
        raise ValueError(f"{root}: no such folder")
    benches = {}
    for log in sorted(root.rglob("run.log")):
        folder = log.parent
        benches.setdefault(str(folder.parent.relative_to(root)), []).append(run_seconds(folder))
    if not benches:
        raise ValueError(f"{root}: no run folder (none holds a run.log)")
    return benches


def table(benches, cores):
    rows = sorted(benches.items(), key=lambda item: sum(item[1]), reverse=True)
    lines = [f"{'bench':<32} {'runs':>5} {'s/run':>7} {'run s':>8} {'/ ' + str(cores) + ' cores':>11}"]
    for name, seconds in rows:
        total = sum(seconds)
        lines.append(f"{name:<32} {len(seconds):>5} {total / len(seconds):>7.1f} {total:>8.0f} {total / cores:>11.0f}")
    total = sum(sum(seconds) for seconds in benches.values())
    lines.append(f"{'all':<32} {sum(len(s) for s in benches.values()):>5} {'':>7} {total:>8.0f} {total / cores:>11.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="+", help="signoff output folder, e.g. build/signoff/thicap")
    parser.add_argument("--cores", type=int, default=8)
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    status = 0
    for folder in args.folder:
        try:
            print(f"{folder}:\n{table(bench_times(folder), args.cores)}")
        except ValueError as error:
            print(f"runtimes: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
