import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import runner  # noqa: E402

SCRIPT = "widespace.py"
TOLERANCE_UM = 0.0015
TIERS = ["m1e", "m2e", "m3e", "m4e", "m5e", "m1f", "m2f", "m3f", "m4f", "m5f", "tm2br"]


def widespace(python, name):
    outcome = runner.measure(python, SCRIPT, runner.CASES / f"{name}.gds")
    assert outcome.code == 0, outcome.stderr
    figures = outcome.figures
    for tier in TIERS:
        assert f"widespace_{tier}_pairs" in figures
        assert f"widespace_{tier}_violations" in figures
    assert figures["widespace_violations"] == sum(figures[f"widespace_{tier}_violations"] for tier in TIERS)
    return figures


# EACH TIER AT ITS LIMIT

LIMITS = [(f"m{n}e", 0.22 if n == 1 else 0.24) for n in range(1, 6)] + \
    [(f"m{n}f", 0.60) for n in range(1, 6)] + [("tm2br", 5.0)]
STEP = {"tm2br": 0.1}


@pytest.mark.parametrize("tier, limit", LIMITS)
@pytest.mark.parametrize("where", ["inside", "outside"])
def test_tier(python, tier, limit, where):
    space = limit + STEP.get(tier, 0.01) * (1 if where == "inside" else -1)
    figures = widespace(python, f"ws_{tier}_{where}")
    failing = 0 if where == "inside" else 1
    assert figures[f"widespace_{tier}_pairs"] == 1
    assert figures[f"widespace_{tier}_violations"] == failing
    assert figures[f"widespace_{tier}_worst_um"] == pytest.approx(space, abs=TOLERANCE_UM)
    assert figures["widespace_violations"] == failing

    # A line over 10 um wide is also checked against its layer's .e space
    if tier.endswith("f"):
        assert figures[f"widespace_{tier[:-1]}e_worst_um"] == pytest.approx(space, abs=TOLERANCE_UM)


# WORST OF SEVERAL

@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("order", ["smaller_first", "larger_first"])
def test_worst_of_two(python, side, order):
    figures = widespace(python, f"ws_two_gaps_smaller_{side}_{order}")
    assert figures["widespace_m1e_violations"] == 2
    assert figures["widespace_m1e_worst_um"] == pytest.approx(0.19, abs=TOLERANCE_UM)
    assert figures["widespace_violations"] == 2


@pytest.mark.parametrize("name, space", [
    ("ws_both_wide", 0.21),
    ("ws_notch", 0.20),
    ("ws_over_m1_width", 0.19),
    ("ws_over_m1_run", 0.19),
])
def test_one_gap(python, name, space):
    figures = widespace(python, name)
    assert figures["widespace_m1e_pairs"] == 1
    assert figures["widespace_m1e_violations"] == 1
    assert figures["widespace_m1e_worst_um"] == pytest.approx(space, abs=TOLERANCE_UM)
    assert figures["widespace_violations"] == 1


# BELOW THE THRESHOLDS

@pytest.mark.parametrize("name, tier", [
    ("ws_below_m1_width", "m1e"),
    ("ws_below_m2_width", "m2e"),
    ("ws_below_m1_run", "m1e"),
    ("ws_below_m3_run", "m3e"),
    ("ws_below_m1f_width", "m1f"),
    ("ws_below_m4f_run", "m4f"),
    ("ws_below_tm2br_width", "tm2br"),
    ("ws_below_tm2br_run", "tm2br"),
    ("ws_tm2br_in_ind", "tm2br"),
])
def test_not_flagged(python, name, tier):
    figures = widespace(python, name)
    assert figures[f"widespace_{tier}_pairs"] == 0
    assert f"widespace_{tier}_worst_um" not in figures
    assert figures["widespace_violations"] == 0


# FILES THAT MUST BE REFUSED

@pytest.mark.parametrize("name", ["bad_missing", "bad_text", "bad_no_cell", "bad_truncated"])
def test_refused(python, name):
    outcome = runner.measure(python, SCRIPT, runner.CASES / f"{name}.gds")
    assert outcome.code != 0
    assert outcome.stdout == ""
    assert outcome.stderr.strip().splitlines()[-1].startswith("widespace: ")
