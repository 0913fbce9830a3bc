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

# At one operating point the ac point and the noise analysis agree within 1e-5 dB. The
# figure is divided by this gain, so 0.01 dB is 0.12 % of it, while an ac point on another
# operating point (74.23 against 74.59 dB at ss_hot) is 36 times the tolerance.
GAIN_TOLERANCE_DB = 0.01

# what ngspice 45 prints once gmin and source stepping have both failed
FALLBACK = ("source stepping failed", "transient op started", "transient op failed",
            "operating point could not be simulated")

DEVICE = re.compile(r"onoise_total_(n\.\S+\.n(?:sg13_[hl]v_[np]mos|r1)) = (\S+)$")


def contributions(path):
    """{device: density at the output in V/rtHz} from ngspice's rms noise of each device over the band."""
    found = {name: value / math.sqrt(BAND_HZ) for name, value in noise_totals(path, DEVICE)}
    if not found:
        raise MeasureError(f"{path} names no device")
    return found


def operating_point(log):
    """Fails when the run's log shows ngspice's transient fallback, or shows no analysis at all.
    The messages are searched anywhere in a line, since stdout and stderr interleave."""
    log = Path(log)
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    text = log.read_text(errors="replace").lower()
    if "no. of data rows" not in text:
        raise MeasureError(f"{log} shows no finished analysis")
    for message in FALLBACK:
        if message in text:
            raise MeasureError(f"{log}: the operating point came from the transient fallback ({message!r})")


def gains(folder):
    """The ac point's gain and the noise analysis's own gain (output over input-referred noise),
    both at 500 kHz. They differ when the two analyses found different operating points."""
    _, (ac_gain,) = read_gain(folder / "noise_gain.txt")
    freq, (output,) = read_table(folder / "noise_out.txt", 1)
    input_freq, (referred,) = read_table(folder / "noise_in.txt", 1)
    if freq.size != input_freq.size or any(abs(freq - input_freq) > 1):
        raise MeasureError("the output and input noise sweeps differ")
    point = int(abs(freq - IF_HZ).argmin())
    if abs(freq[point] - IF_HZ) > 1:
        raise MeasureError("the noise sweep has no point at 500 kHz")
    if not (output[point] > 0 and referred[point] > 0):
        raise MeasureError(f"noise of {output[point]} out and {referred[point]} in at 500 kHz")
    return ac_gain, float(output[point] / referred[point])


def check(folder, log):
    """The checks on one run of benches/noise.sp: no transient fallback in its log, and an ac
    point that agrees with the noise analysis. Returns the ac point's gain."""
    operating_point(log)
    ac_gain, noise_gain = gains(Path(folder))
    apart = 20 * math.log10(noise_gain / ac_gain)
    if abs(apart) > GAIN_TOLERANCE_DB:
        raise MeasureError(f"the noise analysis's gain {20 * math.log10(noise_gain):.3f} dB is {apart:+.3f} dB "
                           f"from the ac point's {20 * math.log10(ac_gain):.3f} dB")
    return ac_gain, noise_gain


def main(folder):
    gain, noise_gain = check(folder, folder / "run.log")
    freq, (density,) = read_table(folder / "noise_out.txt", 1)
    out = float(density[abs(freq - IF_HZ).argmin()])
    print(f"vn_out_nv = {out * 1e9:.3f}")
    print(f"noise_gain_db = {20 * math.log10(gain):.3f}")
    print(f"noise_analysis_gain_db = {20 * math.log10(noise_gain):.3f}")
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
