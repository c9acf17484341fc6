#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
SOURCES = [MODEL / "thicap.sv", MODEL / "thicap_run.sv"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RANGES = ["low", "high"]
CORES = 3
RUN_MINUTES = 20

TONE_HZ = 10e3
HARMONICS = 10                # THD takes harmonics 2 to 10, as the meter does
LIMIT_DBC = -40.0
SWEEP_START_VPP = 5e-3
SWEEP_STOP_VPP = 400e-3
SWEEP_POINTS = 25
RECORD_CORNER = "tt"
RECORD_VPP = 20e-3
RECORD_PERIODS = 200          # about 1.5 minutes in Icarus
RECORD_EVERY = 10
CHECK_PERIODS = 4
FLOOR_DBC = -300.0

SWEEP_COLUMNS = ["corner", "range", "vpp", "thd_dbc", "hd2_dbc"]
LARGEST_COLUMNS = ["corner", "range", "largest_vpp", "grid_crossing_vpp"]
CHECK_COLUMNS = ["corner", "range", "vpp", "transistor_thd_dbc", "transistor_hd2_dbc",
                 "model_thd_dbc", "model_hd2_dbc", "gap_db"]
FAILED = "failed"

SWEEP_LINE = re.compile(r"^sweep\s+(low|high)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
LARGEST_LINE = re.compile(r"^largest_(low|high)_vpp\s*=\s*(\S+)\s*$")
RECORD_HEADER = re.compile(r"^#\s*time_s\s+out_minus_ref_v\s+step_s=(\S+)\s+every=(\d+)\s*$")
SPICE_VALUE = re.compile(r"^\s*(thd_low_dbc|thd_low_hd2_dbc)\s*=\s*(\S+)\s*$", re.M)
SPICE_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RecordError(Exception):
    pass


# PARSING
def number(field, what):
    try:
        value = float(field)
    except ValueError:
        raise RecordError(f"{what}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{what}: '{field}' is not finite")
    return value


def spice_number(field, what):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", field.strip().lower())
    if not match:
        raise RecordError(f"{what}: '{field}' is not a SPICE number")
    return float(match[1]) * SPICE_SUFFIX.get(match[2], 1.0)


def parse_sweep(text, source, points=SWEEP_POINTS):
    """Sweep output of thicap_run as {range: [(vpp, thd, hd2), ...]} and {range: largest_vpp}."""
    sweep = {name: [] for name in RANGES}
    largest = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{source}, line {line_number}"
        if line.startswith("sweep"):
            match = SWEEP_LINE.match(line)
            if not match:
                raise RecordError(f"{where}: garbled sweep line '{line}'")
            sweep[match[1]].append(tuple(number(field, where) for field in match.groups()[1:]))
        elif line.startswith("largest_"):
            match = LARGEST_LINE.match(line)
            if not match:
                raise RecordError(f"{where}: garbled line '{line}'")
            largest[match[1]] = number(match[2], where)

    for name in RANGES:
        rows = sweep[name]
        if len(rows) != points:
            raise RecordError(f"{source}: {len(rows)} sweep points in the {name} range, expected {points}")
        amplitudes = [row[0] for row in rows]
        if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])) or amplitudes[0] <= 0:
            raise RecordError(f"{source}: the {name} range amplitudes do not rise from above 0")
        if name not in largest:
            raise RecordError(f"{source}: no largest_{name}_vpp")
    return sweep, largest


