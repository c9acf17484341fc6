import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402
from records import RecordError  # noqa: E402


# SYNTHETIC RECORDS
# A 10 kHz tone of 10 mV with HD2 at -40 dBc and HD3 at -60 dBc, some DC and
# odd phases, sampled at 10 MHz as the record mode writes it.

INTERVAL = 100e-9
TONE = 10e3
PEAK = 10e-3


def tone(periods, levels={2: -40.0, 3: -60.0}, offset=1.5e-3):
    time = np.arange(round(periods / (TONE * INTERVAL))) * INTERVAL
    samples = offset + PEAK * np.sin(2 * np.pi * TONE * time + 0.3)
    for order, level in levels.items():
        samples += PEAK * 10 ** (level / 20) * np.cos(2 * np.pi * order * TONE * time + order)
    return time, samples


def write_record(path, time, samples, header="# time_s out_minus_ref_v step_s=1.000000e-08 every=10"):
    path.write_text(header + "\n" + "".join(f"{t:.12e} {y:.12e}\n" for t, y in zip(time, samples)))
    return path


def test_spectrum_reads_back_harmonics():
    _, samples = tone(20)
    frequency, amplitude = records.spectrum(samples, INTERVAL)
    fundamental = records.tone_bin(len(samples), INTERVAL)
    assert fundamental == 20
    assert frequency[fundamental] == pytest.approx(TONE)
    assert amplitude[fundamental] == pytest.approx(PEAK, rel=1e-9)
    assert amplitude[0] == pytest.approx(1.5e-3, rel=1e-9)

    level = records.dbc(amplitude, amplitude[fundamental])
    assert level[2 * fundamental] == pytest.approx(-40.0, abs=0.1)
    assert level[3 * fundamental] == pytest.approx(-60.0, abs=0.1)

    # The two strongest bins besides DC and the tone are HD2 and HD3
    others = np.argsort(level[1:])[::-1] + 1
    others = [index for index in others if index != fundamental][:2]
    assert sorted(frequency[others]) == pytest.approx([2 * TONE, 3 * TONE])
    assert np.max(np.delete(level, [0, fundamental, 2 * fundamental, 3 * fundamental])) < -200


def test_harmonics_and_thd():
    _, samples = tone(3)
    levels = records.harmonics_dbc(samples, INTERVAL)
    assert len(levels) == records.HARMONICS
    assert levels[0] == pytest.approx(0.0)
    assert levels[1] == pytest.approx(-40.0, abs=0.1)
    assert levels[2] == pytest.approx(-60.0, abs=0.1)
    assert records.thd_dbc(levels) == pytest.approx(10 * math.log10(1e-4 + 1e-6), abs=0.01)


def test_partial_period_is_refused():
    _, samples = tone(20)
    with pytest.raises(RecordError, match="not a whole number"):
        records.harmonics_dbc(samples[:-250], INTERVAL)


def test_record_file_round_trip(tmp_path):
    time, samples = tone(5)
    samples_read, interval = records.read_record(write_record(tmp_path / "record.txt", time, samples))
    assert interval == pytest.approx(INTERVAL)
    assert records.harmonics_dbc(samples_read, interval)[1] == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("header, body, message", [
    ("# time_s out_minus_ref_v", "0 1\n1e-7 2\n", "first line"),
    (None, "0 1\n1e-7 oops\n", "could not convert|not a number|could not"),
    (None, "0 1\n2e-7 2\n3e-7 2\n", "apart"),
    (None, "0 1 3\n1e-7 2 3\n", "two finite columns"),
])
def test_bad_record_file(tmp_path, header, body, message):
    path = tmp_path / "record.txt"
    path.write_text((header or "# time_s out_minus_ref_v step_s=1.0e-08 every=10") + "\n" + body)
    with pytest.raises(RecordError, match=message):
        records.read_record(path)


