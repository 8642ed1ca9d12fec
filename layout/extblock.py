import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


# Magic writes rppd without its EXTBlock (111/0), and neither the deck nor
# the extraction then sees a resistor. The block covers each resistor's
# poly, heads included, by 0.18 um (Rppd.d), merged as Magic's own rule
# would merge it.
def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if body.is_empty():
        return 0
    block = (poly + body).merged().interacting(body).sized(180).sized(155).sized(-155)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    return block.count()


if __name__ == '__main__':
    if len(sys.argv) != 2:
        sys.exit('usage: extblock.py GDS')
    add_extblock(sys.argv[1])
