# ----------------------------------------------------------------------------
# resmarks.py  nSD and EXTBlock over the rhigh resistors of a cell
# ----------------------------------------------------------------------------

# Magic writes the kit's rhigh without nSD (7/0) and EXTBlock (111/0), which
# the kit's LVS needs to see a resistor. Both are added here as the kit's
# PCell draws them: nSD on the pSD of the resistor, EXTBlock 0.02 um wider on
# each side. Every poly resistor of the cell must be an rhigh.
# Run as: klayout -b -r layout/resmarks.py -rd gds=build/layout/CELL.gds

import klayout.db as db

layout = db.Layout()
layout.read(gds)
if len(layout.top_cells()) != 1:
    raise SystemExit(f"{gds}: one top cell expected")
top = layout.top_cells()[0]

def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

polyres = region(128, 0)
if polyres.is_empty():
    raise SystemExit(f"{gds}: no poly resistor")
implant = region(14, 0).interacting(polyres)

grow = int(round(0.02 / layout.dbu))
top.shapes(layout.layer(7, 0)).insert(implant)
top.shapes(layout.layer(111, 0)).insert(implant.sized(grow, 0, 2))
layout.write(gds)
print(f"{gds}: {polyres.count()} rhigh marked")
