# ==============================================================================
# extblock.py  --  add EXTBlock (and rhigh's nSD) to Magic's GDS
# ==============================================================================
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
# (7/0), which the kit's decks need to see the resistor. Each cell holding a
# PolyRes marker (128/0) gets EXTBlock over the pSD (14/0) and SalBlock (28/0)
# shapes that touch the marker; an rhigh cell also gets nSD over its pSD.

import sys

import pya

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def add_extblock(source, target):
    layout = pya.Layout()
    layout.read(source)
    index = {key: layout.layer(*key) for key in (POLYRES, PSD, SALBLOCK, EXTBLOCK, NSD)}
    count = 0
    for cell in layout.each_cell():
        marker = pya.Region(cell.shapes(index[POLYRES]))
        if marker.is_empty():
            continue
        body = pya.Region(cell.shapes(index[PSD])) + pya.Region(cell.shapes(index[SALBLOCK]))
        block = body.merged().interacting(marker)
        cell.shapes(index[EXTBLOCK]).insert(block)
        if cell.name.startswith("rhigh"):
            cell.shapes(index[NSD]).insert(pya.Region(cell.shapes(index[PSD])).interacting(marker))
        count += 1
    if count == 0:
        sys.exit(f"{source}: no resistor (PolyRes 128/0) found")
    layout.write(target)
    print(f"EXTBlock added in {count} resistor cells: {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py MAGIC_GDS OUT_GDS")
    add_extblock(sys.argv[1], sys.argv[2])
