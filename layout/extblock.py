#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

ENCLOSURE_UM = 0.18  # Rppd.d, EXTBlock around the whole poly strip
CLOSE_UM = 0.155     # fills gaps under the 0.31 um EXTBlock space (EXTB.b)


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def add_extblock(layout, cell):
    dbu = layout.dbu
    bodies = (flat(layout, cell, POLYRES) & flat(layout, cell, PSD)
              & flat(layout, cell, SALBLOCK)) - flat(layout, cell, NSD)
    if bodies.is_empty():
        return 0
    # Magic writes the body on PolyRes alone and only the contact heads on
    # GatPoly, so the strip is the union of the two.
    strips = (flat(layout, cell, GATPOLY) + flat(layout, cell, POLYRES)).merged()
    strips = strips.interacting(bodies)
    close = round(CLOSE_UM / dbu)
    block = strips.sized(round(ENCLOSURE_UM / dbu)).sized(close).sized(-close)
    index = layout.layer(*EXTBLOCK)
    existing = db.Region(cell.shapes(index))
    cell.shapes(index).clear()
    cell.shapes(index).insert((existing + block).merged())
    return bodies.count()


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    path = Path(argv[1])
    if not path.is_file():
        sys.exit(f"extblock: no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"extblock: cannot read {path}: {error}")
    if layout.cells() == 0:
        sys.exit(f"extblock: {path} holds no cell")

    total = sum(add_extblock(layout, cell) for cell in layout.top_cells())
    if total == 0:
        print(f"extblock: no rppd body in {path}, file left as it was")
        return
    layout.write(str(path))
    print(f"extblock: EXTBlock over {total} rppd bodies in {path}")


if __name__ == "__main__":
    main(sys.argv)
