import sys

import klayout.db as db

# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). Both cover the resistor's
# poly, body and heads, grown by 0.18 um, as the kit's own PCell draws them.
POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW_NM = 180

if len(sys.argv) != 2:
    sys.exit("usage: resistor_layers.py CELL.gds")
path = sys.argv[1]

layout = db.Layout()
layout.read(path)
top = layout.top_cell()
if top is None:
    sys.exit(f"{path}: no single top cell")

def region(pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))

bodies = region(POLYRES)
if not bodies.is_empty():
    cover = (region(POLY).interacting(bodies) + bodies).merged().sized(GROW_NM)
    for pair in (NSD, EXTBLOCK):
        index = layout.layer(*pair)
        top.shapes(index).insert(cover.merged())
    layout.write(path)
    print(f"{path}: nSD and EXTBlock over {bodies.count()} resistor bodies")
