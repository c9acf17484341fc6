#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent
SOURCES = [MODEL / "thicap.sv", MODEL / "thicap_run.sv"]
SPICE_MINUTES = 10
MODEL_MINUTES = 10

# Icarus and Verilator run the same equations in double precision, so they
# must agree far inside these.
AGREEMENT = {
    "pole_low_hz": ("relative", 1e-4),
    "pole_high_hz": ("relative", 1e-4),
    "pole_low_dcp100_hz": ("relative", 1e-4),
    "pole_low_dcm100_hz": ("relative", 1e-4),
    "thd_low_dbc": ("absolute", 0.01),
    "hd2_low_dbc": ("absolute", 0.01),
    "largest_low_vpp": ("relative", 1e-3),
}

LEAF = ["a1", "a2", "a3", "w0", "ro", "fz", "cx", "gz", "cs", "czs", "gw_low", "gw_high",
        "a1p", "a2p", "a3p", "a1m", "a2m", "a3m"]
PARAMETER_OF_LEAF = {"a1": "a1", "a2": "a2", "a3": "a3", "w0": "w0", "ro": "r_o", "fz": "f_z", "cx": "c_x",
                     "gz": "g_z", "cs": "c_s", "czs": "c_zs", "a1p": "a1_p100", "a2p": "a2_p100", "a3p": "a3_p100",
                     "a1m": "a1_m100", "a2m": "a2_m100", "a3m": "a3_m100"}
GATE_STEP = 20e-3         # auxiliary gate swing of the leaf deck, -10 mV to +10 mV
SERVO_GRID = [round(-0.25 + 0.01 * k, 10) for k in range(51)]
SEPARATION = 0.01         # largest error of fine plus fast against both swept together, of full scale
MIRROR_BAND = (1e3, 20e3)  # the tone and its second harmonic
MIRROR_TOLERANCE = 0.1    # magnitude against a single pole
SOURCE_OHM = 1e3          # bench source resistance
LOAD_FARAD = 2e-12        # bench load

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# READING
def read_values(text, source):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            number = float(field)
        except ValueError:
            raise BenchError(f"{source}: '{name}' is not a number: {field}") from None
        if not math.isfinite(number):
            raise BenchError(f"{source}: '{name}' is {field}")
        if name in values and values[name] != number:
            raise BenchError(f"{source}: '{name}' is printed twice with different values")
        values[name] = number
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


# MEASUREMENTS
def pole_error_pct(model_hz, transistor_khz):
    if model_hz <= 0 or transistor_khz <= 0:
        raise BenchError(f"pole must be positive: model {model_hz} Hz, transistors {transistor_khz} kHz")
    return 100.0 * (model_hz / (1e3 * transistor_khz) - 1.0)


def dynamic_range_db(largest_vpp, noise_uvrms):
    if largest_vpp <= 0 or noise_uvrms <= 0:
        raise BenchError(f"dynamic range needs a positive input and noise: {largest_vpp} Vpp, {noise_uvrms} uVrms")
    return 20.0 * math.log10(largest_vpp / (2.0 * math.sqrt(2.0)) / (1e-6 * noise_uvrms))


def disagreement(first, second, limits=AGREEMENT):
    """Largest deviation against its limit, as (name, deviation, limit, kind)."""
    worst = None
    for name, (kind, limit) in limits.items():
        if name not in first or name not in second:
            raise BenchError(f"'{name}' is missing from one simulator's figures")
        a, b = first[name], second[name]
        if kind == "relative":
            deviation = abs(a - b) / max(abs(a), abs(b), 1e-300)
        else:
            deviation = abs(a - b)
        if worst is None or deviation / limit > worst[1] / worst[2]:
            worst = (name, deviation, limit, kind)
    return worst


def read_table(path):
    """Columns of numbers under one header line, as ngspice's wrdata writes them."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            rows.append(tuple(float(field) for field in fields))
        except ValueError:
            raise BenchError(f"{path} line {number} is not numbers: {line}") from None
        if len(fields) != len(lines[0].split()) or not all(map(math.isfinite, rows[-1])):
            raise BenchError(f"{path} line {number} does not match its header: {line}")
    if len(rows) < 2:
        raise BenchError(f"{path} has fewer than two rows")
    return rows


def sweep_points(rows, column):
    """(input, current) pairs of a detector sweep in rising input, from the table's input column (1 for z,
    2 for zf) and its last column. The deck sweeps out from balance one way and then from balance again the
    other way, which shows as a second row with the first row's sweep value."""
    if any(len(row) < max(column + 2, 3) for row in rows):
        raise BenchError(f"detector sweep: fewer columns than the input in column {column} and a current")
    points = [(row[column], row[-1]) for row in rows]
    restart = next((k for k in range(1, len(rows)) if rows[k][0] == rows[0][0]), None)
    if restart is not None:
        points = points[restart:][::-1] + points[1:restart]
    if len(points) > 1 and points[0][0] > points[-1][0]:
        points.reverse()
    return points


