#!/usr/bin/env python3
"""Adds the layers that Magic leaves out of its GDS over the poly resistors."""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        if cell.name.startswith("rppd_"):
            cell.shapes(extblock).insert(db.Region(cell.shapes(polyres)))
        elif cell.name.startswith("rhigh_"):
            # the kit's rhigh has nSD and EXTBlock exactly where it has pSD
            implant = db.Region(cell.shapes(psd))
            if implant.is_empty():
                sys.exit(f"extblock: {cell.name} has no pSD in {source}")
            cell.shapes(nsd).insert(implant)
            cell.shapes(extblock).insert(implant)
        elif not cell.shapes(polyres).is_empty():
            # a resistor body that no generator cell holds would go out unmarked
            sys.exit(f"extblock: {cell.name} has a poly resistor body outside an rppd or rhigh cell in {source}")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    main(*sys.argv[1:3])
