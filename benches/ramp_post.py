#!/usr/bin/env python3
"""Figures of the code ramp: each code's gain, the line, supply current, settling and the common-mode glitch."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import CODES, IF_HZ, MeasureError, echoed_values, glitch, line_error, read_table, run, settle_time, tone, window_mean

# each code's gain is read from 2 us after CTL moves
READ_AFTER_S = 2e-6
WINDOW_PERIODS = 1
GLITCH_BEFORE_S = 1e-6
GLITCH_AFTER_S = 0.75e-6
WATCHED = (6, 9, 27)


def timing(folder):
    """The dwell and the delay from a code's edge to CTL, as the deck echoes them."""
    dwell, switch = echoed_values(folder / "run.log", {"ramp_timing": 2})["ramp_timing"]
    if not 0 < switch < dwell:
        raise MeasureError(f"ramp_timing gives a dwell of {dwell:g} s and a switch delay of {switch:g} s")
    return dwell, switch


def main(folder):
    dwell, switch = timing(folder)
    time, (vout, vin, common, supply) = read_table(folder / "ramp_wave.txt", 4)
    if abs(time[-1] - CODES * dwell) > 1e-9:
        raise MeasureError(f"the record ends at {time[-1]:g} s, not after {CODES} dwells of {dwell:g} s")
    if switch + READ_AFTER_S + WINDOW_PERIODS / IF_HZ > dwell:
        raise MeasureError(f"a dwell of {dwell:g} s leaves no whole window {READ_AFTER_S:g} s after CTL moves")

    gains, currents, settles, glitches = [], [], {}, {}
    for code in range(CODES):
        edge = code * dwell
        start = edge + switch + READ_AFTER_S
        amplitude, _ = tone(time, vout, IF_HZ, start, WINDOW_PERIODS, trend=True)
        drive, _ = tone(time, vin, IF_HZ, start, WINDOW_PERIODS, trend=True)
        gains.append(20 * math.log10(amplitude / drive))
        currents.append(window_mean(time, supply, start, start + WINDOW_PERIODS / IF_HZ))
        if code:
            settles[code] = settle_time(time, vout, IF_HZ, edge + switch, start, WINDOW_PERIODS)
            glitches[code] = glitch(time, common, edge, GLITCH_BEFORE_S, switch + GLITCH_AFTER_S)

    for code, gain in enumerate(gains):
        print(f"ramp_gain_code{code:02d}_db = {gain:.3f}")
    error, offset = line_error(gains)
    print(f"line_err_db = {error:.4f}")
    print(f"line_offset_db = {offset:.3f}")
    print(f"idd_ma = {max(currents) * 1e3:.4f}")
    print(f"idd_min_ma = {min(currents) * 1e3:.4f}")
    print(f"settle_us = {max(settles.values()) * 1e6:.3f}")
    print(f"glitch_mv = {max(glitches.values()) * 1e3:.2f}")
    for code in WATCHED:
        print(f"settle_code{code:02d}_us = {settles[code] * 1e6:.3f}")
        print(f"glitch_code{code:02d}_mv = {glitches[code] * 1e3:.2f}")


if __name__ == "__main__":
    run(main, "ramp_post")
