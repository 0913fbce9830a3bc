#!/usr/bin/env python3
"""Farthest reach from any part of N+Activ outside NWell to a substrate tie (the kit's LU.b)."""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LIMIT_UM = 20.0
STEP_UM = 0.01

# the ties grow by a polygon inside the circle, its corners cut toward the centre, so a
# reach is never read short
SIDES = 128


class LatchupError(Exception):
    pass


def regions(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LatchupError(f"{path}: not readable as a layout: {error}") from None
    if not layout.has_cell(top):
        raise LatchupError(f"{path}: no cell {top}")
    cell = layout.cell(top)

    def layer(pair):
        return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()

    # as the kit's deck derives them: N+Activ is Activ outside pSD and the nSD block, PWell
    # is all but NWell and the PWell block
    activ = layer(ACTIV)
    psd = layer(PSD)
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL)
    nactiv = (activ - (psd + layer(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    if nactiv.is_empty():
        raise LatchupError(f"{path}: {top} has no N+Activ outside NWell")
    if ties.is_empty():
        raise LatchupError(f"{path}: {top} has no substrate tie")
    return nactiv, ties, layout.dbu


def beyond(nactiv, ties, reach):
    """The parts of nactiv farther than reach (in database units) from every tie."""
    points = [db.Point(int(reach * math.cos(2 * math.pi * k / SIDES)),
                       int(reach * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    grown = ties.minkowski_sum(db.Polygon(points)).merged()
    return nactiv - grown


def farthest(path, top):
    """The farthest reach in um, to STEP_UM or above it, and where it lies."""
    nactiv, ties, dbu = regions(path, top)
    step = round(STEP_UM / dbu)
    low, high = 0, step
    while not beyond(nactiv, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if beyond(nactiv, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    far = beyond(nactiv, ties, low)
    place = far.bbox().center() if not far.is_empty() else nactiv.bbox().center()
    return high * dbu, (place.x * dbu, place.y * dbu)


def main(arguments):
    if len(arguments) < 1 or len(arguments) % 2:
        sys.exit("usage: latchup.py LAYOUT.gds CELL [LAYOUT.gds CELL ...]")
    failed = False
    for path, top in zip(arguments[0::2], arguments[1::2]):
        try:
            reach, (x, y) = farthest(path, top)
        except LatchupError as error:
            print(f"latchup {top}: ERROR {error}")
            failed = True
            continue
        verdict = "met" if reach <= LIMIT_UM else "MISSED"
        failed |= reach > LIMIT_UM
        print(f"latchup {top}: farthest N+Activ outside NWell {reach:.2f} um from a substrate tie,"
              f" near ({x:.2f}, {y:.2f}), at most {LIMIT_UM:.1f} um: {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
