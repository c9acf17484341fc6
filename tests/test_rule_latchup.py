import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import runner  # noqa: E402

SCRIPT = "latchup.py"
TOLERANCE_UM = 0.003  # 256-gon and grid snapping


def latchup(python, name):
    outcome = runner.measure(python, SCRIPT, runner.CASES / f"{name}.gds")
    assert outcome.code == 0, outcome.stderr
    return outcome.figures


# KNOWN DISTANCES

@pytest.mark.parametrize("name, violations, worst_um", [
    ("lub_inside", 0, 19.9),
    ("lub_outside", 1, 20.1),
    ("lub_diagonal", 0, math.hypot(14.071, 14.071)),
    ("lub_ring", 1, 28.0),
])
def test_single_region(python, name, violations, worst_um):
    figures = latchup(python, name)
    assert figures["lub_nplus_regions"] == 1
    assert figures["lub_ties"] == 1
    assert figures["lub_violations"] == violations
    assert figures["lub_worst_um"] == pytest.approx(worst_um, abs=TOLERANCE_UM)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_worst_of_two(python, side, order):
    figures = latchup(python, f"lub_two_near_{side}_{order}")
    assert figures["lub_nplus_regions"] == 2
    assert figures["lub_violations"] == 2
    assert figures["lub_worst_um"] == pytest.approx(27.0, abs=TOLERANCE_UM)


# FILES THAT MUST BE REFUSED

@pytest.mark.parametrize("name", ["bad_missing", "bad_text", "bad_no_cell", "bad_truncated"])
def test_refused(python, name):
    outcome = runner.measure(python, SCRIPT, runner.CASES / f"{name}.gds")
    assert outcome.code != 0
    assert outcome.stdout == ""
    assert outcome.stderr.strip().splitlines()[-1].startswith("latchup: ")


# NETLIST OF THE MEASURED CELL

@pytest.mark.parametrize("subcircuit, accepted", [("case", True), ("other", False)])
def test_netlist_names_the_cell(python, tmp_path, subcircuit, accepted):
    outcome = runner.measure_with_netlist(python, SCRIPT, runner.CASES / "lub_inside.gds", tmp_path, subcircuit)
    assert (outcome.code == 0) == accepted
    assert (outcome.stdout != "") == accepted
