"""Measurements on the data that the NAKIVA benches write with wrdata."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

IF_HZ = 500e3
STEP_DB = 3.0
LOWEST_DB = -6.0
CODES = 28
LINES = 20


class MeasureError(Exception):
    pass


def run(main, name):
    """Call a bench script's main on its run folder ($SIGNOFF_DIR, else the first argument)."""
    try:
        main(Path(os.environ.get("SIGNOFF_DIR") or sys.argv[1]))
    except (MeasureError, IndexError, ValueError) as error:
        sys.exit(f"{name}: {error}")


def figures_of(log):
    """The figures that one run's post.log holds, by name (NAME = VALUE lines)."""
    found = {}
    for line in log.read_text().splitlines() if log.exists() else []:
        words = line.split(" = ")
        if len(words) == 2 and re.fullmatch(r"\w+", words[0]):
            found[words[0]] = float(words[1])
    return found


def run_or_table(main, table, name):
    """A bench script's entry: `--table FOLDER` prints the table of a make target's runs under
    FOLDER, anything else runs main on one run folder as run() does."""
    if sys.argv[1:2] == ["--table"]:
        if len(sys.argv) != 3:
            sys.exit(f"usage: {name}.py --table FOLDER")
        try:
            table(sys.argv[2])
        except (MeasureError, ValueError) as error:
            sys.exit(f"{name}: {error}")
    else:
        run(main, name)


def noise_totals(path, pattern):
    """(name, value) of each line of ngspice's printed rms noise that pattern matches, in the
    order of the file; pattern's groups are the name and the value. A garbled, negative or
    NaN value fails."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"garbled noise line: {line[:80]!r}") from None
        if value < 0 or math.isnan(value):
            raise MeasureError(f"{match[1]} gives a noise of {value}")
        found.append((match[1], value))
    return found


def echoed_values(log, counts):
    """The numbers of each KEY line that a deck echoes into its log, for counts {KEY: how
    many}: each key on exactly one line with that many numbers, or the log fails."""
    lines = [line.split() for line in log.read_text(errors="replace").splitlines()] if log.exists() else []
    values = {}
    for key, count in counts.items():
        found = [words[1:] for words in lines if words and words[0] == key]
        if len(found) != 1 or len(found[0]) != count:
            raise MeasureError(f"{log} holds no single {key} line of {count} values")
        try:
            values[key] = [float(word) for word in found[0]]
        except ValueError:
            raise MeasureError(f"garbled {key} line in {log}") from None
    return values


def decoder_masks(path):
    """The decoder's table as one mask a CTL line, bit c set where the line is high at code c."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line, mask in re.findall(r"^\.param ctlmask(\d+) = (\d+)\s*$", path.read_text(), re.MULTILINE):
        if int(line) in found:
            raise MeasureError(f"{path} gives ctlmask{line} twice")
        found[int(line)] = int(mask)
    if sorted(found) != list(range(LINES)) or any(mask >> CODES for mask in found.values()):
        raise MeasureError(f"{path} does not hold one mask of {CODES} codes for each of the {LINES} lines")
    return [found[line] for line in range(LINES)]


