#!/usr/bin/env python3
"""Figures of a code step up and back down: settling, common-mode excursions and the gain step."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import IF_HZ, STEP_DB, MeasureError, echoed_values, figures_of, read_table, run_or_table, settle_time, tone, window_mean

NODES = ("s1", "s2", "s3", "out")
COLUMNS = ("vout", "vin", *(f"cm_{node}" for node in NODES), "word_low", "word_high")
WINDOW_PERIODS = 4
WINDOW_AFTER_S = 20e-6
SETTLE_TOLERANCE = 0.1
# CTL is read this long before and after the moment the deck gives for it
CTL_MARGIN_S = 20e-9


def echoed_step(log, prefix):
    """The two codes, the timing and the two CTL words that a step deck echoes into its log
    as PREFIX_codes, PREFIX_timing (three times) and PREFIX_words; the codes must be
    neighbours and the words two different 20-bit words."""
    values = echoed_values(log, {f"{prefix}_codes": 2, f"{prefix}_timing": 3, f"{prefix}_words": 2})
    (low, high), timing, words = values[f"{prefix}_codes"], values[f"{prefix}_timing"], values[f"{prefix}_words"]
    if high != low + 1 or low != int(low):
        raise MeasureError(f"{prefix}_codes gives {low:g} and {high:g}, not two neighbouring codes")
    if any(word != int(word) or not 0 <= word < 2**20 for word in words) or words[0] == words[1]:
        raise MeasureError(f"{prefix}_words gives {words}, not two different 20-bit words")
    return int(low), int(high), timing, [int(word) for word in words]


def echoed(folder):
    """The codes, timing and CTL words that the deck echoes into its log."""
    low, high, (lead, dwell, switch), words = echoed_step(folder / "run.log", "codestep")
    if not 0 < switch < dwell or lead < WINDOW_PERIODS / IF_HZ:
        raise MeasureError(f"codestep_timing gives a lead of {lead:g} s, a dwell of {dwell:g} s and a switch delay of {switch:g} s")
    if dwell - WINDOW_PERIODS / IF_HZ < WINDOW_AFTER_S:
        raise MeasureError(f"a dwell of {dwell:g} s leaves no final window {WINDOW_AFTER_S:g} s after the edge")
    return low, high, lead, dwell, switch, words


def ctl_word(time, low_half, high_half, when):
    """The CTL word at one moment, from the two halves that the deck writes. A line caught
    between its levels fails."""
    halves = [float(np.interp(when, time, half)) for half in (low_half, high_half)]
    if any(abs(half - round(half)) > 0.1 for half in halves):
        raise MeasureError(f"CTL is between levels at {when:g} s")
    return round(halves[0]) + 1024 * round(halves[1])


def excursion(time, signal, start, stop, base):
    """Largest distance of a signal from base between start and stop, with its sign."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    away = signal[inside] - base
    return float(away[np.argmax(np.abs(away))])


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a largest from")
    return max(values, key=abs)


def main(folder):
    low, high, lead, dwell, switch, (word_low, word_high) = echoed(folder)
    time, columns = read_table(folder / "codestep_wave.txt", len(COLUMNS))
    wave = dict(zip(COLUMNS, columns))
    stop = lead + 2 * dwell
    if abs(time[-1] - stop) > 1e-9:
        raise MeasureError(f"the record ends at {time[-1]:g} s, not at {stop:g} s")

    # three settled windows, each the last whole periods before the next edge
    length = WINDOW_PERIODS / IF_HZ
    ends = [lead, lead + dwell, stop]
    codes = [low, high, low]
    words = [word_low, word_high, word_low]
    gains, levels = [], []
    for end in ends:
        output, _ = tone(time, wave["vout"], IF_HZ, end - length, WINDOW_PERIODS, trend=True)
        drive, _ = tone(time, wave["vin"], IF_HZ, end - length, WINDOW_PERIODS, trend=True)
        gains.append((20 * math.log10(output / drive), 2 * output))
        levels.append({node: window_mean(time, wave[f"cm_{node}"], end - length, end) for node in NODES})

    # CTL sits at the low code up to the first edge and moves only when the deck says it does
    for end, word in zip(ends, words):
        if ctl_word(time, wave["word_low"], wave["word_high"], end - length) != word:
            raise MeasureError(f"CTL is not at its code's word in the window that ends at {end:g} s")
    for edge, before, after in ((lead, word_low, word_high), (lead + dwell, word_high, word_low)):
        if ctl_word(time, wave["word_low"], wave["word_high"], edge + switch - CTL_MARGIN_S) != before:
            raise MeasureError(f"CTL moved early after the edge at {edge:g} s")
        if ctl_word(time, wave["word_low"], wave["word_high"], edge + switch + CTL_MARGIN_S) != after:
            raise MeasureError(f"CTL has not moved {switch + CTL_MARGIN_S:g} s after the edge at {edge:g} s")

    settles, excursions, at_out, errors = [], [], [], []
    for step in (1, 2):
        edge, end = ends[step - 1], ends[step]
        name = f"{codes[step - 1]}_{codes[step]}"
        planned = STEP_DB if codes[step] > codes[step - 1] else -STEP_DB
        settle = settle_time(time, wave["vout"], IF_HZ, edge + switch, end - length, WINDOW_PERIODS, SETTLE_TOLERANCE)
        print(f"settle_{name}_us = {settle * 1e6:.3f}")
        settles.append(settle)
        for node in NODES:
            value = excursion(time, wave[f"cm_{node}"], edge, end, levels[step][node])
            print(f"cm_{node}_{name}_mv = {value * 1e3:+.2f}")
            excursions.append(value)
            if node == "out":
                at_out.append(value)
        step_db = gains[step][0] - gains[step - 1][0]
        print(f"step_{name}_db = {step_db:+.3f}")
        print(f"step_err_{name}_db = {step_db - planned:+.3f}")
        errors.append(step_db - planned)

    # the common mode's own ripple within the settled windows, the floor of every excursion
    ripple = max(abs(excursion(time, wave[f"cm_{node}"], end - length, end, level[node]))
                 for end, level in zip(ends, levels) for node in NODES)

    print(f"gain_code{low:02d}_db = {gains[0][0]:.3f}")
    print(f"gain_code{high:02d}_db = {gains[1][0]:.3f}")
    print(f"gain_code{low:02d}_back_db = {gains[2][0]:.3f}")
    print(f"vout_max_vpp = {max(vpp for _, vpp in gains):.4f}")
    print(f"settle_us = {max(settles) * 1e6:.3f}")
    print(f"cm_excursion_mv = {abs(largest(excursions)) * 1e3:.2f}")
    # the plan's code-change budget holds the glitch at OUT, the chain's output
    print(f"cm_out_excursion_mv = {abs(largest(at_out)) * 1e3:.2f}")
    print(f"cm_ripple_mv = {ripple * 1e3:.2f}")
    print(f"step_err_db = {abs(largest(errors)):.3f}")


