#!/usr/bin/env python3
"""Adds the EXTBlock layer that Magic leaves out of its GDS over every rppd body."""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rppd_"):
            cell.shapes(extblock).insert(db.Region(cell.shapes(polyres)))
            marked += 1
    if not marked:
        sys.exit(f"extblock: no rppd cell in {source}")
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
