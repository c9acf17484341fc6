#!/usr/bin/env python3
"""Writes doc/layout.png from the drawn filter, build/thicap.gds."""

import sys
from pathlib import Path

import klayout.lay as lay


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else Path("build/thicap.gds")
    output = Path(argv[2]) if len(argv) > 2 else Path("doc/layout.png")
    if not gds.is_file():
        print(f"plot_layout: {gds} is missing, run make gds first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), 900, 600)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
