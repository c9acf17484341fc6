#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0)}
TOPMETAL2 = (134, 0)

WIDE = 0.5  # over 0.30 um (Metal1) and 0.39 um (Metal2 to Metal5)
THIN = 0.2


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("case")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, folder):
        self.layout.write(str(folder / f"{self.name}.gds"))


# LU.B

def tie(case, left=0.0, bottom=0.0, size=2.0):
    case.box(ACTIV, left, bottom, left + size, bottom + size)
    case.box(PSD, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)


def nplus(case, left, bottom, width=1.0, height=1.0):
    case.box(ACTIV, left, bottom, left + width, bottom + height)


def latchup_cases():
    # Tie 0..2 um, N+ 1 um long ending 19.9 um from it. The n-well tap far
    # off must be ignored.
    inside = Case("lub_inside")
    tie(inside)
    nplus(inside, 20.9, 0.0)
    inside.box(NWELL, 58.0, -4.0, 68.0, 6.0)
    nplus(inside, 62.0, 0.0)
    yield inside

    # Ending 20.1 um away. Nothing near it is a tie: p+ active in an n-well,
    # pSD on poly with no active. Active under nSD:block far away is not N+.
    outside = Case("lub_outside")
    tie(outside)
    nplus(outside, 21.1, 0.0)
    outside.box(NWELL, 19.0, 2.5, 25.0, 8.0)
    outside.box(ACTIV, 21.0, 4.0, 22.0, 5.0)
    outside.box(PSD, 20.8, 3.8, 22.2, 5.2)
    outside.box(GATPOLY, 22.5, 0.0, 23.5, 1.0)
    outside.box(PSD, 22.3, -0.2, 23.7, 1.2)
    outside.box(ACTIV, 40.0, 0.0, 41.0, 1.0)
    outside.box(NSD_BLOCK, 39.8, -0.2, 41.2, 1.2)
    yield outside

    # Farthest corner on the diagonal: sqrt(2) * 14.071 = 19.8995 um
    diagonal = Case("lub_diagonal")
    tie(diagonal)
    nplus(diagonal, 15.071, 15.071)
    yield diagonal

    # N+ 6 um square in the middle of a 60 um guard ring, 28 um from it
    ring = Case("lub_ring")
    for left, bottom, right, top in ((0, 0, 60, 2), (0, 58, 60, 60), (0, 0, 2, 60), (58, 0, 60, 60)):
        ring.box(ACTIV, left, bottom, right, top)
        ring.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    nplus(ring, 27.0, 27.0, 6.0, 6.0)
    yield ring

    # Two N+ regions, 24 um and 27 um from the tie, in every placement and
    # drawing order
    for side in ("left", "right"):
        for order in ("near_first", "far_first"):
            case = Case(f"lub_two_near_{side}_{order}")
            tie(case)
            near = (-24.0, 0.0) if side == "left" else (25.0, 0.0)
            far = (28.0, 0.0) if side == "left" else (-27.0, 0.0)
            for left, bottom in (near, far) if order == "near_first" else (far, near):
                nplus(case, left, bottom)
            yield case


# WIDE-LINE SPACING

def pair(case, layer, wide, space, length=5.0, thin=THIN, thin_length=None):
    """A wide line along x, and a thin one above it at the given space."""
    case.box(layer, 0.0, 0.0, length, wide)
    case.box(layer, 0.0, wide + space, thin_length or length, wide + space + thin)


def pin_decoy(case, layer):
    # The same pair on the pin datatype with a gap far under the rule
    pin = (layer[0], 2)
    case.box(pin, 0.0, 20.0, 5.0, 20.5)
    case.box(pin, 0.0, 20.6, 5.0, 20.8)


