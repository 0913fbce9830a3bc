#!/usr/bin/env python3
"""Figures of the power-up bench: supply current and common modes in each phase, the stages against each other, the attenuators against their follower level."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table, run, spread, window_mean

NODES = ("s1", "s2", "s3", "out")
ATTENUATOR_OUTPUTS = ("a1p", "a1n", "a2p", "a2n")
SHIFTER_LINES = 40
COLUMNS = len(NODES) + 1 + len(ATTENUATOR_OUTPUTS) + 2 + SHIFTER_LINES
EVENTS = ("vdd_up", "vddl_on", "vddl_up", "clock_on", "release", "stop")
WINDOW_S = 5e-6
RAIL_MV = 50

# each phase is read over the window that ends at its last event, and must start after its first
PHASES = {
    "vddl_low": ("vdd_up", "vddl_on"),
    "start": ("vddl_up", "clock_on"),
    "reset": ("clock_on", "release"),
    "run": ("release", "stop"),
}
SETTLED = ("reset", "run")


def timing(text):
    """The power-up events that the deck echoes, in seconds."""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == ["powerup_timing"]]
    if len(found) != 1 or len(found[0]) != len(EVENTS):
        raise MeasureError("the log holds no single powerup_timing line with six times")
    try:
        events = dict(zip(EVENTS, (float(word) for word in found[0])))
    except ValueError:
        raise MeasureError(f"garbled powerup_timing line: {' '.join(found[0])!r}") from None
    times = list(events.values())
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"the power-up events are out of order: {times}")
    return events


def windows(events):
    """The averaging window of every phase."""
    found = {}
    for phase, (first, last) in PHASES.items():
        start = events[last] - WINDOW_S
        if start < events[first]:
            raise MeasureError(f"the {phase} phase is shorter than its {WINDOW_S:g} s window")
        found[phase] = (start, events[last])
    return found


def supply(text):
    """The VDD of the run, as the deck echoes it."""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == ["powerup_vdd"]]
    if len(found) != 1 or len(found[0]) != 1:
        raise MeasureError("the log holds no single powerup_vdd line")
    try:
        return float(found[0][0])
    except ValueError:
        raise MeasureError(f"garbled powerup_vdd line: {found[0][0]!r}") from None


def rail_miss_mv(levels, vdd):
    """Largest distance of a shifter output from its nearer rail."""
    return 1e3 * max(min(level, vdd - level) for level in levels)


def largest_offset_mv(time, pairs, spans):
    """Largest distance between the window means of two signals, over the pairs and the windows."""
    return 1e3 * max(abs(window_mean(time, signal, *span) - window_mean(time, reference, *span))
                     for signal, reference in pairs for span in spans)


def main(folder):
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    if not text:
        raise MeasureError(f"{log} is missing or empty")
    spans = windows(timing(text))
    vdd = supply(text)
    time, columns = read_table(folder / "powerup_wave.txt", COLUMNS)
    commons, supply_current = columns[:4], columns[4]
    outputs, mids, lines = columns[5:9], columns[9:11], columns[11:]

    # levels in every phase
    for phase, span in spans.items():
        for node, signal in zip(NODES, commons):
            print(f"cm_{node}_{phase}_v = {window_mean(time, signal, *span):.4f}")
        print(f"idd_{phase}_ma = {window_mean(time, supply_current, *span) * 1e3:.4f}")
    print(f"idd_ma = {window_mean(time, supply_current, *spans['run']) * 1e3:.4f}")

    # The three stages are alike and their common mode does not depend on r, so in every
    # phase they must agree; a stage with floating gates or a starved cascode stands out.
    stages = 1e3 * max(spread([window_mean(time, signal, *span) for signal in commons[:3]]) for span in spans.values())
    print(f"stage_cm_spread_mv = {stages:.3f}")

    # every control line at a rail once the decoder has been reset
    rail = max(rail_miss_mv([window_mean(time, line, *spans[phase]) for line in lines], vdd) for phase in SETTLED)
    print(f"shifter_rail_miss_mv = {rail:.3f}")

    # attenuator outputs against their own follower level, in every phase
    pairs = [(output, mids[index // 2]) for index, output in enumerate(outputs)]
    print(f"att_level_miss_mv = {largest_offset_mv(time, pairs, spans.values()):.4f}")
    levels = [window_mean(time, output, *spans[phase]) for phase in SETTLED for output in outputs]
    print(f"att_level_min_v = {min(levels):.4f}")
    print(f"att_level_max_v = {max(levels):.4f}")

    if rail > RAIL_MV:
        raise MeasureError(f"a level shifter output sits {rail:.0f} mV off its rail after the reset")


if __name__ == "__main__":
    run(main, "powerup_post")
