import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "step.sp"
RSRC = 1e3
CLOAD = 2e-12
FIGURES = ["pole_low_khz", "pole_high_khz", "overshoot_low_pct", "overshoot_high_pct",
           "pole_low_ac_khz", "pole_low_err_pct"]



def rc_standin(pole_low, pole_high, r1=20e3, connected=True, pole_op=None):
    # Linear RC in place of thicap, with a second capacitor switched in for the low range.
    # The capacitors return to vss, because the 100 Ohm ref feed in series would move the pole.
    # The switches are conductances drawn by B sources, because ngspice's sw element stays
    # open in .ac whatever its control voltage.
    total = RSRC + r1
    c_high = 1 / (2 * math.pi * total * pole_high) - CLOAD
    c_extra = 1 / (2 * math.pi * total * pole_low) - CLOAD - c_high
    node = "in" if connected else "open"

    # A third capacitor moves the low pole at the operating point alone. It is
    # switched out (or in) 5 us into the run, before the first step, so .ac
    # sees pole_op and the transient sees pole_low.
    shift = ""
    if pole_op is not None:
        c_shift = 1 / (2 * math.pi * total * pole_op) - CLOAD - c_high - c_extra
        control = "1 5u 1 5.01u 0"
        if c_shift < 0:
            c_extra += c_shift
            c_shift = -c_shift
            control = "0 5u 0 5.01u 1"
        shift = f"""
Cshift out sh {c_shift}
Vlater later vss pwl(0 {control})
Bshift sh vss i='v(sh,vss)*(v(lowon,vss)*v(later,vss) + 1e-12)'
"""
    return f"""
.subckt thicap in out ref ibias range vdd vss
R1 {node} out {r1}
Rhold out ref 1g
Ropen open ref 1g
Rbias ibias vss 10k
Chigh out vss {c_high}
Cextra out sw {c_extra}
Blow lowon vss v='1/(1 + exp((v(range,vss) - v(vdd,vss)/2)/0.02))'
Bextra sw vss i='v(sw,vss)*(v(lowon,vss) + 1e-12)'
{shift}
.ends thicap
"""


def run_deck(tmp_path, standin):
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    deck = [lines[0], ".param vdd=3.3", ".option method=gear reltol=1e-4", standin] + body
    path = tmp_path / "step.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.M):
        if name in FIGURES:
            figures[name] = float(value)
    return figures


@pytest.mark.parametrize("pole_low, pole_high", [(100e3, 400e3), (70e3, 520e3)])
def test_known_rc_pole(tmp_path, pole_low, pole_high):
    figures = run_deck(tmp_path, rc_standin(pole_low, pole_high))
    assert figures["pole_low_khz"] == pytest.approx(pole_low / 1e3, rel=0.02)
    assert figures["pole_high_khz"] == pytest.approx(pole_high / 1e3, rel=0.02)
    assert figures["overshoot_low_pct"] == 0
    assert figures["overshoot_high_pct"] == 0
    assert figures["pole_low_ac_khz"] == pytest.approx(pole_low / 1e3, rel=0.01)
    assert figures["pole_low_err_pct"] == pytest.approx(0, abs=0.5)


# The step sees 100 kHz and .ac 80 or 125 kHz, so the error is +25 or -20 %.
@pytest.mark.parametrize("pole_op, error_pct", [(80e3, 25.0), (125e3, -20.0)])
def test_step_pole_against_ac_pole(tmp_path, pole_op, error_pct):
    figures = run_deck(tmp_path, rc_standin(100e3, 400e3, pole_op=pole_op))
    assert figures["pole_low_khz"] == pytest.approx(100, rel=0.02)
    assert figures["pole_low_ac_khz"] == pytest.approx(pole_op / 1e3, rel=0.01)
    assert figures["pole_low_err_pct"] == pytest.approx(error_pct, abs=0.5)


def test_source_resistance_only(tmp_path):
    figures = run_deck(tmp_path, rc_standin(100e3, 400e3, r1=1e-3))
    assert figures["pole_low_khz"] == pytest.approx(100, rel=0.02)
    assert figures["pole_high_khz"] == pytest.approx(400, rel=0.02)


def test_open_input_prints_nothing(tmp_path):
    figures = run_deck(tmp_path, rc_standin(100e3, 400e3, connected=False))
    assert figures == {}


def test_unsettled_output_prints_no_pole(tmp_path):
    figures = run_deck(tmp_path, rc_standin(300, 400e3))
    assert "pole_low_khz" not in figures
    assert "overshoot_low_pct" not in figures
    assert "pole_low_ac_khz" not in figures
    assert "pole_low_err_pct" not in figures
    assert figures["pole_high_khz"] == pytest.approx(400, rel=0.02)
