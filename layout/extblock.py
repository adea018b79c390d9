# ------------------------------------------------------------------
#  extblock.py   add the rppd EXTBlock layer to Magic's GDS
# ------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18


def patch(source, target):
    layout = db.Layout()
    layout.read(source)
    gatpoly, polyres, extblock = (layout.layer(*pair) for pair in (GATPOLY, POLYRES, EXTBLOCK))
    grow = round(GROWTH_UM / layout.dbu)
    bodies, cells = 0, 0
    for cell in layout.each_cell():
        resistors = db.Region(cell.shapes(polyres)).merged()
        heads = db.Region(cell.shapes(gatpoly))
        for body in resistors.each():
            piece = db.Region(body)
            box = (piece + heads.interacting(piece)).bbox().enlarged(grow, grow)
            cell.shapes(extblock).insert(box)
            bodies += 1
        cells += not resistors.is_empty()
    if not bodies:
        sys.exit(f"{source}: no rppd body on {POLYRES[0]}/{POLYRES[1]}")
    layout.write(target)
    print(f"{target}: EXTBlock over {bodies} resistor bodies in {cells} cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    patch(sys.argv[1], sys.argv[2])
