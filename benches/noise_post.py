#!/usr/bin/env python3
"""Input-referred noise of the noise bench, and its largest contributions."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import IF_HZ, MeasureError, noise_totals, read_table, run

BAND_HZ = 20e3
SHOWN = 12


DEVICE = re.compile(r"onoise_total_(n\.\S+\.n(?:sg13_[hl]v_[np]mos|r1)) = (\S+)$")


def contributions(path):
    """{device: density at the output in V/rtHz} from ngspice's rms noise of each device over the band."""
    found = {name: value / math.sqrt(BAND_HZ) for name, value in noise_totals(path, DEVICE)}
    if not found:
        raise MeasureError(f"{path} names no device")
    return found


def main(folder):
    freq, (gain,) = read_gain(folder / "noise_gain.txt")
    freq, (density,) = read_table(folder / "noise_out.txt", 1)
    out = float(density[abs(freq - IF_HZ).argmin()])
    if abs(freq[abs(freq - IF_HZ).argmin()] - IF_HZ) > 1:
        raise MeasureError("the noise sweep has no point at 500 kHz")
    print(f"vn_out_nv = {out * 1e9:.3f}")
    print(f"noise_gain_db = {20 * math.log10(gain):.3f}")
    print(f"vn_in_nv = {out / gain * 1e9:.4f}")

    parts = contributions(folder / "noise_parts.txt")
    for name, value in sorted(parts.items(), key=lambda item: -item[1])[:SHOWN]:
        device = re.sub(r"\W", "_", name.removeprefix("n.xdut.").rsplit(".", 1)[0])
        print(f"vn_in_{device}_nv = {value / gain * 1e9:.3f}")


def read_gain(path):
    """The single-point gain that the deck writes at 500 kHz."""
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    words = path.read_text().split()
    try:
        freq, gain = float(words[0]), float(words[1])
    except (ValueError, IndexError):
        raise MeasureError(f"{path} is garbled") from None
    if abs(freq - IF_HZ) > 1 or not gain > 0:
        raise MeasureError(f"{path} gives gain {gain} at {freq} Hz")
    return freq, (gain,)


if __name__ == "__main__":
    run(main, "noise_post")
