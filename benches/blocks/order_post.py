#!/usr/bin/env python3
"""Figures of the switch order bench: each group's lead over its segment, edges, levels and kicks."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, read_table, run  # noqa: E402

LINES = (1, 2, 3)
COLUMNS = ["vdd", "r1", "r1b", "r2", "r2b", "r3", "r3b",
           "gs1", "gs2", "gs3", "gb1", "gb2", "gb3", "sg1", "sg2", "sg3", "outp", "outn"]
# levels are read from 15 to 10 ns ahead of each edge of R, before the shifter's complement
# moves, and over the last 5 ns of the record
SETTLED_FROM = 15e-9
SETTLED_TO = 10e-9
RECORD_TAIL = 5e-9


def crossings(time, signal, level):
    """Times at which a signal crosses a level, linearly interpolated, each with +1 (rising) or -1."""
    above = signal > level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
        found.append((time[i] + fraction * (time[i + 1] - time[i]), 1 if above[i + 1] else -1))
    return found


def one_crossing(time, signal, level, start, stop, direction, name):
    """The single crossing of a level inside a window, which must go the given way."""
    inside = [(t, way) for t, way in crossings(time, signal, level) if start <= t <= stop]
    if len(inside) != 1:
        raise MeasureError(f"{name} crosses {level:.3f} V {len(inside)} times between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    t, way = inside[0]
    if way != direction:
        raise MeasureError(f"{name} {'rises' if way > 0 else 'falls'} at {t * 1e9:.2f} ns, where it should "
                           f"{'rise' if direction > 0 else 'fall'}")
    return t


def edge_time(time, signal, vdd, start, stop, direction, name):
    """10 to 90 % time of the one full-swing edge inside a window."""
    middle = one_crossing(time, signal, vdd / 2, start, stop, direction, name)
    first, last = (0.1, 0.9) if direction > 0 else (0.9, 0.1)
    before = [t for t, way in crossings(time, signal, first * vdd) if start <= t <= middle and way == direction]
    after = [t for t, way in crossings(time, signal, last * vdd) if middle <= t <= stop and way == direction]
    if not before or not after:
        raise MeasureError(f"{name} does not swing from {first:.0%} to {last:.0%} of VDD around {middle * 1e9:.2f} ns")
    return after[0] - before[-1]


def line_edges(time, signal, half, name):
    """The rising and the falling edge of one R line, in that order."""
    found = crossings(time, signal, half)
    if [way for _, way in found] != [1, -1]:
        raise MeasureError(f"{name} should rise once and then fall once, it crosses VDD/2 as {[way for _, way in found]}")
    return found[0][0], found[1][0]


def measure(time, data):
    """Every figure of the bench, from the columns of the record, as (name, value) in print order."""
    vdd = float(np.mean(data["vdd"]))
    if vdd <= 0 or np.ptp(data["vdd"]) > 1e-3 * vdd:
        raise MeasureError("VDD is not a steady positive supply")
    half = vdd / 2

    edges = {k: line_edges(time, data[f"r{k}"], half, f"R{k}") for k in LINES}
    events = sorted((t, k, way) for k in LINES for t, way in zip(edges[k], (1, -1)))
    settled = [(t - SETTLED_FROM, t - SETTLED_TO) for t, _, _ in events]
    settled.append((time[-1] - RECORD_TAIL, time[-1]))
    moving = [(t - SETTLED_TO, settled[i + 1][0]) for i, (t, _, _) in enumerate(events)]
    if settled[0][0] < time[0] or any(stop <= start for start, stop in settled + moving):
        raise MeasureError("the edges of R lie too close to each other or to the ends of the record")

    def r_high(k, t):
        return edges[k][0] < t < edges[k][1]

    def rail(name, t):
        # GS and GB are low while their R is high, SG is high then
        k = int(name[-1])
        return r_high(k, t) if name.startswith("sg") else not r_high(k, t)

    def window(start, stop):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        return inside

    figures = []
    cm = (data["outp"] + data["outn"]) / 2
    for (t, k, way), (start, stop), (level_from, level_to) in zip(events, moving, settled):
        step = "up" if way > 0 else "down"
        gs = one_crossing(time, data[f"gs{k}"], half, start, stop, -way, f"GS{k}")
        sg = one_crossing(time, data[f"sg{k}"], half, start, stop, way, f"SG{k}")
        # up, the group must move before the segment opens; down, the segment shorts first
        lead = sg - gs if way > 0 else gs - sg
        figures.append((f"lead_{k}_{step}_ns", lead * 1e9))
        # the group's current moves when MN switches, on GB, so GB's lag behind SG is printed too
        gb = one_crossing(time, data[f"gb{k}"], half, start, stop, -way, f"GB{k}")
        figures.append((f"gb_lag_{k}_{step}_ns", (gb - sg) * 1e9))
        for name, direction in (("gs", -way), ("gb", -way), ("sg", way)):
            rise_fall = edge_time(time, data[f"{name}{k}"], vdd, start, stop, direction, f"{name.upper()}{k}")
            figures.append((f"edge_{name}{k}_{step}_ns", rise_fall * 1e9))
        base = float(np.mean(cm[window(level_from, level_to)]))
        excursion = cm[window(start, stop)] - base
        figures.append((f"cm_{k}_{step}_mv", float(excursion[np.argmax(np.abs(excursion))]) * 1e3))

    outputs = [f"{name}{k}" for name in ("gs", "gb", "sg") for k in LINES]
    for name in outputs:
        worst = {True: None, False: None}
        for start, stop in settled:
            high = rail(name, (start + stop) / 2)
            distance = float(np.max(np.abs(data[name][window(start, stop)] - (vdd if high else 0.0))))
            worst[high] = distance if worst[high] is None else max(worst[high], distance)
        for high in (False, True):
            if worst[high] is None:
                raise MeasureError(f"{name.upper()} is never settled {'high' if high else 'low'}")
            figures.append((f"level_{name}_{'high' if high else 'low'}_mv", worst[high] * 1e3))

    # a kick is the largest move of a quiet output toward its other rail while another line switches
    for name in outputs:
        k = int(name[-1])
        kick = None
        for (t, line, _), (start, stop) in zip(events, moving):
            if line == k:
                continue
            high = rail(name, t)
            values = data[name][window(start, stop)]
            inward = float(np.max(vdd - values if high else values))
            kick = inward if kick is None else max(kick, inward)
        figures.append((f"kick_{name}_mv", kick * 1e3))

    def pick(prefix, select):
        return select(value for figure, value in figures if figure.startswith(prefix))

    figures += [
        ("lead_min_ns", pick("lead_", min)),
        ("edge_max_ns", pick("edge_", max)),
        ("level_max_mv", pick("level_", max)),
        ("kick_max_mv", pick("kick_", max)),
    ]
    return figures


def main(folder):
    time, values = read_table(folder / "order_wave.txt", len(COLUMNS))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the record's time does not rise")
    for name, value in measure(time, dict(zip(COLUMNS, values))):
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    run(main, "order_post")