def read_table(path, columns):
    """The scale and the value columns of a wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 1 + columns:
            raise MeasureError(f"{path}:{number}: {len(values)} numbers, expected {1 + columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return data[:, 0], [data[:, 1 + k] for k in range(columns)]


def gain_at(freq, gain_db, target=IF_HZ):
    """Gain at one frequency, interpolated on a log axis."""
    freq, gain_db = np.asarray(freq, float), np.asarray(gain_db, float)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(target), np.log10(freq), gain_db))


def band_edges(freq, gain_db, centre=IF_HZ):
    """Lower and upper frequencies where the gain falls 3 dB below the largest gain of the sweep,
    searched outward from that maximum. A sweep that misses an edge, or whose band leaves out
    the centre, fails."""
    freq, gain_db = np.asarray(freq, float), np.asarray(gain_db, float)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies do not rise")
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3.0
    logf = np.log10(freq)

    def crossing(a, b):
        # interpolate between a point above the level and one below it
        fraction = (gain_db[a] - level) / (gain_db[a] - gain_db[b])
        return 10 ** (logf[a] + fraction * (logf[b] - logf[a]))

    low = next((crossing(i, i - 1) for i in range(peak, 0, -1) if gain_db[i] > level >= gain_db[i - 1]), None)
    high = next((crossing(i, i + 1) for i in range(peak, len(freq) - 1) if gain_db[i] > level >= gain_db[i + 1]), None)
    if low is None or high is None:
        side = "low" if low is None else "high"
        raise MeasureError(f"the sweep does not reach 3 dB below its maximum on the {side} side")
    if not low < centre < high:
        raise MeasureError(f"the band {low:g} to {high:g} Hz leaves out {centre:g} Hz")
    return low, high


def line_error(gains, step=STEP_DB):
    """Largest distance from a line of the given slope over the codes, its offset fitted by least squares."""
    gains = np.asarray(gains, float)
    if gains.size < 2:
        raise MeasureError("a line needs two codes or more")
    codes = np.arange(gains.size)
    offset = float(np.mean(gains - step * codes))
    return float(np.max(np.abs(gains - (offset + step * codes)))), offset


def absolute_error(gains, lowest=LOWEST_DB, step=STEP_DB):
    """Largest distance of the gain from lowest + step x code."""
    gains = np.asarray(gains, float)
    return float(np.max(np.abs(gains - (lowest + step * np.arange(gains.size)))))


def spread(values):
    values = np.asarray(values, float)
    if values.size < 2:
        raise MeasureError("a spread needs two values or more")
    return float(np.max(values) - np.min(values))


def tone(time, signal, freq, start, periods, trend=False):
    """Amplitude and phase (degrees, of a cosine from start) of one frequency over whole periods.

    With trend, a straight line is fitted together with the tone, so that an offset still
    decaying through a coupling capacitor does not leak into it.
    """
    stop = start + periods / freq
    time = np.asarray(time, float)
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    points = 256 * periods
    grid = start + np.arange(points) * (stop - start) / points
    values = np.interp(grid, time, np.asarray(signal, float))
    angle = 2 * math.pi * freq * (grid - start)
    columns = [np.cos(angle), np.sin(angle), np.ones(points)]
    if trend:
        columns.append((grid - start) / (stop - start) - 0.5)
    (cosine, sine, *_), *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return math.hypot(cosine, sine), math.degrees(math.atan2(-sine, cosine))


def harmonic_dbc(time, signal, freq, start, periods, order=3):
    """The harmonic of the given order relative to the fundamental, in dBc."""
    fundamental, _ = tone(time, signal, freq, start, periods)
    harmonic, _ = tone(time, signal, order * freq, start, order * periods)
    if fundamental <= 0:
        raise MeasureError("no fundamental in the window")
    return 20 * math.log10(max(harmonic, 1e-30) / fundamental)


def window_mean(time, signal, start, stop):
    """Time average of a signal between start and stop."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, signal)))


def glitch(time, signal, edge, before, after):
    """Largest excursion of a signal within after seconds of an edge, from its mean over before seconds ahead of it."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    base = window_mean(time, signal, edge - before, edge)
    inside = (time >= edge) & (time <= edge + after)
    if not np.any(inside):
        raise MeasureError(f"no samples within {after:g} s after {edge:g} s")
    return float(np.max(np.abs(signal[inside] - base)))


def settle_time(time, signal, freq, edge, start, periods, tolerance=0.1):
    """Time after an edge from which the signal stays within a tolerance (of its amplitude) of the
    steady tone and level that it holds over the window from start."""
    amplitude, phase = tone(time, signal, freq, start, periods)
    stop = start + periods / freq
    level = window_mean(time, signal, start, stop)
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    inside = (time >= edge) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {edge:g} and {stop:g} s")
    steady = level + amplitude * np.cos(2 * math.pi * freq * (time[inside] - start) + math.radians(phase))
    away = np.nonzero(np.abs(signal[inside] - steady) > tolerance * amplitude)[0]
    if away.size and time[inside][away[-1]] >= start:
        raise MeasureError(f"the signal is not steady within its own window from {start:g} s")
    return 0.0 if away.size == 0 else float(time[inside][away[-1]] - edge)


def upper_edge(freq, gain_db):
    """Upper -3 dB frequency of a low-pass response, 3 dB below the largest gain of the sweep."""
    freq, gain_db = np.asarray(freq, float), np.asarray(gain_db, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies do not rise")
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3.0
    logf = np.log10(freq)
    for i in range(peak, len(freq) - 1):
        if gain_db[i] > level >= gain_db[i + 1]:
            fraction = (gain_db[i] - level) / (gain_db[i] - gain_db[i + 1])
            return float(10 ** (logf[i] + fraction * (logf[i + 1] - logf[i])))
    raise MeasureError("the sweep does not reach 3 dB below its largest gain on the high side")
