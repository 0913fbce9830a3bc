#!/usr/bin/env python3
"""HD3 of the chain and of each block's output, from the hd3 bench's transient."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import IF_HZ, harmonic_dbc, read_table, run, tone

NODES = ("out", "s1", "a1", "s2", "a2", "s3")
START_S = 15e-6
PERIODS = 5


def main(folder):
    time, waves = read_table(folder / "hd3_wave.txt", len(NODES))
    for node, wave in zip(NODES, waves):
        hd3 = harmonic_dbc(time, wave, IF_HZ, START_S, PERIODS)
        amplitude, _ = tone(time, wave, IF_HZ, START_S, PERIODS)
        if node == "out":
            print(f"hd3_dbc = {hd3:.2f}")
            print(f"vout_vpp = {2 * amplitude:.4f}")
        else:
            print(f"hd3_{node}_dbc = {hd3:.2f}")
            print(f"vpp_{node}_v = {2 * amplitude:.4f}")


if __name__ == "__main__":
    run(main, "hd3_post")
