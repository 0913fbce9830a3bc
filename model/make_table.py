#!/usr/bin/env python3
"""The model's corner table, from the block simulations of model/blocks.sp in one run folder."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import IF_HZ, MeasureError, band_edges, gain_at, noise_totals, read_table, upper_edge

BAND_HZ = 20e3
STAGE_SETTINGS = 8
TAPS = 4
COLUMNS = "block setting gain_db f_low_hz f_high_hz out_cm_v vn_in_nv vsat_v"

# noise of each block's own devices; the bias, shifters and kit buffers are counted apart
OWNERS = {"stage": (".xsx.", ".xox."), "att": (".xay.",), "buf": (".xbuf.",)}
NOISE_LINE = re.compile(r"onoise_total_(\S+)\s*=\s*(\S+)$")


def levels(log):
    """{setting: [xp, xn, yp, yn, zp, zn, outp, outn]} from the deck's echoed operating points."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["levels"]:
            continue
        try:
            found[int(words[1])] = [float(word) for word in words[2:10]]
        except (ValueError, IndexError):
            raise MeasureError(f"garbled levels line: {line[:80]!r}") from None
        if len(found[int(words[1])]) != 8:
            raise MeasureError(f"levels line with {len(words) - 2} values: {line[:80]!r}")
    missing = [k for k in range(STAGE_SETTINGS + TAPS) if k not in found]
    if missing:
        raise MeasureError(f"no operating point for settings {missing}")
    return found


def block_noise(path):
    """{block: density at the output in V/rtHz} from ngspice's rms noise of each device over the band.

    ngspice also lists each device's parts (NAME_idid, NAME_flicker, NAME_thermal), so a name
    that extends another listed name by an underscore is a part and is not counted again.
    """
    values = {}
    for name, value in noise_totals(path, NOISE_LINE):
        values.setdefault(name, value)
    names = set(values)
    devices = [name for name in names
               if not any(char == "_" and name[:i] in names for i, char in enumerate(name))]
    if not devices:
        raise MeasureError(f"{path} names no device")
    squares = dict.fromkeys([*OWNERS, "other"], 0.0)
    for name in devices:
        owner = next((block for block, marks in OWNERS.items() if any(mark in name for mark in marks)), "other")
        squares[owner] += (values[name] / math.sqrt(BAND_HZ)) ** 2
    return {block: math.sqrt(value) for block, value in squares.items()}


def swing_limit(path):
    """Half the range of the stage's DC transfer, its output swing for the tanh limit."""
    _, (volts_in, volts_out) = read_table(path, 2)
    if volts_in.min() > -1.0 or volts_in.max() < 1.0:
        raise MeasureError(f"{path}: the input sweep does not reach 1 V either side")
    ends = (volts_out[:5].mean(), volts_out[-5:].mean())
    if ends[0] * ends[1] >= 0:
        raise MeasureError(f"{path}: the transfer does not cross zero")
    return 0.5 * float(volts_out.max() - volts_out.min())


def lower_edge_or_none(freq, gain_db):
    """0 for a block that passes DC (less than 3 dB down at the sweep's low end), else its lower edge."""
    if gain_db[0] > np.max(gain_db) - 3.0:
        return 0.0
    return band_edges(freq, gain_db)[0]


def rows(folder):
    folder = Path(folder)
    log = (folder / "blocks.log").read_text() if (folder / "blocks.log").exists() else None
    if log is None:
        raise MeasureError(f"{folder / 'blocks.log'} is missing")
    points = levels(log)
    table = []

    for k in range(STAGE_SETTINGS):
        freq, (stage_db, _, _, stage_to_out, _, _) = read_table(folder / f"ac_{k}.txt", 6)
        noise = block_noise(folder / f"noise_{k}.txt")
        xp, xn = points[k][0:2]
        table.append(("stage", k, gain_at(freq, stage_db), lower_edge_or_none(freq, stage_db),
                      upper_edge(freq, stage_db), 0.5 * (xp + xn),
                      noise["stage"] / gain_at_linear(freq, stage_to_out), swing_limit(folder / f"dc_{k}.txt")))

    for tap in range(TAPS):
        k = STAGE_SETTINGS + tap
        freq, (_, att_db, _, _, att_to_out, _) = read_table(folder / f"ac_{k}.txt", 6)
        noise = block_noise(folder / f"noise_{k}.txt")
        low, high = band_edges(freq, att_db)
        yp, yn = points[k][2:4]
        table.append(("att", tap, gain_at(freq, att_db), low, high, 0.5 * (yp + yn),
                      noise["att"] / gain_at_linear(freq, att_to_out), 0.0))

    # the buffer with the stage ahead at h = 1, r = 3 and tap 0
    k = STAGE_SETTINGS
    freq, (_, _, buf_db, _, _, buf_to_out) = read_table(folder / f"ac_{k}.txt", 6)
    noise = block_noise(folder / f"noise_{k}.txt")
    low, high = band_edges(freq, buf_db)
    outp, outn = points[k][6:8]
    table.append(("buf", 0, gain_at(freq, buf_db), low, high, 0.5 * (outp + outn),
                  noise["buf"] / gain_at_linear(freq, buf_to_out), 0.0))
    return table


def gain_at_linear(freq, magnitude):
    value = float(np.interp(math.log10(IF_HZ), np.log10(freq), magnitude))
    if not value > 0:
        raise MeasureError("no gain to the output at 500 kHz")
    return value


def write(table, path, corner, command):
    lines = [f"# NAKIVA model table, corner {corner}",
             "# Generated by model/make_table.py from the block simulations of model/blocks.sp and",
             f"# model/blocks_noise.sp, run by `{command}`.",
             "# Stage settings are 4 h + r, attenuator settings the tap. Gains are at 500 kHz between the",
             "# block's pins, edges are 3 dB below the sweep's largest gain (0: the block passes DC),",
             "# noise is referred to the block's input at 500 kHz, vsat is the stage's output swing limit.",
             f"# {COLUMNS}"]
    for block, setting, gain, low, high, level, noise, swing in table:
        lines.append(f"{block} {setting} {gain:.4f} {low:.5g} {high:.5g} {level:.4f} {noise * 1e9:.4f} {swing:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: make_table.py RUN_FOLDER TABLE CORNER COMMAND")
    folder, path, corner, command = sys.argv[1:]
    try:
        write(rows(folder), path, corner, command)
    except (MeasureError, ValueError) as error:
        sys.exit(f"make_table: {error}")


if __name__ == "__main__":
    main()
