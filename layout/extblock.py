"""Add the implant layers that Magic leaves off its poly resistors"""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
salicide_block = layout.layer(28, 0)
poly = layout.layer(5, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)

# cover each resistor's poly, heads included, in every cell that holds one
# Both layers take the box of the pSD that Magic draws, the poly grown by
# 0.18 um, because the kit's rules want nSD identical to pSD on a rhigh.
grow = int(round(0.18 / layout.dbu))
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(salicide_block))
    if bodies.is_empty() or not cell.name.startswith(("rppd", "rhigh")):
        continue
    heads = db.Region(cell.shapes(poly)).interacting(bodies)
    high_ohmic = cell.name.startswith("rhigh")
    for body in bodies.each_merged():
        ends = heads.interacting(db.Region(body))
        if ends.is_empty():
            continue
        box = ends.bbox().enlarged(grow, grow)
        cell.shapes(extblock).insert(box)
        if high_ohmic:
            cell.shapes(nsd).insert(box)
    added = "EXTBlock and nSD" if high_ohmic else "EXTBlock"
    print(f"extblock: {added} added in {cell.name}")

layout.write(path)
