#!/usr/bin/env python3
"""Common-mode excursions of the stage outputs and OUT through a code step up and back down."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codestep_post import CTL_MARGIN_S, NODES, ctl_word, echoed_step, excursion, largest
from measure import MeasureError, read_table, run, window_mean

COLUMNS = (*(f"cm_{node}" for node in NODES), "word_low", "word_high")
# the settled level ahead of each edge, and how long after it an excursion is looked for
BASE_S = 0.5e-6
AFTER_S = 2.5e-6


def echoed(log):
    """The codes, edge times and CTL words that the deck echoes into its log."""
    low, high, (up, down, stop), words = echoed_step(log, "step")
    if not (BASE_S <= up and up + AFTER_S <= down and down + AFTER_S <= stop):
        raise MeasureError(f"step_timing gives edges at {up:g} and {down:g} s and an end at {stop:g} s, too close")
    return low, high, up, down, stop, words


def main(folder):
    low, high, up, down, stop, (word_low, word_high) = echoed(folder / "run.log")
    time, columns = read_table(folder / "step_wave.txt", len(COLUMNS))
    wave = dict(zip(COLUMNS, columns))
    if abs(time[-1] - stop) > 1e-9:
        raise MeasureError(f"the record ends at {time[-1]:g} s, not at {stop:g} s")

    stages, at_out = [], []
    for edge, before, after, name in ((up, word_low, word_high, f"{low}_{high}"),
                                      (down, word_high, word_low, f"{high}_{low}")):
        if ctl_word(time, wave["word_low"], wave["word_high"], edge - CTL_MARGIN_S) != before:
            raise MeasureError(f"CTL is not at the word of code {name.split('_')[0]} before {edge:g} s")
        if ctl_word(time, wave["word_low"], wave["word_high"], edge + CTL_MARGIN_S) != after:
            raise MeasureError(f"CTL has not moved {CTL_MARGIN_S:g} s after {edge:g} s")
        for node in NODES:
            base = window_mean(time, wave[f"cm_{node}"], edge - BASE_S, edge)
            value = excursion(time, wave[f"cm_{node}"], edge, edge + AFTER_S, base)
            print(f"cm_{node}_{name}_mv = {value * 1e3:+.2f}")
            (at_out if node == "out" else stages).append(value)

    print(f"out_cm_mv = {abs(largest(at_out)) * 1e3:.2f}")
    print(f"stage_cm_mv = {abs(largest(stages)) * 1e3:.2f}")


if __name__ == "__main__":
    run(main, "step_post")
