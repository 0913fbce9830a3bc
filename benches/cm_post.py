#!/usr/bin/env python3
"""Figures of the cm bench from the sweep that its deck writes, and the shifters' rail check."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import CODES, LINES, MeasureError, decoder_masks, read_table, run, spread

TABLE = Path(__file__).resolve().parent.parent / "build/ctl_table.inc"
NODES = ("s1", "s2", "s3", "out")
RAIL_MV = 50
STAGE_UNITS = 34
UNIT_VOLTS = 24e-3


def by_code(codes):
    """Row index of each code 0 .. 27; the sweep must visit every code exactly once."""
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > 1e-6) or sorted(rounded.astype(int)) != list(range(CODES)):
        raise MeasureError(f"the sweep visits the codes {list(codes)}, not each of 0 to {CODES - 1} once")
    return [int(np.nonzero(rounded == code)[0][0]) for code in range(CODES)]


def rail_miss_mv(levels, vdd):
    """Largest distance of a shifter output from its nearer rail."""
    return 1e3 * max(min(level, vdd - level) for level in levels)


def wrong_rails(levels, vdd, masks, code):
    """The shifter outputs that sit nearer the other rail than the decoder's table asks at a code."""
    wrong = []
    for line in range(LINES):
        high = (masks[line] >> code) & 1
        for name, level, wanted in ((f"C{line}", levels[2 * line], high), (f"C{line}B", levels[2 * line + 1], 1 - high)):
            if (level > vdd / 2) != bool(wanted):
                wrong.append(name)
    return wrong


def main(folder, table=TABLE):
    _, columns = read_table(folder / "cm_codes.txt", len(NODES) + 3 + 2 * LINES)
    rows = by_code(columns[0])
    commons = [column[rows] for column in columns[1:5]]
    vdd, unit_current = columns[5][rows], columns[6][rows]
    shifters = np.array(columns[7:])[:, rows]
    masks = decoder_masks(table)

    worst = 0.0
    for node, common in zip(NODES, commons):
        value = 1e3 * spread(common)
        worst = max(worst, value)
        print(f"cm_{node}_mv = {value:.3f}")
        print(f"cm_{node}_v = {common[-1]:.4f}")
    print(f"cm_shift_mv = {worst:.3f}")

    # resistor current at code 27, r = 3
    units = STAGE_UNITS * UNIT_VOLTS / abs(unit_current[-1])
    for stage, common in zip(("s1", "s2", "s3"), commons):
        print(f"ir_{stage}_ua = {1e6 * (vdd[-1] - common[-1]) / units:.3f}")

    miss = max(rail_miss_mv(shifters[:, code], vdd[code]) for code in range(CODES))
    print(f"shifter_rail_miss_mv = {miss:.3f}")
    if miss > RAIL_MV:
        raise MeasureError(f"a level shifter output sits {miss:.0f} mV off its rail")
    for code in range(CODES):
        if wrong := wrong_rails(shifters[:, code], vdd[code], masks, code):
            raise MeasureError(f"at code {code}, {', '.join(wrong)} sit at the rail that the decoder's table does not give")


if __name__ == "__main__":
    run(main, "cm_post")
