import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import runner  # noqa: E402

SCRIPT = "lefbox.py"
LAYOUT = runner.CASES / "lefbox.gds"  # bounding box (0, -0.2) to (171.4, 87.07) um


def lefbox(python, lef, gds=LAYOUT):
    return runner.measure(python, SCRIPT, gds, "--lef", runner.CASES / f"{lef}.lef")


# KNOWN OFFSETS

@pytest.mark.parametrize("lef, worst_um, edge", [
    ("lefbox_match", 0.0, None),
    ("lefbox_short_top", 0.27, "top"),
    ("lefbox_inside_right", 0.4, "right"),
    ("lefbox_two_macros", 0.0, None),
])
def test_known_offset(python, lef, worst_um, edge):
    outcome = lefbox(python, lef)
    assert outcome.code == 0, outcome.stderr
    assert outcome.figures == {"lef_box_worst_um": pytest.approx(worst_um, abs=1e-9)}
    if edge:
        assert f"{edge} edge" in outcome.stderr
    else:
        assert outcome.stderr == ""


# Offsets of 0.3 and 0.1 um on two edges, the larger on either
@pytest.mark.parametrize("lef, larger, smaller", [
    ("lefbox_left_worse", "left edge at -0.300", "top edge at 87.170"),
    ("lefbox_top_worse", "top edge at 87.370", "left edge at -0.100"),
])
def test_worst_of_two(python, lef, larger, smaller):
    outcome = lefbox(python, lef)
    assert outcome.code == 0, outcome.stderr
    assert outcome.figures["lef_box_worst_um"] == pytest.approx(0.3, abs=1e-9)
    assert larger in outcome.stderr and smaller in outcome.stderr


# FILES THAT MUST BE REFUSED

@pytest.mark.parametrize("lef", [
    "lefbox_bad_no_macro", "lefbox_bad_no_size", "lefbox_bad_garbled", "lefbox_bad_twice",
    "lefbox_bad_no_end", "lefbox_missing",
])
def test_refused_lef(python, lef):
    outcome = lefbox(python, lef)
    assert outcome.code != 0
    assert outcome.stdout == ""
    assert outcome.stderr.strip().splitlines()[-1].startswith("lefbox: ")


@pytest.mark.parametrize("gds", ["bad_missing", "bad_text", "bad_no_cell", "bad_truncated"])
def test_refused_gds(python, gds):
    outcome = lefbox(python, "lefbox_match", runner.CASES / f"{gds}.gds")
    assert outcome.code != 0
    assert outcome.stdout == ""
    assert outcome.stderr.strip().splitlines()[-1].startswith("lefbox: ")


# NETLIST OF THE COMPARED CELL

@pytest.mark.parametrize("subcircuit, accepted", [("case", True), ("other", False)])
def test_netlist_names_the_cell(python, tmp_path, subcircuit, accepted):
    outcome = runner.measure_with_netlist(python, SCRIPT, LAYOUT, tmp_path, subcircuit,
                                          "--lef", runner.CASES / "lefbox_match.lef")
    assert (outcome.code == 0) == accepted
    assert (outcome.stdout != "") == accepted
