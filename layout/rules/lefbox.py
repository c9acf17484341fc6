#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

from gdsfile import RuleError, load, run, same_cell

TOOL = "lefbox"

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
ORIGIN = re.compile(rf"^ORIGIN\s+{NUMBER}\s+{NUMBER}\s*;$")
SIZE = re.compile(rf"^SIZE\s+{NUMBER}\s+BY\s+{NUMBER}\s*;$")
EDGES = ("left", "bottom", "right", "top")


def macro_lines(text, cell_name):
    """Statements of MACRO cell_name, up to its END, one per line."""
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == ["MACRO", cell_name]]
    if not starts:
        raise RuleError(f"the LEF has no MACRO {cell_name}")
    if len(starts) > 1:
        raise RuleError(f"the LEF defines MACRO {cell_name} {len(starts)} times")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.split() == ["END", cell_name]:
            return body
        body.append(line)
    raise RuleError(f"MACRO {cell_name} has no END {cell_name}")


def statement(body, keyword, pattern, cell_name):
    """The two numbers of the one keyword statement at the macro's own level."""
    # PIN and OBS blocks hold no ORIGIN or SIZE, so any such line is the macro's.
    found = [line for line in body if line.split()[:1] == [keyword]]
    if len(found) != 1:
        raise RuleError(f"MACRO {cell_name} has {len(found)} {keyword} statements, not one")
    match = pattern.match(found[0])
    if not match:
        raise RuleError(f"MACRO {cell_name}: cannot read '{found[0]}'")
    return float(match[1]), float(match[2])


def abstract_box(path, cell_name):
    """(left, bottom, right, top) of the macro in the cell's own coordinates, um."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the LEF {path}: {error.strerror}") from None
    body = macro_lines(text, cell_name)
    origin_x, origin_y = statement(body, "ORIGIN", ORIGIN, cell_name)
    width, height = statement(body, "SIZE", SIZE, cell_name)
    if width <= 0 or height <= 0:
        raise RuleError(f"MACRO {cell_name} has SIZE {width:g} BY {height:g}")
    # ORIGIN is where the cell's (0, 0) lies inside the abstract's box.
    return -origin_x, -origin_y, width - origin_x, height - origin_y


def measure(options):
    layout, cell = load(options.gds, options.cell)
    if options.netlist:
        same_cell(options.netlist, cell.name)
    drawn = cell.dbbox()
    if drawn.empty():
        raise RuleError(f"{options.gds}: cell {cell.name} is empty")
    abstract = abstract_box(options.lef, cell.name)

    # Each edge in database units, so that equal edges give exactly 0
    dbu = layout.dbu
    gds_edges = [round(value / dbu) for value in (drawn.left, drawn.bottom, drawn.right, drawn.top)]
    lef_edges = [round(value / dbu) for value in abstract]
    offsets = [abs(lef - gds) for lef, gds in zip(lef_edges, gds_edges)]
    for name, lef, gds, offset in zip(EDGES, lef_edges, gds_edges, offsets):
        if offset:
            print(f"{TOOL}: {name} edge at {lef * dbu:.3f} um in the LEF and {gds * dbu:.3f} um in the GDS",
                  file=sys.stderr)
    return [("lef_box_worst_um", f"{max(offsets) * dbu:.3f}")]


def main():
    parser = argparse.ArgumentParser(prog=TOOL, description="LEF abstract's box against the GDS bounding box")
    parser.add_argument("gds", type=Path, help="layout in GDSII")
    parser.add_argument("--lef", type=Path, required=True, help="LEF that holds the cell's MACRO")
    parser.add_argument("--cell", help="cell to compare (default: the only top cell)")
    parser.add_argument("--netlist", type=Path, help="SPICE netlist that must define the compared cell")
    options = parser.parse_args()
    run(TOOL, lambda: measure(options))


if __name__ == "__main__":
    main()
