#!/usr/bin/env python3
"""HD3 of the chain and of each block's output, from the hd3 bench's transient."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import IF_HZ, MeasureError, figures_of, harmonic_dbc, read_table, run_or_table, tone

NODES = ("out", "s1", "a1", "s2", "a2", "s3")
START_S = 15e-6
PERIODS = 5
TARGET_VPP = 0.5
TOLERANCE = 0.01


def level_error(vout):
    """Why an output level fails the bench, or None when it is within the tolerance."""
    if abs(vout / TARGET_VPP - 1) > TOLERANCE:
        return f"the output is {vout:.4f} Vpp, not within {TOLERANCE:.0%} of {TARGET_VPP} Vpp"
    return None


def main(folder):
    time, waves = read_table(folder / "hd3_wave.txt", len(NODES))
    figures = []
    for node, wave in zip(NODES, waves):
        hd3 = harmonic_dbc(time, wave, IF_HZ, START_S, PERIODS)
        amplitude, _ = tone(time, wave, IF_HZ, START_S, PERIODS)
        if node == "out":
            figures += [("hd3_dbc", f"{hd3:.2f}"), ("vout_vpp", f"{2 * amplitude:.4f}")]
            vout = 2 * amplitude
        else:
            figures += [(f"hd3_{node}_dbc", f"{hd3:.2f}"), (f"vpp_{node}_v", f"{2 * amplitude:.4f}")]

    for name, value in figures:
        print(f"{name} = {value}")

    # the HD3 of a missed level is no figure of the specification's case
    if level_error(vout):
        raise MeasureError(level_error(vout))


COLUMNS = ("hd3_dbc", "vout_vpp", "hd3_s1_dbc", "vpp_s1_v", "hd3_s2_dbc", "vpp_s2_v", "hd3_s3_dbc", "vpp_s3_v")


def table(top):
    """A markdown table of every hd3 run that a signoff sim left under top. A run without all
    its figures, or off the output level, is listed as failed, and the table is an error then."""
    runs = []
    for folder in (Path(top) / "spec/hd3").glob("*_code_*"):
        name = re.fullmatch(r"(.+)_code_([0-9]+(?:\.[0-9]*)?)", folder.name)
        if not name:
            raise MeasureError(f"{folder} is not named CORNER_code_CODE")
        runs.append((name[1], float(name[2]), figures_of(folder / "post.log")))
    if not runs:
        raise MeasureError(f"no hd3 runs under {top}")

    lines = ["| corner | code | " + " | ".join(COLUMNS) + " |", "|---|---|" + "---|" * len(COLUMNS)]
    failed = 0
    for corner, code, found in sorted(runs, key=lambda entry: (entry[0], entry[1])):
        if not all(name in found for name in COLUMNS):
            cells = ["failed, see post.log"] + [""] * (len(COLUMNS) - 1)
        else:
            cells = [f"{found[name]:.2f}" if name.endswith("_dbc") else f"{found[name]:.4f}" for name in COLUMNS]
            if level_error(found["vout_vpp"]):
                cells[0] += " (failed, off level)"
        failed += "failed" in cells[0]
        lines.append(f"| {corner} | {code:g} | " + " | ".join(cells) + " |")
    print("\n".join(lines))
    if failed:
        raise MeasureError(f"{failed} of {len(runs)} runs left no figures")


if __name__ == "__main__":
    run_or_table(main, table, "hd3_post")
