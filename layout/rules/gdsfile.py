import argparse
import re
import sys
import traceback
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit(f"{Path(sys.argv[0]).stem}: {sys.executable} has no klayout module; "
             "run the script with the Python in KLAYOUT_PYTHON or PYTHON_EXE")

GDS_HEADER = b"\x00\x06\x00\x02"  # first record of every GDSII stream: HEADER, 6 bytes, int16


class RuleError(Exception):
    pass


def arguments(tool, about):
    parser = argparse.ArgumentParser(prog=tool, description=about)
    parser.add_argument("gds", type=Path, help="layout in GDSII")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", type=Path, help="SPICE netlist that must define the measured cell")
    return parser.parse_args()


def same_cell(netlist, cell_name):
    # signoff hands a command bench the netlist of the cell that it names.
    # The cell measured here must be defined in it, so that the figures
    # belong to the circuit that the rows judge.
    try:
        text = netlist.read_text(errors="replace")
    except OSError as error:
        raise RuleError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell_name)}(\s|$)", text):
        raise RuleError(f"{netlist} defines no subcircuit {cell_name}, the cell measured here")


def load(path, cell_name=None):
    if not path.is_file():
        raise RuleError(f"no such file: {path}")
    with open(path, "rb") as stream:
        start = stream.read(len(GDS_HEADER))
    # KLayout takes the format from the content, so an OASIS or CIF file under
    # a .gds name would be read without complaint. The stream header is
    # checked first to refuse it.
    if start != GDS_HEADER:
        raise RuleError(f"{path} is not a GDSII stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    tops = layout.top_cells()
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RuleError(f"{path} has several top cells ({names}); choose one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return round(value / layout.dbu)


def serve(tool, about, measure):
    """Command line of a rule script: measure(layout, cell) on the GDS that it names."""
    options = arguments(tool, about)

    def figures():
        layout, cell = load(options.gds, options.cell)
        if options.netlist:
            same_cell(options.netlist, cell.name)
        return measure(layout, cell)

    run(tool, figures)


def run(tool, measure):
    """Print every figure of measure(), or exit non-zero with nothing on stdout."""
    try:
        figures = measure()
    except RuleError as error:
        sys.exit(f"{tool}: {error}")
    except Exception as error:  # noqa: BLE001
        traceback.print_exc()
        sys.exit(f"{tool}: failed: {type(error).__name__}: {error}")
    for name, value in figures:
        print(f"{name} = {value}")
