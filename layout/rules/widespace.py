#!/usr/bin/env python3
import math
import sys
from collections import defaultdict

from gdsfile import db, flat, serve, um

TOOL = "widespace"

# LAYERS
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

# RULES
# SG13G2 layout rules 5.16 (Metal1), 5.17 (Metal2 to Metal5) and 5.25
# (TopMetal2), least space of lines where at least one is wider than the
# width and the parallel run is longer than the run:
# M1.e        Metal1, width 0.3 um, run 1.0 um: 0.22 um
# Mn.e        Metal2 to Metal5, width 0.39 um, run 1.0 um: 0.24 um
# M1.f, Mn.f  Metal1 to Metal5, width 10 um, run 10 um: 0.60 um
# TM2.bR      TopMetal2, width 5 um, run 50 um: 5.0 um, a recommended rule
#             that is not checked inside IND
# Each tier: rule, figure prefix, layer, width, run, space, layer where the
# rule is waived.
TIERS = [
    ("M1.e", "m1e", METAL1, 0.30, 1.0, 0.22, None),
    ("M2.e", "m2e", METAL2, 0.39, 1.0, 0.24, None),
    ("M3.e", "m3e", METAL3, 0.39, 1.0, 0.24, None),
    ("M4.e", "m4e", METAL4, 0.39, 1.0, 0.24, None),
    ("M5.e", "m5e", METAL5, 0.39, 1.0, 0.24, None),
    ("M1.f", "m1f", METAL1, 10.0, 10.0, 0.60, None),
    ("M2.f", "m2f", METAL2, 10.0, 10.0, 0.60, None),
    ("M3.f", "m3f", METAL3, 10.0, 10.0, 0.60, None),
    ("M4.f", "m4f", METAL4, 10.0, 10.0, 0.60, None),
    ("M5.f", "m5f", METAL5, 10.0, 10.0, 0.60, None),
    ("TM2.bR", "tm2br", TOPMETAL2, 5.0, 50.0, 5.0, IND),
]

# The worst figure of a tier is the smallest space found beside its wide
# lines. Pairs are gathered out to four times the rule's space, so that a
# clean layout shows its margin. A tier where no wide line has a neighbour
# inside that window prints pairs = 0 and no worst figure, because no space
# was measured there.
WINDOW = 4


def line(edge):
    """Key of the oriented line through an edge, and the edge's span along it."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(abs(dx), abs(dy))
    ux, uy = dx // step, dy // step
    key = (ux, uy, ux * edge.p1.y - uy * edge.p1.x)
    return key, ux * edge.p1.x + uy * edge.p1.y, ux * edge.p2.x + uy * edge.p2.y


def wide_spans(wide):
    spans = defaultdict(list)
    for edge in wide.edges().each():
        key, start, end = line(edge)
        spans[key].append((start, end))
    return spans


def run_beside(edge, other, spans):
    """Longest run, in database units, of the wide part of edge alongside other."""
    key, start, end = line(edge)
    ux, uy = key[0], key[1]
    shadow = sorted((ux * other.p1.x + uy * other.p1.y, ux * other.p2.x + uy * other.p2.y))
    longest = 0
    for low, high in spans.get(key, ()):
        overlap = min(high, end, shadow[1]) - max(low, start, shadow[0])
        longest = max(longest, overlap)
    return longest / math.hypot(ux, uy)


def check(layout, cell, tier):
    rule, _, layer, width_um, run_um, space_um, waived = tier
    metal = flat(layout, cell, layer)
    owner = metal - flat(layout, cell, waived) if waived else metal

    # Wide parts: an opening by half the width keeps what is wider, and drops
    # a line of exactly that width.
    half = um(layout, width_um) // 2
    wide = owner.sized(-half).sized(half)
    spans = wide_spans(wide)

    # Space and notch on the whole layer, shielded, then kept where one edge
    # lies on a wide part over more than the run.
    run_min, space = um(layout, run_um), um(layout, space_um)
    checked = []
    if spans:
        pairs = metal.space_check(um(layout, WINDOW * space_um), metrics=db.Metrics.Euclidian)
        for pair in pairs.each():
            first, second = pair.first, pair.second
            if max(run_beside(first, second, spans), run_beside(second, first, spans)) > run_min:
                checked.append(pair)

    failing = [pair for pair in checked if pair.distance() < space]
    for pair in failing:
        centre = pair.bbox().center()
        sides = metal.interacting(db.Region(pair.polygon(0))).count()
        kind = "notch" if sides == 1 else "space"
        print(f"{TOOL}: {rule} {kind} of {pair.distance() * layout.dbu:.3f} um beside a wide line at "
              f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um", file=sys.stderr)
    worst = min((pair.distance() for pair in checked), default=None)
    return len(checked), len(failing), worst


def measure(layout, cell):
    figures = []
    total = 0
    for tier in TIERS:
        prefix = f"widespace_{tier[1]}"
        pairs, failing, worst = check(layout, cell, tier)
        total += failing
        figures += [(f"{prefix}_pairs", pairs), (f"{prefix}_violations", failing)]
        if worst is not None:
            figures.append((f"{prefix}_worst_um", f"{worst * layout.dbu:.3f}"))
    # A gap beside a line over 10 um wide can break both its .e and its .f
    # rule, and then counts once under each.
    return figures + [("widespace_violations", total)]


def main():
    serve(TOOL, "M1.e, Mn.e, Mn.f and TM2.bR: space beside wide metal lines", measure)


if __name__ == "__main__":
    main()