def resample(points, grid):
    """Linear interpolation of (x, y) points, x rising, onto the grid, which they must span."""
    xs = [x for x, _ in points]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise BenchError("detector sweep: the input does not rise monotonically")
    if grid[0] < xs[0] or grid[-1] > xs[-1]:
        raise BenchError(f"detector sweep covers {xs[0]:.3f} to {xs[-1]:.3f} V, short of the table")
    values, index = [], 0
    for x in grid:
        while xs[index + 1] < x:
            index += 1
        (x0, y0), (x1, y1) = points[index], points[index + 1]
        values.append(y0 + (x - x0) * (y1 - y0) / (x1 - x0))
    return values


def detector_tables(both, fast, fine, grid=SERVO_GRID):
    """Fine and fast tables on the grid from the three detector sweeps.

    fast holds zf at ref and fine holds z at ref, so their sum counts the current at balance twice; the fast
    table gives it up. The sum must then match the sweep of both inputs together."""
    both, fast, fine = (resample(points, grid) for points in (both, fast, fine))
    middle = grid.index(0.0)
    fast = [current - fast[middle] for current in fast]
    scale = max(abs(current) for current in both)
    if scale <= 0.0:
        raise BenchError("detector sweep: no current into s")
    error = max(abs(together - (a + b)) for together, a, b in zip(both, fine, fast))
    if error > SEPARATION * scale:
        raise BenchError(f"detector sweep: fine plus fast misses both inputs together by {error:.3g} A "
                         f"({100 * error / scale:.2f} % of full scale)")
    return fine, fast


def prefilter_pole_hz(rows):
    """-3 dB frequency of the gain from z to zf, (frequency, gain) rows rising in frequency, interpolated on
    log frequency. The pre-filter passes DC, so the gain starts near 1."""
    if len(rows) < 2:
        raise BenchError("pre-filter response: fewer than two points")
    if any(len(row) != 2 for row in rows):
        raise BenchError("pre-filter response: rows are not (frequency, gain)")
    level = 1.0 / math.sqrt(2.0)
    frequency, gain = zip(*rows)
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0.0:
        raise BenchError("pre-filter response: frequency does not rise from above 0")
    if not level < gain[0] <= 1.01:
        raise BenchError(f"pre-filter response starts at a gain of {gain[0]:.4g}, not near 1")
    for k in range(1, len(rows)):
        if gain[k] < level:
            share = (gain[k - 1] - level) / (gain[k - 1] - gain[k])
            return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    raise BenchError(f"pre-filter response: no -3 dB point below {frequency[-1]:.4g} Hz")


def mirror_pole_hz(rows, band=MIRROR_BAND):
    """Pole of the mirrors behind the detectors, from (frequency, real, imaginary) rows of the current into s per
    volt on the detectors' input. Least squares of tan(lag) = f/f_mirror over the band, which must also match the
    magnitude of a single pole."""
    if any(len(row) != 3 for row in rows):
        raise BenchError("mirror response: rows are not (frequency, real, imaginary)")
    points = [(f, complex(re, im)) for f, re, im in rows if band[0] <= f <= band[1]]
    if len(points) < 3:
        raise BenchError(f"mirror response: fewer than three points from {band[0]:g} to {band[1]:g} Hz")
    if points[0][1].real <= 0.0:
        raise BenchError("mirror response: the current into s does not rise with the detectors' input")
    lags = [-math.atan2(value.imag, value.real) for _, value in points]
    if not all(0.0 < lag < math.pi / 2 for lag in lags):
        raise BenchError("mirror response: the phase is not a lag of less than 90 degrees across the band")
    inverse = sum(f * math.tan(lag) for (f, _), lag in zip(points, lags)) / sum(f * f for f, _ in points)
    pole = 1.0 / inverse
    first_f, first = points[0]
    for f, value in points[1:]:
        expected = math.sqrt((1.0 + (first_f / pole) ** 2) / (1.0 + (f / pole) ** 2))
        if abs(abs(value) / abs(first) / expected - 1.0) > MIRROR_TOLERANCE:
            raise BenchError(f"mirror response at {f:.4g} Hz is {abs(value) / abs(first):.4g} of its value at "
                             f"{first_f:.4g} Hz, not the {expected:.4g} of a pole at {pole:.4g} Hz")
    return pole