def read_sweep_csv(path):
    """Rows of thd_sweep.csv as {(corner, range): [(vpp, thd, hd2), ...]}, with None for a failed corner."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != SWEEP_COLUMNS:
            raise RecordError(f"{path}: header {header}, expected {SWEEP_COLUMNS}")
        for row in reader:
            where = f"{path}, line {reader.line_num}"
            if len(row) != len(SWEEP_COLUMNS):
                raise RecordError(f"{where}: {len(row)} fields, expected {len(SWEEP_COLUMNS)}")
            corner, name = row[0], row[1]
            if not corner or name not in RANGES:
                raise RecordError(f"{where}: no corner, or range '{name}' is not low or high")
            failed = row[2:] == [FAILED] * 3
            if table.get((corner, name), []) is None or failed and (corner, name) in table:
                raise RecordError(f"{where}: {corner} {name} is both failed and measured")
            if failed:
                table[(corner, name)] = None
            else:
                table.setdefault((corner, name), []).append(tuple(number(field, where) for field in row[2:]))
    if not table:
        raise RecordError(f"{path} holds no rows")
    return table


def read_check_csv(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != CHECK_COLUMNS:
            raise RecordError(f"{path}: header {reader.fieldnames}, expected {CHECK_COLUMNS}")
        for row in reader:
            where = f"{path}, line {reader.line_num}"
            if None in row or None in row.values() or row["range"] not in RANGES:
                raise RecordError(f"{where}: garbled row")
            values = {name: number(row[name], where) for name in CHECK_COLUMNS[2:]}
            rows.append({"corner": row["corner"], "range": row["range"], **values})
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return rows


def read_record(path):
    """Output samples of a record file and their spacing in seconds."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = RECORD_HEADER.match(lines[0]) if lines else None
    if not header:
        raise RecordError(f"{path}: no '# time_s out_minus_ref_v step_s=... every=...' first line")
    interval = number(header[1], f"{path}, step_s") * int(header[2])
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.isfinite(data).all():
        raise RecordError(f"{path}: expected two finite columns on at least two lines")
    if not np.allclose(np.diff(data[:, 0]), interval, rtol=1e-6, atol=0):
        raise RecordError(f"{path}: samples are not {interval:g} s apart")
    return data[:, 1], interval


# MEASUREMENTS
def spectrum(samples, interval):
    """One-sided spectrum as frequencies and peak amplitudes, rectangular window."""
    count = len(samples)
    bins = np.fft.rfft(samples)
    amplitude = 2.0 * np.abs(bins) / count
    amplitude[0] /= 2.0
    if count % 2 == 0:
        amplitude[-1] /= 2.0
    return np.fft.rfftfreq(count, interval), amplitude


def tone_bin(count, interval, tone_hz=TONE_HZ):
    """Bin of the tone. The rectangular window is coherent only over whole periods."""
    periods = count * interval * tone_hz
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise RecordError(f"the record holds {periods:.6f} periods of {tone_hz:g} Hz, not a whole number")
    return int(round(periods))


def dbc(amplitude, fundamental):
    floor = fundamental * 10.0 ** (FLOOR_DBC / 20.0)
    return 20.0 * np.log10(np.maximum(amplitude, floor) / fundamental)


def harmonics_dbc(samples, interval, tone_hz=TONE_HZ, count=HARMONICS):
    """Levels of harmonics 1 to count against the fundamental, in dBc."""
    _, amplitude = spectrum(samples, interval)
    fundamental_bin = tone_bin(len(samples), interval, tone_hz)
    if count * fundamental_bin >= len(amplitude):
        raise RecordError(f"harmonic {count} of {tone_hz:g} Hz is above half the sample rate")
    fundamental = amplitude[fundamental_bin]
    if fundamental <= 0.0:
        raise RecordError("the record holds no fundamental")
    return dbc(amplitude[fundamental_bin * np.arange(1, count + 1)], fundamental)


def thd_dbc(levels):
    return 10.0 * math.log10(sum(10.0 ** (level / 10.0) for level in levels[1:]))


def crossing_vpp(amplitudes, thd, limit=LIMIT_DBC):
    """First amplitude at which THD rises through the limit, interpolated on log amplitude.
    None where the first point is already over or the last is still under."""
    if len(amplitudes) != len(thd) or len(amplitudes) < 2:
        raise RecordError("a crossing needs two or more amplitudes, each with a THD")
    if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])) or amplitudes[0] <= 0:
        raise RecordError("the amplitudes must rise from above 0")
    over = [index for index, value in enumerate(thd) if value > limit]
    if not over or over[0] == 0:
        return None
    index = over[0]
    low, high = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
    fraction = (limit - thd[index - 1]) / (thd[index] - thd[index - 1])
    return math.exp(low + fraction * (high - low))


