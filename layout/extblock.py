"""Add EXTBlock to the rppd cells of a GDS written by Magic."""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(14, 0)
    extblock = layout.layer(111, 0)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        # Magic leaves EXTBlock out; the kit's PCell draws it over the pSD
        # footprint of body and heads.
        region = db.Region(cell.shapes(psd)) - db.Region(cell.shapes(extblock))
        cell.shapes(extblock).insert(region)
        count += 1
    layout.write(path)
    print(f"extblock: {path}: {count} rppd cells")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        main(name)
