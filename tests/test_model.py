import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"
SOURCES = [str(MODEL / "thicap.sv")]

sys.path.insert(0, str(MODEL))
import bench  # noqa: E402


# SIMULATOR BUILDS
# Each top is built once a session in each simulator.

def build(kind, top, folder):
    sources = [*SOURCES, str(MODEL / f"{top}.sv")]
    if kind == "icarus":
        image = folder / f"{top}.vvp"
        subprocess.run(["iverilog", "-g2012", "-I", str(MODEL), "-s", top, "-o", str(image), *sources], check=True)
        return ["vvp", "-n", str(image)]
    subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-ZERODLY", f"-I{MODEL}", "--top-module", top,
                    "-Mdir", str(folder / f"{top}_obj"), "-o", top, *sources],
                   check=True, capture_output=True)
    return [str(folder / f"{top}_obj" / top)]


@pytest.fixture(scope="module", params=["icarus", "verilator"])
def simulator(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    return {top: build(request.param, top, folder) for top in ("thicap_tb", "thicap_run")}


# SELF-CHECKING TESTBENCH
# Known RC poles in both ranges, no harmonics without nonlinear terms, the
# size and phase of HD2 and HD3 for either sign of A2 and A3, the shelf of
# r_o, the z pole, the cubic at the input DC, the time constant of a linear
# servo, its step behind the pre-filter or the mirror lag, and the coupling
# of z into s.

def test_selfcheck(simulator):
    done = subprocess.run([*simulator["thicap_tb"], f"+cases={CASES}"], capture_output=True, text=True, timeout=300)
    print(done.stdout)
    assert done.returncode == 0
    assert "thicap_tb: all checks passed" in done.stdout
    assert done.stdout.count(": pass") == 17


# PARAMETER FILES THAT MUST FAIL

@pytest.mark.parametrize("case, message", [
    ("no_such_file.params", "cannot open parameter file"),
    ("model_garbled.params", "is not 'name value'"),
    ("model_missing.params", "has no value for 'high.f_z'"),
    ("model_missing_prefilter.params", "has no value for 'low.f_pre'"),
    ("model_missing_mirror.params", "has no value for 'high.f_mirror'"),
    ("model_missing_table.params", "has no value for 'high.fast.i50'"),
    ("model_garbled_table.params", "is not 'name value'"),
])
def test_bad_parameter_file(simulator, case, message):
    done = subprocess.run([*simulator["thicap_run"], f"+params={CASES / case}"], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert "pole_low_hz" not in done.stdout


def test_duplicate_and_unknown_names(simulator, tmp_path):
    text = (CASES / "model_rc.params").read_text()
    (tmp_path / "twice.params").write_text(text + "c 10e-12\n")
    (tmp_path / "unknown.params").write_text(text + "low.a4 1\n")
    for name, message in (("twice", "gives 'c' twice"), ("unknown", "unknown parameter 'low.a4'")):
        done = subprocess.run([*simulator["thicap_run"], f"+params={tmp_path / name}.params"], capture_output=True,
                              text=True, timeout=60)
        assert done.returncode != 0
        assert message in done.stdout + done.stderr


def test_negative_coupling_refused(simulator, tmp_path):
    text = (CASES / "model_coupling.params").read_text().replace("low.c_zs 4.5e-13\n", "low.c_zs -4.5e-13\n")
    assert "low.c_zs -4.5e-13\n" in text
    (tmp_path / "negative.params").write_text(text)
    done = subprocess.run([*simulator["thicap_run"], f"+params={tmp_path / 'negative.params'}"], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "negative r_o, C_x or C_zs" in done.stdout + done.stderr


# BENCH MEASUREMENTS

def test_pole_error_known_answer():
    assert bench.pole_error_pct(105e3, 100.0) == pytest.approx(5.0)
    assert bench.pole_error_pct(95e3, 100.0) == pytest.approx(-5.0)
    # transistors in kHz, model in Hz: a slip of units is a factor of 1000
    assert abs(bench.pole_error_pct(100.0, 100.0)) > 99


def test_pole_error_rejects_nonsense():
    with pytest.raises(bench.BenchError):
        bench.pole_error_pct(0.0, 100.0)
    with pytest.raises(bench.BenchError):
        bench.pole_error_pct(100e3, -1.0)


def test_dynamic_range_known_answer():
    # 100 mVpp is 35.36 mVrms, 60 dB over 35.36 uVrms
    assert bench.dynamic_range_db(0.1, 0.1 / (2 * math.sqrt(2)) * 1e3) == pytest.approx(60.0, abs=1e-9)
    # twice the input is 6 dB more
    assert bench.dynamic_range_db(0.2, 35.355) - bench.dynamic_range_db(0.1, 35.355) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(bench.BenchError):
        bench.dynamic_range_db(0.1, 0.0)


def test_disagreement_picks_worst_in_both_orders():
    limits = {"a": ("relative", 1e-3), "b": ("absolute", 0.01)}
    small = {"a": 1.0, "b": 0.0}
    large = {"a": 1.0005, "b": 0.02}
    for first, second in ((small, large), (large, small)):
        name, deviation, limit, kind = bench.disagreement(first, second, limits)
        assert name == "b"
        assert deviation == pytest.approx(0.02)
    # the other way round: a far off, b close
    name, deviation, _, _ = bench.disagreement({"a": 1.0, "b": 0.0}, {"a": 1.01, "b": 0.001}, limits)
    assert name == "a"
    assert deviation == pytest.approx(0.01 / 1.01)


def test_disagreement_missing_figure():
    with pytest.raises(bench.BenchError):
        bench.disagreement({"a": 1.0}, {}, {"a": ("relative", 1e-3)})


def test_read_values():
    values = bench.read_values("No. of Data Rows : 1\nr1_ohm = 2.0196e+04\nc_farad = 1.0e-11\n", "deck")
    assert values == {"r1_ohm": 2.0196e4, "c_farad": 1e-11}
    with pytest.raises(bench.BenchError):
        bench.read_values("r1_ohm = 2.0x\n", "deck")
    with pytest.raises(bench.BenchError):
        bench.read_values("r1_ohm = nan\n", "deck")
    with pytest.raises(bench.BenchError):
        bench.read_values("a = 1\na = 2\n", "deck")
    with pytest.raises(bench.BenchError):
        bench.require({"a": 1.0}, ["a", "b"], "deck")


def servo_of_ranges(low_table=None):
    ramp = [float(k) for k in range(51)]
    return {"l": {"f_pre": 7e3, "f_mirror": 18e3, "fine": low_table or ramp, "fast": [2 * value for value in ramp]},
            "h": {"f_pre": 7.1e3, "f_mirror": 160e3, "fine": [-value for value in ramp], "fast": [0.0] * 51}}


def test_parameter_table_maps_both_ranges(tmp_path):
    leaf = {f"{name}_{suffix}": index + (100 if suffix == "h" else 0)
            for index, name in enumerate(bench.LEAF) for suffix in "lh"}
    leaf.update({"a1_l": 6.0, "gw_low_l": 1.5, "gw_high_l": 1.62, "a1_h": 0.6, "gw_low_h": 1.6, "gw_high_h": 1.612})
    table = bench.parameters(leaf, {"r1_ohm": 20e3, "c_farad": 10e-12}, servo_of_ranges())
    assert table["low.a1"] == 6.0 and table["high.a1"] == 0.6
    assert table["low.r_o"] == 4 and table["high.f_z"] == 105 and table["high.c_s"] == 108
    assert table["low.c_zs"] == 9 and table["high.c_zs"] == 109
    # w rises 120 mV for 20 mV on g against A1 = 6: k_g = -1; high range -1 too
    assert table["low.k_g"] == pytest.approx(-1.0) and table["high.k_g"] == pytest.approx(-1.0)
    assert table["low.f_pre"] == 7e3 and table["high.f_pre"] == 7.1e3
    assert table["low.f_mirror"] == 18e3 and table["high.f_mirror"] == 160e3
    assert table["low.fine.i00"] == 0.0 and table["low.fine.i50"] == 50.0 and table["low.fast.i50"] == 100.0
    assert table["high.fine.i50"] == -50.0 and table["high.fast.i50"] == 0.0
    assert table["r1"] == 20e3 and table["c"] == 10e-12 and table["r_s"] == 1e3 and table["c_l"] == 2e-12
    bench.write_parameters(tmp_path / "t.params", table, "tt")
    assert len([line for line in (tmp_path / "t.params").read_text().splitlines() if not line.startswith("#")]) == 246


def test_parameter_table_needs_every_servo_part():
    leaf = {f"{name}_{suffix}": 1.0 for name in bench.LEAF for suffix in "lh"}
    servo = servo_of_ranges()
    del servo["h"]["f_mirror"]
    with pytest.raises(bench.BenchError, match="high range: no f_mirror"):
        bench.parameters(leaf, {"r1_ohm": 20e3, "c_farad": 10e-12}, servo)
    with pytest.raises(bench.BenchError, match="low fine table has 50 points"):
        bench.parameters(leaf, {"r1_ohm": 20e3, "c_farad": 10e-12}, servo_of_ranges([0.0] * 50))


def test_parameter_file_loads_in_model(simulator, tmp_path):
    # Every name that the bench writes is one that the model reads, exactly once.
    leaf = {f"{name}_{suffix}": 1.0 for name in bench.LEAF for suffix in "lh"}
    leaf.update({"gw_low_l": 1.0, "gw_high_l": 1.1, "gw_low_h": 1.0, "gw_high_h": 1.01})
    table = bench.parameters(leaf, {"r1_ohm": 20e3, "c_farad": 10e-12}, servo_of_ranges())
    bench.write_parameters(tmp_path / "t.params", table, "tt")
    done = subprocess.run([*simulator["thicap_run"], f"+params={tmp_path / 't.params'}", "+mode=none"],
                          capture_output=True, text=True, timeout=60)
    assert "unknown +mode=none" in done.stdout + done.stderr


def test_servo_table_resampling():
    # y = 2x sampled at -0.3, 0.05, 0.3 reads back exactly on the grid
    values = bench.resample([(-0.3, -0.6), (0.05, 0.1), (0.3, 0.6)], bench.SERVO_GRID)
    assert len(values) == 51
    assert values[0] == pytest.approx(-0.5) and values[25] == pytest.approx(0.0) and values[50] == pytest.approx(0.5)
    with pytest.raises(bench.BenchError):
        bench.resample([(-0.3, 0.0), (0.2, 0.0)], bench.SERVO_GRID)       # short of +0.25 V
    with pytest.raises(bench.BenchError):
        bench.resample([(-0.3, 0.0), (0.3, 0.0), (0.29, 0.0)], bench.SERVO_GRID)   # z turns back


def test_servo_sweep_either_direction():
    rising = [(0, -0.3, 0.0, -0.6), (1, 0.05, 0.0, 0.1), (2, 0.3, 0.0, 0.6)]
    falling = list(reversed(rising))
    assert bench.sweep_points(falling, 1) == bench.sweep_points(rising, 1) == [(-0.3, -0.6), (0.05, 0.1), (0.3, 0.6)]
    # out from balance up, then from balance down, in either order
    up = [(0.0, 0.0, 0.0, 0.0), (0.1, 0.1, 0.0, 0.2), (0.2, 0.2, 0.0, 0.4)]
    down = [(0.0, 0.0, 0.0, 0.0), (-0.1, -0.1, 0.0, -0.3), (-0.2, -0.2, 0.0, -0.5)]
    merged = [(-0.2, -0.5), (-0.1, -0.3), (0.0, 0.0), (0.1, 0.2), (0.2, 0.4)]
    assert bench.sweep_points(up + down, 1) == bench.sweep_points(down + up, 1) == merged
    # the fine sweep's input is zf, in the third column; z stands still
    assert bench.sweep_points(falling, 2) == [(0.0, 0.6), (0.0, 0.1), (0.0, -0.6)]
    with pytest.raises(bench.BenchError):
        bench.resample(bench.sweep_points(falling, 2), bench.SERVO_GRID)
    with pytest.raises(bench.BenchError):
        bench.sweep_points([(0, 0.3), (1, -0.3)], 1)


# DETECTOR LAW
# Sweeps as the leaf deck writes them: sweep value, z, zf and current, from 0
# up to +0.3 V and from 0 down to -0.3 V in 5 mV steps.

STANDING = 12e-12                       # current into s with z and zf at ref


def fine_law(v):
    return STANDING + 3.3e-9 * math.tanh(v / 0.1)


def fast_law(v):
    return STANDING + 1e-10 * (math.exp(v / 0.05) - math.exp(-v / 0.08))


def sweep(law, z_of, zf_of):
    inputs = [0.005 * k for k in range(61)] + [-0.005 * k for k in range(61)]
    return [(v, z_of(v), zf_of(v), law(v)) for v in inputs]


def detector_sweeps(both_law=None):
    both_law = both_law or (lambda v: fine_law(v) + fast_law(v) - STANDING)
    return (bench.sweep_points(sweep(both_law, lambda v: v, lambda v: v), 1),
            bench.sweep_points(sweep(fast_law, lambda v: v, lambda v: 0.0), 1),
            bench.sweep_points(sweep(fine_law, lambda v: 0.0, lambda v: v), 2))


def test_detector_tables_known_answer():
    fine, fast = bench.detector_tables(*detector_sweeps())
    middle = bench.SERVO_GRID.index(0.0)
    # the standing current stays in the fine table alone
    assert fine[middle] == pytest.approx(STANDING, abs=1e-15) and fast[middle] == 0.0
    # +100 mV: 3.3 nA*tanh(1) on the fine pairs; the fast pairs' law is not odd
    assert fine[middle + 10] == pytest.approx(STANDING + 2.5132e-9, rel=1e-3)
    assert fast[middle + 10] == pytest.approx(1e-10 * (math.exp(2) - math.exp(-1.25)), rel=1e-3)
    assert fast[middle - 10] == pytest.approx(1e-10 * (math.exp(-2) - math.exp(1.25)), rel=1e-3)


def test_detector_tables_must_add_up():
    # a both-inputs sweep with the fine pairs counted twice is no sum of the parts
    with pytest.raises(bench.BenchError, match="misses both inputs together"):
        bench.detector_tables(*detector_sweeps(lambda v: 2 * fine_law(v) + fast_law(v) - 2 * STANDING))
    with pytest.raises(bench.BenchError, match="no current into s"):
        bench.detector_tables(*detector_sweeps(lambda v: 0.0))


# SERVO POLES

def test_prefilter_pole_known_answer():
    frequencies = [1e3 * 10 ** (k / 50) for k in range(151)]
    rows = [(f, 1 / math.sqrt(1 + (f / 7.26e3) ** 2)) for f in frequencies]
    assert bench.prefilter_pole_hz(rows) == pytest.approx(7.26e3, rel=2e-3)
    rows = [(f, 1 / math.sqrt(1 + (f / 14.52e3) ** 2)) for f in frequencies]
    assert bench.prefilter_pole_hz(rows) == pytest.approx(14.52e3, rel=2e-3)


@pytest.mark.parametrize("rows, message", [
    ([(1e3, 0.99)], "fewer than two points"),
    ([(1e3, 0.99), (2e3, 0.9), (1.5e3, 0.5)], "does not rise"),
    ([(1e3, 2.0), (2e3, 0.5)], "starts at a gain of 2"),
    ([(1e3, 0.99), (2e3, 0.98)], "no -3 dB point"),
    ([(1e3, 0.99, 0.0), (2e3, 0.5, 0.0)], "not \\(frequency, gain\\)"),
])
def test_prefilter_pole_rejects_garbled(rows, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.prefilter_pole_hz(rows)


def mirror_rows(pole, siemens=6e-9, lead=False):
    rows = []
    for k in range(101):
        f = 1e3 * 10 ** (k / 50)
        value = siemens / complex(1.0, (-1 if lead else 1) * f / pole)
        rows.append((f, value.real, value.imag))
    return rows


def test_mirror_pole_known_answer():
    assert bench.mirror_pole_hz(mirror_rows(18.3e3)) == pytest.approx(18.3e3, rel=1e-6)
    assert bench.mirror_pole_hz(mirror_rows(161e3)) == pytest.approx(161e3, rel=1e-6)


def test_mirror_pole_rejects_garbled():
    with pytest.raises(bench.BenchError, match="not a lag"):
        bench.mirror_pole_hz(mirror_rows(18.3e3, lead=True))
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.mirror_pole_hz(mirror_rows(18.3e3, siemens=-6e-9))
    # the phase of an 18 kHz pole with a flat magnitude is no single pole
    flat = [(f, 6e-9 * math.cos(math.atan(f / 18e3)), -6e-9 * math.sin(math.atan(f / 18e3)))
            for f, _, _ in mirror_rows(18e3)]
    with pytest.raises(bench.BenchError, match="not the"):
        bench.mirror_pole_hz(flat)
    # 25 kHz and up: nothing in the band
    with pytest.raises(bench.BenchError, match="fewer than three points"):
        bench.mirror_pole_hz(mirror_rows(18.3e3)[70:])
    with pytest.raises(bench.BenchError, match="not \\(frequency, real, imaginary\\)"):
        bench.mirror_pole_hz([(f, re) for f, re, _ in mirror_rows(18.3e3)])


def write_servo_files(folder, suffix, skip=None):
    def write(name, header, rows):
        if name != skip:
            (folder / name).write_text(header + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows)
                                       + "\n")
    for part, law, z_of, zf_of in (("both", lambda v: fine_law(v) + fast_law(v) - STANDING, lambda v: v, lambda v: v),
                                   ("fast", fast_law, lambda v: v, lambda v: 0.0),
                                   ("fine", fine_law, lambda v: 0.0, lambda v: v)):
        write(f"detector_{part}_{suffix}.txt", " v-sweep zdev zfdev current", sweep(law, z_of, zf_of))
    frequencies = [1e3 * 10 ** (k / 50) for k in range(151)]
    write(f"prefilter_{suffix}.txt", " frequency prefilter",
          [(f, 1 / math.sqrt(1 + (f / 7.26e3) ** 2)) for f in frequencies])
    write(f"mirror_{suffix}.txt", " frequency real_part imaginary_part", mirror_rows(18.3e3))


def test_servo_parameters_from_files(tmp_path):
    write_servo_files(tmp_path, "l")
    servo = bench.servo_parameters(tmp_path, "l")
    assert servo["f_pre"] == pytest.approx(7.26e3, rel=2e-3)
    assert servo["f_mirror"] == pytest.approx(18.3e3, rel=1e-6)
    assert len(servo["fine"]) == len(servo["fast"]) == 51


@pytest.mark.parametrize("missing", ["prefilter_l.txt", "mirror_l.txt", "detector_fine_l.txt"])
def test_servo_parameters_missing_file(tmp_path, missing):
    write_servo_files(tmp_path, "l", skip=missing)
    with pytest.raises(bench.BenchError, match=f"{missing} is missing"):
        bench.servo_parameters(tmp_path, "l")


def test_servo_parameters_garbled_file(tmp_path):
    write_servo_files(tmp_path, "l")
    path = tmp_path / "prefilter_l.txt"
    path.write_text(path.read_text().replace("\n1.0", "\n1.0x", 1))
    with pytest.raises(bench.BenchError, match="is not numbers"):
        bench.servo_parameters(tmp_path, "l")


def test_read_table(tmp_path):
    path = tmp_path / "detector_fast_l.txt"
    path.write_text(" v-sweep zdev current\n-0.06 -0.33 -9.8e-09\n0.06 0.32 9.6e-09\n")
    assert bench.read_table(path) == [(-0.06, -0.33, -9.8e-09), (0.06, 0.32, 9.6e-09)]
    path.write_text(" v-sweep zdev current\n-0.06 -0.33\n0.06 0.32 9.6e-09\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path)
    path.write_text(" v-sweep zdev current\n-0.06 -0.33 x\n0.06 0.32 9.6e-09\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path)
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "absent.txt")


def test_bench_needs_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(MODEL / "bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert done.stdout == ""


def test_spice_deck_needs_title(tmp_path):
    template = tmp_path / "untitled.sp"
    template.write_text(".control\n.endc\n")
    with pytest.raises(bench.BenchError):
        bench.spice(template, tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", ROOT)


def test_cases_match_their_generator(tmp_path):
    sys.path.insert(0, str(CASES))
    import write_model_cases
    write_model_cases.main(tmp_path)
    for written in tmp_path.glob("*.params"):
        assert written.read_text() == (CASES / written.name).read_text(), written.name


def test_spice_error_on_stderr_fails(tmp_path, monkeypatch):
    # ngspice writes some errors to stderr and still exits 0
    template = tmp_path / "deck.sp"
    template.write_text("* deck\n.end\n")

    def fake_run(command, folder, log, minutes, what):
        (folder / log).write_text("r1_ohm = 1000\nError: RHS \"1m/abs(i(vnosuch))\" invalid\n")
        return "r1_ohm = 1000\n"

    monkeypatch.setattr(bench, "run", fake_run)
    with pytest.raises(bench.BenchError):
        bench.spice(template, tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", ROOT)


@pytest.mark.parametrize("token", ["9.0e3.7", "9000-5", "9e3e-3", "9e", "1e999", "nan", "0x10", "+", "."])
def test_garbled_number(simulator, tmp_path, token):
    text = (CASES / "model_rc.params").read_text().replace("r1 9000\n", f"r1 {token}\n")
    assert f"r1 {token}\n" in text
    (tmp_path / "number.params").write_text(text)
    done = subprocess.run([*simulator["thicap_run"], f"+params={tmp_path / 'number.params'}"], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "line 3" in done.stdout + done.stderr


def test_plain_numbers_load(simulator, tmp_path):
    text = (CASES / "model_rc.params").read_text()
    for token in ("9000", "9e3", "9.0E+03", "+9000.", ".9e4"):
        (tmp_path / "number.params").write_text(text.replace("r1 9000\n", f"r1 {token}\n"))
        done = subprocess.run([*simulator["thicap_run"], f"+params={tmp_path / 'number.params'}", "+mode=none"],
                              capture_output=True, text=True, timeout=60)
        assert "unknown +mode=none" in done.stdout + done.stderr, token


def test_spice_setting_must_match(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* deck\n.param highrange=0\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.spice(template, tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", ROOT,
                    (".param range=0", ".param range=1"), "deck_h")