def largest_table(results, corners):
    """Rows of largest.csv from {corner: (sweep, largest)}, with None for a failed corner."""
    rows = []
    for corner in corners:
        if corner not in results:
            raise RecordError(f"no sweep result for {corner}")
        result = results[corner]
        for name in RANGES:
            if result is None:
                rows.append([corner, name, FAILED, FAILED])
                continue
            sweep, largest = result
            if name not in sweep or name not in largest:
                raise RecordError(f"{corner}: no {name} range in the sweep")
            points = sweep[name]
            crossing = crossing_vpp([row[0] for row in points], [row[1] for row in points])
            rows.append([corner, name, f"{largest[name]:.6e}", "" if crossing is None else f"{crossing:.6e}"])
    return rows


def smallest_largest(rows):
    """Per range, the corner with the smallest largest input, from largest.csv rows."""
    smallest = {}
    for corner, name, largest, _ in rows:
        if largest == FAILED:
            continue
        value = float(largest)
        if name not in smallest or value < smallest[name][1]:
            smallest[name] = (corner, value)
    return smallest


# SIMULATION
def run(command, folder, log, what):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * RUN_MINUTES)
    except FileNotFoundError:
        raise RecordError(f"{what}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise RecordError(f"{what} ran over {RUN_MINUTES} minutes") from None
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode != 0 or re.search(r"^\s*(FATAL|ERROR|Error)\b", text, re.M):
        tail = "\n".join(text.strip().splitlines()[-3:])
        raise RecordError(f"{what} failed (exit {done.returncode}), see {folder / log}:\n{tail}")
    return done.stdout


def build(out):
    folder = out / "icarus"
    run(["iverilog", "-g2012", "-I", str(MODEL), "-s", "thicap_run", "-o", "thicap_run.vvp", *map(str, SOURCES)],
        folder, "build.log", "iverilog")
    return folder / "thicap_run.vvp"


def model(program, parameter_file, arguments, folder, log, what):
    return run(["vvp", "-n", str(program), f"+params={parameter_file}", *arguments], folder, log, what)


def sweep_job(program, parameter_file, folder, corner):
    text = model(program, parameter_file, ["+mode=sweep", f"+start={SWEEP_START_VPP}", f"+stop={SWEEP_STOP_VPP}",
                                            f"+points={SWEEP_POINTS}"], folder, "sweep.log", f"the {corner} sweep")
    return parse_sweep(text, folder / "sweep.log")


def record_job(program, parameter_file, folder, vpp, periods, every, high, name):
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    arguments = ["+mode=record", f"+record={record}", f"+vpp={vpp}", f"+periods={periods}", f"+every={every}"]
    model(program, parameter_file, arguments + (["+high"] if high else []), folder, f"{name}.log", f"the {name}")
    samples, interval = read_record(record)
    if len(samples) != periods * round(1.0 / (TONE_HZ * interval)):
        raise RecordError(f"{record}: {len(samples)} samples for {periods} periods")
    return samples, interval


# OUTPUT
def write_csv(path, header, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def parameter_files(run_folder, corners):
    run_folder = Path(run_folder).resolve()
    if not run_folder.is_dir():
        raise RecordError(f"run folder {run_folder} is missing")
    files = {corner: run_folder / "spec" / "model" / corner / "thicap.params" for corner in corners}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise RecordError("no parameter file " + ", ".join(missing)
                          + "; give the --out folder of a finished 'signoff sim signoff/thicap.toml model' run")
    return files


def records(arguments):
    out = Path(arguments.out).resolve()
    files = parameter_files(arguments.run, arguments.corners)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("thd_sweep.csv", "largest.csv", "spectrum.csv"):
        (out / name).unlink(missing_ok=True)
    program = build(out)
    failures = []

    # SWEEPS AND LONG RECORD
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        long_record = None
        if RECORD_CORNER in files:
            long_record = pool.submit(record_job, program, files[RECORD_CORNER], out / RECORD_CORNER, RECORD_VPP,
                                      arguments.periods, RECORD_EVERY, False, "record")
        sweeps = {corner: pool.submit(sweep_job, program, path, out / corner, corner) for corner, path in files.items()}

        results = {}
        for corner, job in sweeps.items():
            try:
                results[corner] = job.result()
            except RecordError as error:
                results[corner] = None
                failures.append(f"{corner} sweep: {error}")

        spectrum_rows = None
        if long_record is not None:
            try:
                samples, interval = long_record.result()
                levels = harmonics_dbc(samples, interval)
                frequency, amplitude = spectrum(samples, interval)
                spectrum_rows = zip(frequency, dbc(amplitude, amplitude[tone_bin(len(samples), interval)]))
            except RecordError as error:
                failures.append(f"{RECORD_CORNER} record: {error}")

    # THD SWEEP AND LARGEST INPUT
    sweep_rows = []
    for corner, result in results.items():
        for name in RANGES:
            if result is None:
                sweep_rows.append([corner, name, FAILED, FAILED, FAILED])
            else:
                sweep_rows += [[corner, name, f"{vpp:.6e}", f"{thd:.4f}", f"{hd2:.4f}"] for vpp, thd, hd2 in result[0][name]]
    write_csv(out / "thd_sweep.csv", SWEEP_COLUMNS, sweep_rows)
    largest_rows = largest_table(results, list(files))
    write_csv(out / "largest.csv", LARGEST_COLUMNS, largest_rows)

    print(f"largest input at {LIMIT_DBC:g} dBc (mVpp), model bisection and crossing on the sweep grid")
    for corner, name, largest, crossing in largest_rows:
        shown = FAILED if largest == FAILED else f"{1e3 * float(largest):8.2f}"
        grid = f"{1e3 * float(crossing):8.2f}" if crossing and crossing != FAILED else "     off"
        print(f"  {corner:8} {name:5} {shown:>8} {grid}")
    for name, (corner, value) in smallest_largest(largest_rows).items():
        print(f"smallest in the {name} range: {1e3 * value:.2f} mVpp at {corner}")

    # LONG SPECTRUM
    if spectrum_rows is not None:
        write_csv(out / "spectrum.csv", ["frequency_hz", "dbc"], ([f"{f:.6e}", f"{d:.3f}"] for f, d in spectrum_rows))
        print(f"{RECORD_CORNER} record, low range, {1e3 * RECORD_VPP:g} mVpp, {arguments.periods} periods: "
              f"THD {thd_dbc(levels):.3f} dBc, HD2 {levels[1]:.3f} dBc, HD3 {levels[2]:.3f} dBc")
    print(f"wrote {out}/thd_sweep.csv, largest.csv" + (", spectrum.csv" if spectrum_rows is not None else ""))
    return failures


def transistor_points(thd_run, corners=CORNERS):
    """(corner, vpp, thd, hd2) of each run of the thd bench without input DC, with the amplitude that its deck ran at."""
    folder = Path(thd_run) / "spec" / "thd"
    if not folder.is_dir():
        raise RecordError(f"{folder} is missing; give the --out folder of a 'signoff sim signoff/thicap.toml thd' run")
    points = []
    for run_folder in sorted(path for path in folder.iterdir() if path.is_dir()):
        deck, log = run_folder / "run.sp", run_folder / "run.log"
        for path in (deck, log):
            if not path.is_file():
                raise RecordError(f"{path} is missing")
        # Folders are named CORNER or CORNER_amp_vpp_VALUE, and corner names hold underscores themselves.
        named = [corner for corner in corners if run_folder.name == corner or run_folder.name.startswith(corner + "_")]
        if not named:
            raise RecordError(f"{run_folder}: the folder names none of the corners {', '.join(corners)}")
        corner = max(named, key=len)
        # The last .param in the deck wins, as in ngspice.
        given = re.findall(r"(?im)^\.param\s+amp_vpp\s*=\s*(\S+)", deck.read_text())
        if not given:
            raise RecordError(f"{deck} sets no amp_vpp")
        # Runs with input DC belong to other rows of the bench and are left out.
        offsets = re.findall(r"(?im)^\.param\s+dc_in\s*=\s*(\S+)", deck.read_text())
        if offsets and spice_number(offsets[-1], str(deck)) != 0:
            continue
        values = dict(SPICE_VALUE.findall(log.read_text()))
        if len(values) != 2:
            raise RecordError(f"{log} printed no thd_low_dbc or thd_low_hd2_dbc")
        points.append((corner, spice_number(given[-1], str(deck)),
                       number(values["thd_low_dbc"], str(log)), number(values["thd_low_hd2_dbc"], str(log))))
    if not points:
        raise RecordError(f"{folder} holds no runs")
    return points


def check_job(program, parameter_file, folder, vpp):
    name = f"check_{1e3 * vpp:.4f}mvpp"
    samples, interval = record_job(program, parameter_file, folder, vpp, CHECK_PERIODS, 1, False, name)
    levels = harmonics_dbc(samples, interval)
    return thd_dbc(levels), levels[1]


def check(arguments):
    out = Path(arguments.out).resolve()
    points = transistor_points(arguments.thd_run)
    files = parameter_files(arguments.run, sorted({corner for corner, *_ in points}))
    out.mkdir(parents=True, exist_ok=True)
    (out / "check.csv").unlink(missing_ok=True)
    program = build(out)
    failures, rows = [], []

    with ThreadPoolExecutor(max_workers=CORES) as pool:
        jobs = [pool.submit(check_job, program, files[corner], out / corner, vpp) for corner, vpp, *_ in points]
        for (corner, vpp, thd, hd2), job in zip(points, jobs):
            try:
                model_thd, model_hd2 = job.result()
            except RecordError as error:
                failures.append(f"{corner} at {1e3 * vpp:g} mVpp: {error}")
                continue
            rows.append([corner, "low", f"{vpp:.6e}", f"{thd:.4f}", f"{hd2:.4f}", f"{model_thd:.4f}",
                         f"{model_hd2:.4f}", f"{model_thd - thd:.3f}"])

    write_csv(out / "check.csv", CHECK_COLUMNS, rows)
    print("low range THD (dBc), transistors against model")
    print(f"  {'corner':8} {'mVpp':>9} {'trans':>8} {'model':>8} {'gap':>7}   HD2 {'trans':>8} {'model':>8}")
    for corner, _, vpp, thd, hd2, model_thd, model_hd2, gap in rows:
        print(f"  {corner:8} {1e3 * float(vpp):9.3f} {thd:>8} {model_thd:>8} {gap:>7}       {hd2:>8} {model_hd2:>8}")
    print(f"wrote {out}/check.csv")
    return failures


# COMMAND LINE
def main(argv):
    parser = argparse.ArgumentParser(prog="records.py")
    commands = parser.add_subparsers(dest="command", required=True)
    sweeps = commands.add_parser("records", help="THD sweeps at every corner and the long spectrum at tt")
    sweeps.add_argument("run", help="--out folder of 'signoff sim signoff/thicap.toml model'")
    sweeps.add_argument("--corner", dest="corners", default=",".join(CORNERS), type=lambda text: text.split(","))
    sweeps.add_argument("--periods", type=int, default=RECORD_PERIODS)
    sweeps.add_argument("--out", default=ROOT / "build" / "records")
    points = commands.add_parser("check", help="model against the transistor thd bench at its amplitudes")
    points.add_argument("run", help="--out folder of 'signoff sim signoff/thicap.toml model'")
    points.add_argument("thd_run", help="--out folder of 'signoff sim signoff/thicap.toml thd'")
    points.add_argument("--out", default=ROOT / "build" / "records")
    arguments = parser.parse_args(argv[1:])
    if arguments.command == "records" and arguments.periods < 1:
        parser.error("--periods must be 1 or more")

    try:
        failures = records(arguments) if arguments.command == "records" else check(arguments)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"records: FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
