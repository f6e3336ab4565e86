# ------------------------------------------------------------------------------
# extblock.py  adds EXTBlock and rhigh's nSD in Magic's GDS
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
NSD = (7, 0)
ENCLOSURE_UM = 0.18


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    found = 0

    # Magic draws no EXTBlock for rppd. Add it in the resistor's own cell,
    # since Magic reads every cell of a GDS apart from its parents.
    for cell in layout.each_cell():
        marker = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if marker.is_empty():
            continue
        poly = db.Region(cell.shapes(layout.layer(*GATPOLY)))
        block = (poly.interacting(marker) + marker).merged().sized(grow)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
        found += 1

        # Magic writes rhigh without its nSD, which lies on its pSD.
        if cell.name.startswith("rhigh"):
            cell.shapes(layout.layer(*NSD)).insert(db.Region(cell.shapes(layout.layer(*PSD))))
    if not found:
        raise SystemExit(f"{source}: no poly resistor marker {POLYRES}")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py SOURCE.gds TARGET.gds")
    add_extblock(sys.argv[1], sys.argv[2])
