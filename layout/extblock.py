# ==============================================================================
# extblock.py    add EXTBlock over rppd bodies in a Magic GDS
# ==============================================================================
# Run as: klayout -zz -r layout/extblock.py -rd source=IN.gds -rd target=OUT.gds
#
# Magic's cifout leaves EXTBlock (111/0) off rppd, and the kit's rule decks and
# Magic's own GDS reader both need it to see a resistor. The shape follows the
# cifout rule that should have made it: the whole poly of each resistor grown
# by 0.18 um, with gaps under 0.31 um closed.

import klayout.db as db

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(source)
top = layout.top_cell()

def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

def dbu(microns):
    return int(round(microns / layout.dbu))

bodies = region(POLYRES)
heads = region(GATPOLY).interacting(bodies.sized(1))
extblock = (bodies + heads).merged().sized(dbu(0.18))
extblock = extblock.sized(dbu(0.155)).sized(-dbu(0.155))

top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
layout.write(target)
print(f"extblock: {extblock.count()} shapes added to {target}")