def servo_parameters(folder, suffix):
    """Pre-filter pole, mirror pole and detector tables of one range ("l" or "h") from the leaf deck's files."""
    sweeps = {part: read_table(folder / f"detector_{part}_{suffix}.txt") for part in ("both", "fast", "fine")}
    fine, fast = detector_tables(sweep_points(sweeps["both"], 1), sweep_points(sweeps["fast"], 1),
                                 sweep_points(sweeps["fine"], 2))
    return {"f_pre": prefilter_pole_hz(read_table(folder / f"prefilter_{suffix}.txt")),
            "f_mirror": mirror_pole_hz(read_table(folder / f"mirror_{suffix}.txt")),
            "fine": fine, "fast": fast}


# PARAMETERS
def parameters(leaf, passives, servo):
    """The model's parameter table. servo holds, for each range ("l" and "h"), the pre-filter's pole f_pre,
    the mirrors' pole f_mirror and the fine and fast detector tables."""
    table = {"r_s": SOURCE_OHM, "r1": passives["r1_ohm"], "c": passives["c_farad"], "c_l": LOAD_FARAD}
    for range_name, suffix in (("low", "l"), ("high", "h")):
        for leaf_name, name in PARAMETER_OF_LEAF.items():
            table[f"{range_name}.{name}"] = leaf[f"{leaf_name}_{suffix}"]
        gain = (leaf[f"gw_high_{suffix}"] - leaf[f"gw_low_{suffix}"]) / GATE_STEP
        table[f"{range_name}.k_g"] = -gain / leaf[f"a1_{suffix}"]
        for name in ("f_pre", "f_mirror"):
            if name not in servo[suffix]:
                raise BenchError(f"{range_name} range: no {name}")
            table[f"{range_name}.{name}"] = servo[suffix][name]
    for range_name, suffix in (("low", "l"), ("high", "h")):
        for part in ("fine", "fast"):
            values = servo[suffix].get(part, [])
            if len(values) != len(SERVO_GRID):
                raise BenchError(f"{range_name} {part} table has {len(values)} points, not {len(SERVO_GRID)}")
            for index, current in enumerate(values):
                table[f"{range_name}.{part}.i{index:02d}"] = current
    return table


def write_parameters(path, table, corner):
    lines = [f"# thicap model parameters at {corner}, written by model/bench.py from the leaf-cell and device runs"]
    lines += [f"{name} {value:.10e}" for name, value in table.items()]
    path.write_text("\n".join(lines) + "\n")


# SIMULATORS
def _text(output):
    return output.decode(errors="replace") if isinstance(output, bytes) else output or ""


def run(command, folder, log, minutes, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise BenchError(f"{what}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired as stopped:
        (folder / log).write_text(_text(stopped.stdout) + _text(stopped.stderr))
        raise BenchError(f"{what} ran over {minutes} minutes, see {folder / log}") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{what} failed (exit {done.returncode}), see {folder / log}:\n{tail}")
    return done.stdout


def spice(template, folder, header, netlist, root, setting=None, stem=None):
    """Runs one deck with the corner's header and the cells, and returns its printed values.

    setting replaces one .param line of the deck, as (old line, new line)."""
    text = template.read_text()
    if setting:
        if setting[0] not in text.splitlines():
            raise BenchError(f"{template} has no line '{setting[0]}'")
        text = text.replace(setting[0], setting[1])
    lines = text.splitlines()
    stem = stem or template.stem
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{template} has no title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and not Path(match[1]).is_absolute():
            line = f'.include "{root / match[1]}"'
        body.append(line)
    deck = folder / f"{stem}.sp"
    deck.write_text("\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n")
    text = run(["ngspice", "-b", deck.name], folder, f"{stem}.log", SPICE_MINUTES, f"ngspice on {deck.name}")
    log = (folder / f"{stem}.log").read_text()
    if re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|_error = ", log, re.M):
        raise BenchError(f"ngspice on {deck.name} reported an error, see {folder / (stem + '.log')}")
    return read_values(text, deck.name)


def icarus(folder, parameter_file):
    build = folder / "icarus"
    build.mkdir(exist_ok=True)
    run(["iverilog", "-g2012", "-I", str(MODEL), "-s", "thicap_run", "-o", "thicap_run.vvp", *map(str, SOURCES)],
        build, "build.log", MODEL_MINUTES, "iverilog")
    text = run(["vvp", "-n", "thicap_run.vvp", f"+params={parameter_file}"], build, "run.log", MODEL_MINUTES, "vvp")
    return read_values(text, "the Icarus run")


def verilator(folder, parameter_file):
    build = folder / "verilator"
    build.mkdir(exist_ok=True)
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-ZERODLY", f"-I{MODEL}", "--top-module", "thicap_run",
         "-Mdir", "obj", "-o", "thicap_run", *map(str, SOURCES)], build, "build.log", MODEL_MINUTES, "verilator")
    text = run([str(build / "obj" / "thicap_run"), f"+params={parameter_file}"], build, "run.log", MODEL_MINUTES,
               "the Verilator model")
    return read_values(text, "the Verilator run")


