#!/usr/bin/env python3
"""Picture of a drawn cell from its GDS

Usage: scripts/plot_layout.py GDS PNG [WIDTH]
Uses the kit's layer colours.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 900
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds}: no such file")
    colours = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not colours.is_file():
        sys.exit(f"plot_layout: {colours}: no such file")

    # load the cell with the kit's layer properties
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    # keep the aspect of the cell
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"plot_layout: {gds} ({box.width():.1f} x {box.height():.1f} um) written to {png}")


if __name__ == "__main__":
    main()