def table(top):
    """Markdown tables of every codestep run that a signoff sim left under top: each step, then
    the worst of each corner or sample. A run without all its figures is listed as failed, and
    the tables are an error then."""
    runs = []
    for folder in sorted((Path(top) / "spec/codestep").glob("*")):
        name = re.fullmatch(r"(.+)_boundary_([0-9]+)(?:\.0)?(_sample_[0-9]+)?", folder.name)
        if not name:
            raise MeasureError(f"{folder} is not named CORNER_boundary_CODE, with _sample_N or not")
        where = name[1] + (f", sample {name[3][8:]}" if name[3] else "")
        runs.append((where, int(name[2]), figures_of(folder / "post.log")))
    if not runs:
        raise MeasureError(f"no codestep runs under {top}")

    heads = ["settle (us)", "S1 (mV)", "S2 (mV)", "S3 (mV)", "OUT (mV)", "step (dB)", "step error (dB)"]
    lines = ["| run | step | " + " | ".join(heads) + " |", "|---|---|" + "---|" * len(heads)]
    worst = {}
    failed = 0
    for where, low, found in sorted(runs, key=lambda entry: (entry[0], entry[1])):
        for a, b in ((low, low + 1), (low + 1, low)):
            keys = [f"settle_{a}_{b}_us", *(f"cm_{node}_{a}_{b}_mv" for node in NODES), f"step_{a}_{b}_db", f"step_err_{a}_{b}_db"]
            if not all(key in found for key in keys):
                failed += 1
                lines.append(f"| {where} | {a} to {b} | failed, see post.log |" + " |" * (len(heads) - 1))
                continue
            values = [found[key] for key in keys]
            lines.append(f"| {where} | {a} to {b} | {values[0]:.2f} | "
                         + " | ".join(f"{value:+.1f}" for value in values[1:5])
                         + f" | {values[5]:+.3f} | {values[6]:+.3f} |")
            entry = worst.setdefault(where, {"cm": (0.0, ""), "out": (0.0, ""), "settle": (0.0, ""), "error": (0.0, ""), "vpp": 0.0})
            node, value = max(zip(("S1", "S2", "S3", "OUT"), values[1:5]), key=lambda item: abs(item[1]))
            if abs(value) > abs(entry["cm"][0]):
                entry["cm"] = (value, f"{node}, {a} to {b}")
            if abs(values[4]) > abs(entry["out"][0]):
                entry["out"] = (values[4], f"{a} to {b}")
            if values[0] > entry["settle"][0]:
                entry["settle"] = (values[0], f"{a} to {b}")
            if abs(values[6]) > abs(entry["error"][0]):
                entry["error"] = (values[6], f"{a} to {b}")
        entry = worst.get(where)
        if entry is not None and "vout_max_vpp" in found:
            entry["vpp"] = max(entry["vpp"], found["vout_max_vpp"])

    lines += ["", "| run | largest CM excursion (mV) | at | largest at OUT (mV) | at | longest settling (us) | at | largest step error (dB) | at | largest vout (Vpp) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for where, entry in sorted(worst.items()):
        lines.append(f"| {where} | {entry['cm'][0]:+.1f} | {entry['cm'][1]} | {entry['out'][0]:+.1f} | {entry['out'][1]} "
                     f"| {entry['settle'][0]:.2f} | {entry['settle'][1]} "
                     f"| {entry['error'][0]:+.3f} | {entry['error'][1]} | {entry['vpp']:.3f} |")
    print("\n".join(lines))
    if failed:
        raise MeasureError(f"{failed} steps left no figures")


if __name__ == "__main__":
    run_or_table(main, table, "codestep_post")
