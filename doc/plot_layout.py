#!/usr/bin/env python3
"""Writes doc/layout.png from the drawn filter, build/thicap.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

TOPMETAL1 = (126, 0)


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else Path("build/thicap.gds")
    output = Path(argv[2]) if len(argv) > 2 else Path("doc/layout.png")
    if not gds.is_file():
        print(f"plot_layout: {gds} is missing, run make gds first", file=sys.stderr)
        return 1

    # The plates' TopMetal1 over the cell, for the density note of the datasheet
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.find_layer(*TOPMETAL1)
    if index is None:
        print(f"plot_layout: {gds} has no TopMetal1", file=sys.stderr)
        return 1
    plates = db.Region(top.begin_shapes_rec(index)).merged()
    cell = top.bbox()
    print(f"TopMetal1 covers {plates.area() * layout.dbu ** 2:.0f} of {cell.area() * layout.dbu ** 2:.0f} um2 "
          f"of {top.name}, {100.0 * plates.area() / cell.area():.1f} %")

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    # The kit's colours, where the kit is installed
    props = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if props.is_file():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), 900, 480)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
