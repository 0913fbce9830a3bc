#!/usr/bin/env python3
"""Figures of the cm bench from the rows that its deck echoes, and the shifters' rail check."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import CODES, MeasureError, run, spread

NODES = ("s1", "s2", "s3", "out")
RAIL_MV = 50


def rows(text, tag, width):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            code, values = int(words[1]), [float(word) for word in words[2:]]
        except (ValueError, IndexError):
            raise MeasureError(f"garbled {tag} line: {line[:80]!r}") from None
        if len(values) != width or code in found:
            raise MeasureError(f"bad {tag} line for code {code}")
        found[code] = values
    if sorted(found) != list(range(CODES)):
        raise MeasureError(f"{tag} rows for {len(found)} of {CODES} codes")
    return [found[code] for code in range(CODES)]


def rail_miss_mv(levels, vdd):
    """Largest distance of a shifter output from its nearer rail."""
    return 1e3 * max(min(level, vdd - level) for level in levels)


def main(folder):
    text = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    if not text:
        raise MeasureError(f"{folder}/run.log is missing or empty")
    commons = rows(text, "cmrow", len(NODES) + 1)
    shifters = rows(text, "lsrow", 40)

    worst = 0.0
    for index, node in enumerate(NODES):
        value = 1e3 * spread([row[index] for row in commons])
        worst = max(worst, value)
        print(f"cm_{node}_mv = {value:.3f}")
        print(f"cm_{node}_v = {commons[-1][index]:.4f}")
    print(f"cm_shift_mv = {worst:.3f}")

    miss = max(rail_miss_mv(levels, common[-1]) for levels, common in zip(shifters, commons))
    print(f"shifter_rail_miss_mv = {miss:.3f}")
    if miss > RAIL_MV:
        raise MeasureError(f"a level shifter output sits {miss:.0f} mV off its rail")


if __name__ == "__main__":
    run(main, "cm_post")