def widespace_cases():
    for name, layer in METALS.items():
        limit = 0.22 if name == "m1" else 0.24
        for where, space in (("inside", limit + 0.01), ("outside", limit - 0.01)):
            case = Case(f"ws_{name}e_{where}")
            pair(case, layer, WIDE, space)
            pin_decoy(case, layer)
            yield case

        # 12 um wide and 15 um long, beside a 0.3 um line
        for where, space in (("inside", 0.61), ("outside", 0.59)):
            case = Case(f"ws_{name}f_{where}")
            pair(case, layer, 12.0, space, length=15.0, thin=0.3)
            yield case

    # TopMetal2: 6 um wide, 60 um long, beside a 2 um line
    for where, space in (("inside", 5.1), ("outside", 4.9)):
        case = Case(f"ws_tm2br_{where}")
        pair(case, TOPMETAL2, 6.0, space, length=60.0, thin=2.0)
        yield case
    waived = Case("ws_tm2br_in_ind")
    pair(waived, TOPMETAL2, 6.0, 4.9, length=60.0, thin=2.0)
    waived.box(IND, -5.0, -5.0, 65.0, 20.0)
    yield waived

    # Gaps of 0.19 and 0.20 um on both sides of a wide Metal1 line, in every
    # placement and drawing order
    for side in ("above", "below"):
        for order in ("smaller_first", "larger_first"):
            case = Case(f"ws_two_gaps_smaller_{side}_{order}")
            layer = METALS["m1"]
            above = (WIDE + 0.19, WIDE + 0.39) if side == "above" else (WIDE + 0.20, WIDE + 0.40)
            below = (-0.40, -0.20) if side == "above" else (-0.39, -0.19)
            smaller, larger = (above, below) if side == "above" else (below, above)
            case.box(layer, 0.0, 0.0, 5.0, WIDE)
            for bottom, top in (smaller, larger) if order == "smaller_first" else (larger, smaller):
                case.box(layer, 0.0, bottom, 5.0, top)
            yield case

    # Two wide lines facing each other: one gap, counted once
    both = Case("ws_both_wide")
    both.box(METALS["m1"], 0.0, 0.0, 5.0, 0.5)
    both.box(METALS["m1"], 0.0, 0.71, 5.0, 1.21)
    yield both

    # A notch of 0.2 um between the legs of a wide U
    notch = Case("ws_notch")
    notch.box(METALS["m1"], 0.0, -0.5, 1.2, 0.0)
    notch.box(METALS["m1"], 0.0, 0.0, 0.5, 5.0)
    notch.box(METALS["m1"], 0.7, 0.0, 1.2, 5.0)
    yield notch

    # Below the thresholds: each gap is under its tier's space, but the line
    # is exactly at the width, or the run exactly at the length
    below = {
        "ws_below_m1_width": (METALS["m1"], 0.30, 0.19, 5.0, 0.2, None),
        "ws_below_m2_width": (METALS["m2"], 0.39, 0.22, 5.0, 0.2, None),
        "ws_below_m1_run": (METALS["m1"], WIDE, 0.19, 5.0, 0.2, 1.0),
        "ws_below_m3_run": (METALS["m3"], WIDE, 0.22, 5.0, 0.2, 1.0),
        "ws_below_m1f_width": (METALS["m1"], 10.0, 0.3, 15.0, 0.3, None),
        "ws_below_m4f_run": (METALS["m4"], 12.0, 0.3, 15.0, 0.3, 10.0),
        "ws_below_tm2br_width": (TOPMETAL2, 5.0, 4.0, 60.0, 2.0, None),
        "ws_below_tm2br_run": (TOPMETAL2, 6.0, 4.0, 60.0, 2.0, 50.0),
    }
    for name, (layer, wide, space, length, thin, run) in below.items():
        case = Case(name)
        pair(case, layer, wide, space, length=length, thin=thin, thin_length=run)
        yield case

    # Just over the Metal1 width and run thresholds: flagged
    over_width = Case("ws_over_m1_width")
    pair(over_width, METALS["m1"], 0.31, 0.19)
    yield over_width
    over_run = Case("ws_over_m1_run")
    pair(over_run, METALS["m1"], WIDE, 0.19, thin_length=1.01)
    yield over_run


# LEF ABSTRACT'S BOX

def lefbox_cases():
    # Bounding box (0, -0.2) to (171.4, 87.07) um, each edge set by a
    # different layer: a pin below, a metal carpet at the sides and
    # ThickGateOx on top
    case = Case("lefbox")
    case.box(METALS["m3"], 0.3, -0.2, 166.18, 1.0)
    case.box(METALS["m5"], 0.0, 0.55, 171.4, 86.15)
    case.box(THICKGATEOX, 0.03, 0.03, 171.37, 87.07)
    yield case


# FILES THAT MUST BE REFUSED

def refused_files(folder):
    (folder / "bad_text.gds").write_text("This is not a layout.\n")

    empty = db.Layout()
    empty.write(str(folder / "bad_no_cell.gds"))

    whole = Case("bad_truncated")
    pair(whole, METALS["m1"], WIDE, 0.25)
    tie(whole)
    nplus(whole, 5.0, 0.0)
    whole.write(folder)
    path = folder / "bad_truncated.gds"
    path.write_bytes(path.read_bytes()[:200])


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    for case in (*latchup_cases(), *widespace_cases(), *lefbox_cases()):
        case.write(folder)
    refused_files(folder)


if __name__ == "__main__":
    main(sys.argv)
