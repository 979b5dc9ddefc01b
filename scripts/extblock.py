"""Add the EXTBlock layer that Magic leaves out of SG13G2 GDS, around every rppd strip.

Run as: $PYTHON_EXE scripts/extblock.py FILE.gds ...
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18  # Rppd.d
MERGE_UM = 0.155  # half of EXTB.b, so that blocks closer than it join


def add_blocks(path):
    layout = db.Layout()
    layout.read(path)
    dbu = layout.dbu
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    added = 0
    for cell in layout.each_cell():
        if not cell.shapes(block).is_empty():
            raise SystemExit(f"{path}: cell {cell.name} already holds EXTBlock")
        markers = db.Region(cell.shapes(marker))
        if markers.is_empty():
            continue
        strips = (db.Region(cell.shapes(poly)) + markers).merged().interacting(markers)
        if strips.is_empty():
            raise SystemExit(f"{path}: cell {cell.name} has a resistor marker on no poly")
        grow = round(ENCLOSURE_UM / dbu)
        merge = round(MERGE_UM / dbu)
        blocks = strips.sized(grow).sized(merge).sized(-merge)
        cell.shapes(block).insert(blocks)
        added += blocks.count()
    layout.write(path)
    return added


def main(paths):
    if not paths:
        raise SystemExit("usage: extblock.py FILE.gds ...")
    for path in paths:
        add_blocks(path)


if __name__ == "__main__":
    main(sys.argv[1:])
