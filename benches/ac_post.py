#!/usr/bin/env python3
"""Figures of the ac bench from its per-code sweeps."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import CODES, MeasureError, absolute_error, band_edges, gain_at, line_error, read_table, run

TABLE = Path(__file__).resolve().parent.parent / "build/ctl_table.inc"
S1_H_BIT = 3


def degeneration_code(path=TABLE):
    """The lowest code at which S1 runs with its degeneration step out (h = 1), from the
    decoder's table. The table must switch h exactly once, from 0 at code 0 to 1 at code 27."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    found = re.findall(rf"^\.param ctlmask{S1_H_BIT} = (\d+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path} holds {len(found)} lines for ctlmask{S1_H_BIT}")
    h = [(int(found[0]) >> code) & 1 for code in range(CODES)]
    if int(found[0]) >> CODES or h[0] or not h[-1] or sum(h) != CODES - h.index(1):
        raise MeasureError(f"S1's h in {path} does not step once from 0 to 1 over the codes")
    return h.index(1)


def main(folder, table=TABLE):
    gains, lows, highs = [], [], []
    for code in range(CODES):
        freq, (gain_db,) = read_table(folder / f"ac_{code}.txt", 1)
        low, high = band_edges(freq, gain_db)
        gains.append(gain_at(freq, gain_db))
        lows.append(low)
        highs.append(high)
    step = degeneration_code(table)

    for code, (gain, low, high) in enumerate(zip(gains, lows, highs)):
        print(f"gain_code{code:02d}_db = {gain:.3f}")
        print(f"f_low_code{code:02d}_khz = {low / 1e3:.2f}")
        print(f"f_high_code{code:02d}_mhz = {high / 1e6:.3f}")

    error, offset = line_error(gains)
    print(f"gain_line_err_db = {error:.4f}")
    print(f"gain_line_offset_db = {offset:.3f}")
    print(f"gain_abs_err_db = {absolute_error(gains):.4f}")
    print(f"step_{step - 1}_{step}_db = {gains[step] - gains[step - 1]:.3f}")
    print(f"f_high_mhz = {min(highs) / 1e6:.4f}")
    print(f"f_low_khz = {max(lows) / 1e3:.3f}")


if __name__ == "__main__":
    run(main, "ac_post")
