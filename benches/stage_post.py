#!/usr/bin/env python3
"""Figures of the stage bench: gain at 500 kHz and the upper -3 dB frequency."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import gain_at, read_table, run, upper_edge


def main(folder):
    freq, (gain_db,) = read_table(folder / "stage_ac.txt", 1)
    print(f"gain_db = {gain_at(freq, gain_db):.3f}")
    print(f"f_high_mhz = {upper_edge(freq, gain_db) / 1e6:.4f}")


if __name__ == "__main__":
    run(main, "stage_post")