# BENCH
def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    root = Path.cwd()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    # LEAF CELLS AND DEVICES
    leaf = spice(MODEL / "leaf.sp", folder, header, netlist, root)
    for suffix, level in (("l", "0"), ("h", "1")):
        levels = spice(MODEL / "leaf_dc.sp", folder, header, netlist, root,
                       (".param highrange=0", f".param highrange={level}"), f"leaf_dc_{suffix}")
        leaf.update({f"{name}_{suffix}": value for name, value in levels.items()})
    leaf = require(leaf, [f"{name}_{suffix}" for name in LEAF for suffix in "lh"], "the leaf decks")
    servo = {suffix: servo_parameters(folder, suffix) for suffix in "lh"}
    passives = require(spice(MODEL / "devices.sp", folder, header, netlist, root), ["r1_ohm", "c_farad"], "devices.sp")
    table = parameters(leaf, passives, servo)
    parameter_file = folder / "thicap.params"
    write_parameters(parameter_file, table, corner)

    # MODEL IN BOTH SIMULATORS
    first = icarus(folder, parameter_file)
    second = verilator(folder, parameter_file)
    require(first, AGREEMENT, "the Icarus run")
    require(second, AGREEMENT, "the Verilator run")
    name, deviation, limit, kind = disagreement(first, second)
    if deviation > limit:
        raise BenchError(f"Icarus and Verilator disagree on {name}: {kind} deviation {deviation:.3g} over {limit:g}")

    # WHOLE FILTER AS TRANSISTORS
    filter_ac = require(spice(root / "benches" / "ac.sp", folder, header, netlist, root),
                        ["f3db_low_khz", "f3db_high_khz", "f3db_low_dcp100_khz", "f3db_low_dcm100_khz"], "ac.sp")
    noise = require(spice(root / "benches" / "noise.sp", folder, header, netlist, root), ["noise_low_uvrms"], "noise.sp")
    distortion = require(spice(root / "benches" / "thd.sp", folder, header, netlist, root), ["thd_low_dbc"], "thd.sp")

    # FIGURES
    figures = {
        "pole_err_low_pct": pole_error_pct(first["pole_low_hz"], filter_ac["f3db_low_khz"]),
        "pole_err_high_pct": pole_error_pct(first["pole_high_hz"], filter_ac["f3db_high_khz"]),
        "thd_low_dbc": first["thd_low_dbc"],
        "dynamic_range_db": dynamic_range_db(first["largest_low_vpp"], noise["noise_low_uvrms"]),
        "model_pole_low_khz": first["pole_low_hz"] / 1e3,
        "model_pole_high_khz": first["pole_high_hz"] / 1e3,
        "filter_pole_low_khz": filter_ac["f3db_low_khz"],
        "filter_pole_high_khz": filter_ac["f3db_high_khz"],
        "model_hd2_low_dbc": first["hd2_low_dbc"],
        "filter_thd_low_dbc": distortion["thd_low_dbc"],
        "thd_gap_low_db": first["thd_low_dbc"] - distortion["thd_low_dbc"],
        "pole_err_low_dcp100_pct": pole_error_pct(first["pole_low_dcp100_hz"], filter_ac["f3db_low_dcp100_khz"]),
        "pole_err_low_dcm100_pct": pole_error_pct(first["pole_low_dcm100_hz"], filter_ac["f3db_low_dcm100_khz"]),
        "largest_low_mvpp": 1e3 * first["largest_low_vpp"],
        "prefilter_low_khz": servo["l"]["f_pre"] / 1e3,
        "prefilter_high_khz": servo["h"]["f_pre"] / 1e3,
        "mirror_low_khz": servo["l"]["f_mirror"] / 1e3,
        "mirror_high_khz": servo["h"]["f_mirror"] / 1e3,
        "filter_noise_low_uvrms": noise["noise_low_uvrms"],
        "simulators_worst_ratio": deviation / limit,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
