"""Adds EXTBlock (111/0) over every rppd of a GDS, which Magic does not write."""
import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    salblock = db.Region(top.begin_shapes_rec(layout.layer(*SALBLOCK)))

    # The resistor's own pSD is its poly grown by 0.18 um, exactly the
    # enclosure that Rppd.d asks of EXTBlock. The substrate tie's pSD touches
    # no SalBlock and stays out.
    blocks = psd.interacting(salblock).merged()
    if blocks.is_empty():
        sys.exit(f"{source}: no rppd found")
    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
    layout.write(target)
    print(f"{target}: EXTBlock over {blocks.count()} resistors")


if __name__ == "__main__":
    main(*sys.argv[1:])