def test_missing_record_file(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        records.read_record(tmp_path / "none.txt")


# SWEEP OUTPUT

def sweep_text(points=3, largest=True):
    lines = []
    for name in ("low", "high"):
        for index in range(points):
            vpp = 5e-3 * 2 ** index
            lines.append(f"sweep {name} {vpp:.6e} {-60 + 10 * index:.4f} {-61 + 10 * index:.4f}")
        if largest:
            lines.append(f"largest_{name}_vpp = {3e-2 if name == 'low' else 6e-1:.9e}")
    return "\n".join(lines) + "\n"


def test_parse_sweep():
    sweep, largest = records.parse_sweep(sweep_text(), "run.log", points=3)
    assert [row[0] for row in sweep["low"]] == pytest.approx([5e-3, 1e-2, 2e-2])
    assert sweep["high"][2] == pytest.approx((2e-2, -40.0, -41.0))
    assert largest == pytest.approx({"low": 3e-2, "high": 6e-1})


@pytest.mark.parametrize("text, message", [
    (sweep_text().replace("sweep low 1.000000e-02", "sweep low 1.0x0e-02"), "not a number"),
    (sweep_text().replace("sweep high 5.000000e-03 -60.0000", "sweep high 5.000000e-03"), "garbled sweep line"),
    (sweep_text().replace("sweep low 2.000000e-02 -40.0000", "sweep low 2.000000e-02 nan"), "not finite"),
    (sweep_text().replace("largest_low_vpp =", "largest_low_vpp :"), "garbled line"),
    (sweep_text(largest=False), "no largest_low_vpp"),
    (sweep_text(points=2), "2 sweep points in the low range, expected 3"),
    ("", "0 sweep points"),
])
def test_parse_sweep_refuses_garbled_output(text, message):
    with pytest.raises(RecordError, match=message):
        records.parse_sweep(text, "run.log", points=3)


# CROSSING AND LARGEST INPUT
# Log interpolation: halfway in dB between 10 and 40 mVpp is 20 mVpp, and a
# quarter of the way is 10 * 4 ** 0.25 mVpp.

@pytest.mark.parametrize("thd, expected", [
    ([-50.0, -42.0, -38.0, -30.0], 0.020),
    ([-50.0, -42.0, -34.0, -30.0], 10e-3 * 4 ** 0.25),
    ([-50.0, -46.0, -38.0, -30.0], 10e-3 * 4 ** 0.75),
])
def test_crossing_interpolates_on_log_amplitude(thd, expected):
    amplitudes = [5e-3, 10e-3, 40e-3, 80e-3]
    assert records.crossing_vpp(amplitudes, thd) == pytest.approx(expected, rel=1e-9)


def test_crossing_takes_the_first_rise():
    assert records.crossing_vpp([1e-3, 2e-3, 4e-3, 8e-3], [-45, -35, -45, -35]) == pytest.approx(
        1e-3 * 2 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("thd", [[-30.0, -20.0, -10.0], [-60.0, -50.0, -45.0]])
def test_no_crossing_on_the_grid(thd):
    assert records.crossing_vpp([1e-3, 2e-3, 4e-3], thd) is None


@pytest.mark.parametrize("amplitudes", [[2e-3, 1e-3, 4e-3], [0.0, 1e-3, 2e-3], [1e-3]])
def test_crossing_refuses_bad_grid(amplitudes):
    with pytest.raises(RecordError):
        records.crossing_vpp(amplitudes, [-50.0] * len(amplitudes))


def result(largest_low, largest_high):
    sweep = {name: [(10e-3, -50.0, -50.0), (40e-3, -38.0, -38.0)] for name in records.RANGES}
    return sweep, {"low": largest_low, "high": largest_high}


def test_largest_table():
    rows = records.largest_table({"tt": result(0.12, 0.6), "ss_cold": None}, ["tt", "ss_cold"])
    assert rows[0][:3] == ["tt", "low", "1.200000e-01"]
    assert float(rows[0][3]) == pytest.approx(10e-3 * 4 ** (10 / 12), rel=1e-6)
    assert rows[2:] == [["ss_cold", "low", "failed", "failed"], ["ss_cold", "high", "failed", "failed"]]


def test_largest_table_refuses_missing_input():
    with pytest.raises(RecordError, match="no sweep result for ff_hot"):
        records.largest_table({"tt": result(0.12, 0.6)}, ["tt", "ff_hot"])
    sweep, largest = result(0.12, 0.6)
    del largest["high"]
    with pytest.raises(RecordError, match="no high range"):
        records.largest_table({"tt": (sweep, largest)}, ["tt"])


@pytest.mark.parametrize("order", [["tt", "ss_cold"], ["ss_cold", "tt"]])
def test_smallest_largest_in_both_orders(order):
    results = {"tt": result(0.128, 0.30), "ss_cold": result(0.057, 0.65), "ff_hot": None}
    rows = records.largest_table(results, [*order, "ff_hot"])
    smallest = records.smallest_largest(rows)
    assert smallest["low"] == ("ss_cold", pytest.approx(0.057))
    assert smallest["high"] == ("tt", pytest.approx(0.30))


# CSV FILES

def test_sweep_csv_round_trip(tmp_path):
    path = tmp_path / "thd_sweep.csv"
    path.write_text("corner,range,vpp,thd_dbc,hd2_dbc\n"
                    "tt,low,5.0e-03,-68.2,-68.3\ntt,low,1.0e-02,-62.0,-62.1\n"
                    "ss_hot,high,failed,failed,failed\n")
    table = records.read_sweep_csv(path)
    assert table[("tt", "low")] == [(5e-3, -68.2, -68.3), (1e-2, -62.0, -62.1)]
    assert table[("ss_hot", "high")] is None


@pytest.mark.parametrize("text, message", [
    ("corner,range,vpp,thd\ntt,low,1,2\n", "header"),
    ("corner,range,vpp,thd_dbc,hd2_dbc\ntt,low,1e-3,-50\n", "4 fields"),
    ("corner,range,vpp,thd_dbc,hd2_dbc\ntt,mid,1e-3,-50,-50\n", "range 'mid'"),
    ("corner,range,vpp,thd_dbc,hd2_dbc\ntt,low,1e-3,-5O,-50\n", "not a number"),
    ("corner,range,vpp,thd_dbc,hd2_dbc\n", "no rows"),
    ("corner,range,vpp,thd_dbc,hd2_dbc\ntt,low,1e-3,-50,-50\ntt,low,failed,failed,failed\n", "both failed"),
    ("corner,range,vpp,thd_dbc,hd2_dbc\ntt,low,failed,failed,failed\ntt,low,1e-3,-50,-50\n", "both failed"),
    ("", "header"),
])
def test_sweep_csv_refuses_garbled_file(tmp_path, text, message):
    path = tmp_path / "thd_sweep.csv"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        records.read_sweep_csv(path)


def test_missing_csv_files(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        records.read_sweep_csv(tmp_path / "thd_sweep.csv")
    with pytest.raises(RecordError, match="missing"):
        records.read_check_csv(tmp_path / "check.csv")


def test_check_csv(tmp_path):
    path = tmp_path / "check.csv"
    header = ",".join(records.CHECK_COLUMNS)
    path.write_text(f"{header}\ntt,low,2.0e-02,-48.3,-51.0,-56.2,-56.2,-7.9\n")
    assert records.read_check_csv(path)[0]["transistor_thd_dbc"] == -48.3
    path.write_text(f"{header}\ntt,low,2.0e-02,-48.3,-51.0\n")
    with pytest.raises(RecordError, match="garbled row"):
        records.read_check_csv(path)


# RUN FOLDERS

def test_missing_run_folder(tmp_path):
    with pytest.raises(RecordError, match="run folder .* is missing"):
        records.parameter_files(tmp_path / "none", ["tt"])


def test_missing_parameter_file(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "model" / "tt" / "thicap.params").write_text("r1 2e4\n")
    with pytest.raises(RecordError, match="ss_cold/thicap.params"):
        records.parameter_files(tmp_path, ["tt", "ss_cold"])


@pytest.mark.parametrize("field, value", [("111.4274m", 0.1114274), ("20m", 0.02), ("0.05", 0.05), ("1meg", 1e6)])
def test_spice_number(field, value):
    assert records.spice_number(field, "deck") == pytest.approx(value)


def thd_run(folder, name, title, log):
    run = folder / "spec" / "thd" / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at {title}\n.param amp_vpp=111.4274m\n.param amp_vpp=20m\n"
                                ".param amp_vpp=111.4274m\n")
    (run / "run.log").write_text(log)
    return run


def test_transistor_points(tmp_path):
    log = "thd_low_dbc = -3.947346831e+01\nthd_low_hd2_dbc = -4.247433836e+01\n"
    thd_run(tmp_path, "ss_cold_amp_vpp_111.4274m", "ss, 3 V, -40 C", log)
    thd_run(tmp_path, "tt", "tt, 3.3 V, 27 C", log)
    assert records.transistor_points(tmp_path) == [
        ("ss_cold", pytest.approx(0.1114274), -39.47346831, -42.47433836),
        ("tt", pytest.approx(0.1114274), -39.47346831, -42.47433836)]


def test_transistor_points_leave_out_input_dc(tmp_path):
    log = "thd_low_dbc = -3.947346831e+01\nthd_low_hd2_dbc = -4.247433836e+01\n"
    for name, offset in (("tt_amp_vpp_20m_dc_in_0.1", "0.1"), ("tt_amp_vpp_20m", "0"),
                         ("tt_amp_vpp_20m_dc_in_-0.1", "-100m")):
        run = thd_run(tmp_path, name, "tt", log)
        with open(run / "run.sp", "a") as deck:
            deck.write(f".param dc_in=0\n.param dc_in={offset}\n")
    assert [corner for corner, *_ in records.transistor_points(tmp_path)] == ["tt"]
    with open(tmp_path / "spec" / "thd" / "tt_amp_vpp_20m_dc_in_0.1" / "run.sp", "a") as deck:
        deck.write(".param dc_in=oops\n")
    with pytest.raises(RecordError):
        records.transistor_points(tmp_path)


def test_transistor_points_refuse_bad_runs(tmp_path):
    run = thd_run(tmp_path, "tt_amp_vpp_20m", "tt", "thd_low_dbc = -3.947346831e+01\n")
    with pytest.raises(RecordError, match="printed no"):
        records.transistor_points(tmp_path)
    run.rename(run.parent / "typical_amp_vpp_20m")
    with pytest.raises(RecordError, match="names none of the corners"):
        records.transistor_points(tmp_path)
    with pytest.raises(RecordError, match="is missing"):
        records.transistor_points(tmp_path / "none")


def test_parameter_files_are_absolute(tmp_path, monkeypatch):
    # the simulators run in their own folders, so a relative run folder must
    # come back as absolute paths
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "thicap.params").write_text("r_s 1000\n")
    monkeypatch.chdir(tmp_path)
    files = records.parameter_files("run", ["tt"])
    assert files["tt"].is_absolute() and files["tt"].is_file()
