# python3 layout/extblock.py build/layout/majortrim_core.gds
# magic writes rppd without EXTBlock (111/0), so it is drawn here in the resistor's own cell,
# 0.18 um around its poly (Rppd.d), and the file is replaced only once the new one is written
import os
import sys

import klayout.db as db

POLY, BODY, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE_NM = 180

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly, body, block = (layout.layer(*pair) for pair in (POLY, BODY, EXTBLOCK))
resistors = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(bodies)
    cell.shapes(block).insert((heads + bodies).merged().sized(ENCLOSURE_NM))
    resistors += 1
if not resistors:
    sys.exit(f"{path}: no rppd body (128/0), so no EXTBlock was added")

options = db.SaveLayoutOptions()
options.format = "GDS2"
layout.write(path + ".part", options)
os.replace(path + ".part", path)
