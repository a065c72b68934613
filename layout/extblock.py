# ----------------------------------------------------------------------------
# extblock.py   adds EXTBlock to the rppd heads of a Magic GDS
# ----------------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0), which the kit's extraction
# needs to see a resistor. The kit's PCell draws it over the body and both
# contact heads, so one box over the implant and the salicide block does.

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

psd = layout.layer(14, 0)
salicide_block = layout.layer(28, 0)
ext_block = layout.layer(111, 0)

for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    implant = db.Region(cell.shapes(psd)).merged().bbox()
    body = db.Region(cell.shapes(salicide_block)).merged().bbox()
    if implant.empty() or body.empty():
        continue
    cell.shapes(ext_block).clear()
    cell.shapes(ext_block).insert(implant + body)

layout.write(path)
