import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "phasemargin.py"
FREQ = np.logspace(3, 9, 601)
HEADER = "frequency freq tmag_low tphase_low tmag_high tphase_high zmag_low tmag_servo tphase_servo " \
         "tmag_servo_high tphase_servo_high\n"

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("phasemargin", SCRIPT)
phasemargin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phasemargin)


def bandpass_loop(margin_deg, crossover=5e6, corner=100e3):
    """High-pass zero at corner and three equal poles, placed so that the
    falling crossing sits at crossover with the given margin."""
    zero_phase = 90.0 - math.degrees(math.atan(crossover / corner))
    pole_phase = (margin_deg - 180.0 - zero_phase) / 3.0
    pole = crossover / math.tan(math.radians(-pole_phase))

    def shape(f):
        s = 1j * f
        return (s / corner) / (1 + s / corner) / (1 + s / pole) ** 3

    gain = 1.0 / abs(shape(crossover))
    loop = gain * shape(FREQ)
    return np.abs(loop), np.degrees(np.unwrap(np.angle(loop)))


def two_hump_loop(first_phase, last_phase):
    """Two separate humps above unity, so |T| falls through 1 twice."""
    x = np.log10(FREQ)
    mag = 3.0 * np.exp(-(((x - 5.0) / 0.4) ** 2)) + 2.0 * np.exp(-(((x - 7.0) / 0.4) ** 2))
    first_fall = 5.0 + 0.4 * math.sqrt(math.log(3.0))
    last_fall = 7.0 + 0.4 * math.sqrt(math.log(2.0))
    phase = np.interp(x, [first_fall, last_fall], [first_phase, last_phase])
    return mag, phase, 10 ** last_fall


def write_table(path, columns):
    names = ["frequency"] + phasemargin.COLUMNS
    lines = [" ".join(names)]
    for index, f in enumerate(FREQ):
        values = [f, f] + [columns[name][index] for name in phasemargin.COLUMNS[1:]]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def run_script(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True, check=False)


# KNOWN ANSWERS

def test_bandpass_margin_taken_at_falling_crossing():
    mag, phase = bandpass_loop(30.0)
    assert mag[0] < 1.0 and mag.max() > 1.0
    margin, crossover = phasemargin.phase_margin(FREQ, mag, phase)
    assert margin == pytest.approx(30.0, abs=0.5)
    assert crossover == pytest.approx(5e6, rel=0.01)


def test_phase_offset_by_full_turns_is_ignored():
    mag, phase = bandpass_loop(30.0)
    margin, _ = phasemargin.phase_margin(FREQ, mag, phase - 720.0)
    assert margin == pytest.approx(30.0, abs=0.5)


def test_loop_below_unity_reads_180():
    mag, phase = bandpass_loop(30.0)
    margin, crossover = phasemargin.phase_margin(FREQ, 0.3 * mag / mag.max(), phase)
    assert margin == 180.0
    assert crossover is None


@pytest.mark.parametrize("first_phase, last_phase", [(-120.0, -160.0), (-160.0, -120.0)])
def test_last_of_two_falling_crossings(first_phase, last_phase):
    mag, phase, last_fall = two_hump_loop(first_phase, last_phase)
    margin, crossover = phasemargin.phase_margin(FREQ, mag, phase)
    assert margin == pytest.approx(180.0 + last_phase, abs=0.5)
    assert crossover == pytest.approx(last_fall, rel=0.01)


def test_sweep_ending_above_unity_fails():
    mag, phase = bandpass_loop(30.0)
    with pytest.raises(ValueError):
        phasemargin.phase_margin(FREQ, np.maximum(mag, 1.5), phase)


def test_corner_above_peak():
    zmag = 6.0 / np.abs(1 + 1j * FREQ / 1.5e6)
    assert phasemargin.corner_above_peak(FREQ, zmag) == pytest.approx(1.5e6, rel=0.01)


# WHOLE SCRIPT

def test_script_prints_figures(tmp_path):
    # integrator crossing at 2 kHz with a second pole at 20 kHz: 84.3 degrees
    servo = 1 / (1j * FREQ / 2e3) / (1 + 1j * FREQ / 20e3) * math.hypot(1, 0.1)
    # crossing at 5 kHz with a second pole at 10 kHz: 63.4 degrees
    servo_high = 1 / (1j * FREQ / 5e3) / (1 + 1j * FREQ / 10e3) * math.hypot(1, 0.5)
    low_mag, low_phase = bandpass_loop(30.0)
    high_mag, high_phase = bandpass_loop(60.0)
    write_table(tmp_path / "loopgain.txt", {
        "tmag_low": low_mag,
        "tphase_low": low_phase,
        "tmag_high": 0.4 * high_mag / high_mag.max(),
        "tphase_high": high_phase,
        "zmag_low": 6.0 / np.abs(1 + 1j * FREQ / 1.5e6),
        "tmag_servo": np.abs(servo),
        "tphase_servo": np.degrees(np.angle(servo)),
        "tmag_servo_high": np.abs(servo_high),
        "tphase_servo_high": np.degrees(np.angle(servo_high)),
    })
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["pm_low_deg"]) == pytest.approx(30.0, abs=0.5)
    assert float(printed["pm_high_deg"]) == 180.0
    assert float(printed["crossover_low_mhz"]) == pytest.approx(5.0, rel=0.01)
    assert float(printed["zpole_low_mhz"]) == pytest.approx(1.5, rel=0.01)
    assert float(printed["pm_servo_deg"]) == pytest.approx(84.3, abs=0.5)
    assert float(printed["crossover_servo_khz"]) == pytest.approx(2.0, rel=0.01)
    assert float(printed["pm_servo_high_deg"]) == pytest.approx(63.4, abs=0.5)
    assert float(printed["crossover_servo_high_khz"]) == pytest.approx(5.0, rel=0.01)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "_deg =" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "frequency freq tmag_low\n1e3 1e3 0.5\n",
    "Error: no such vector tlow\n",
    HEADER + "1e3 1e3 0.5 90 0.1 90 nan 2 -90 2 -90\n" * 40,
    HEADER + "1e3 1e3 0.5 90 0.1 90 2 2 -90\n" * 40,
    HEADER.replace(" tphase_servo_high", "") + "1e3 1e3 0.5 90 0.1 90 2 2 -90 2\n" * 40,
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "loopgain.txt").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "_deg =" not in result.stdout
    with pytest.raises(ValueError):
        phasemargin.read_table(tmp_path / "loopgain.txt")
