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
    marked = {"rppd": 0, "rhigh": 0}
    for cell in layout.each_cell():
        if cell.name.startswith("rppd_"):
            cell.shapes(extblock).insert(db.Region(cell.shapes(polyres)))
            marked["rppd"] += 1
        elif cell.name.startswith("rhigh_"):
            # the kit's rhigh has nSD and EXTBlock exactly where it has pSD
            implant = db.Region(cell.shapes(psd))
            if implant.is_empty():
                sys.exit(f"extblock: {cell.name} has no pSD in {source}")
            cell.shapes(nsd).insert(implant)
            cell.shapes(extblock).insert(implant)
            marked["rhigh"] += 1
    for kind, count in marked.items():
        if not count:
            sys.exit(f"extblock: no {kind} cell in {source}")
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
