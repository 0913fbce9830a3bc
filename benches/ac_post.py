#!/usr/bin/env python3
"""Figures of the ac bench from its per-code sweeps."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import CODES, absolute_error, band_edges, gain_at, line_error, read_table, run


def main(folder):
    gains, lows, highs = [], [], []
    for code in range(CODES):
        freq, (gain_db,) = read_table(folder / f"ac_{code}.txt", 1)
        low, high = band_edges(freq, gain_db)
        gains.append(gain_at(freq, gain_db))
        lows.append(low)
        highs.append(high)

    for code, (gain, low, high) in enumerate(zip(gains, lows, highs)):
        print(f"gain_code{code:02d}_db = {gain:.3f}")
        print(f"f_low_code{code:02d}_khz = {low / 1e3:.2f}")
        print(f"f_high_code{code:02d}_mhz = {high / 1e6:.3f}")

    error, offset = line_error(gains)
    print(f"gain_line_err_db = {error:.4f}")
    print(f"gain_line_offset_db = {offset:.3f}")
    print(f"gain_abs_err_db = {absolute_error(gains):.4f}")
    print(f"step_5_6_db = {gains[6] - gains[5]:.3f}")
    print(f"f_high_mhz = {min(highs) / 1e6:.4f}")
    print(f"f_low_khz = {max(lows) / 1e3:.3f}")


if __name__ == "__main__":
    run(main, "ac_post")
