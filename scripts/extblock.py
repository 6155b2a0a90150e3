"""Add EXTBlock over the rppd bodies of a GDS that Magic wrote."""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: extblock.py IN.gds [OUT.gds]")
    source = argv[1]
    target = argv[2] if len(argv) == 3 else source

    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"extblock: cannot read {source}: {error}")

    salblock = layout.find_layer(*SALBLOCK)
    polyres = layout.find_layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    # Magic names every rppd it generates rppd_*; the body is the salicide block
    found = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if polyres is None or cell.shapes(polyres).is_empty():
            continue
        if salblock is None or cell.shapes(salblock).is_empty():
            sys.exit(f"extblock: {cell.name} has poly resistor but no salicide block")
        body = db.Region(cell.shapes(salblock)).merged()
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(body)
        found += 1
        print(f"extblock: {cell.name}: {body.count()} body shape(s)")

    if found == 0:
        sys.exit(f"extblock: no rppd in {source}")

    layout.write(target)
    print(f"extblock: {found} rppd cell(s) marked in {target}")


if __name__ == "__main__":
    main(sys.argv)
