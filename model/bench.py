#!/usr/bin/env python3
"""The model bench: block simulations at the corner, the model's table and run, and the transistor chain."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import make_table
from measure import CODES, MeasureError, band_edges, read_table
from noise_post import check as noise_check, operating_point

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL_SOURCES = ["rtl/nakiva_dec.sv", "model/nakiva_model.sv", "model/nakiva_vga_model.sv", "model/model_bench.sv"]


def spice(folder, name, deck):
    """Run one deck of ours with the sign-off's header and cells, one thread, in the run folder."""
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(line.replace("$ROOT", str(ROOT)) for line in lines[1:])
    text = "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", f".include {STDCELLS}", body, ".end", ""])
    (folder / f"{name}.sp").write_text(text)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if done.returncode or bad:
        raise MeasureError(f"ngspice failed on {name}.sp: {bad[:2] or done.returncode}")
    return log


def model_run(folder, table):
    build = folder / "model_bench.vvp"
    sources = [str(ROOT / path) for path in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(build), f"-Pmodel_bench.TABLE=\"{table}\"",
                               *sources], capture_output=True, text=True)
    if compiled.returncode:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(build)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode or "fatal" in log.lower() or "not one-hot" in log:
        raise MeasureError(f"the model run failed: {log.strip()[-300:]}")
    return log


def numbered(log, key, count):
    """[value for index 0 .. count-1] from lines 'key index value'."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == [key]:
            try:
                found[int(words[1])] = float(words[2])
            except (ValueError, IndexError):
                raise MeasureError(f"garbled {key} line: {line[:80]!r}") from None
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise MeasureError(f"no {key} for {missing}")
    values = [found[k] for k in range(count)]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a {key} is not finite")
    return values


def single(log, key, count=1):
    for line in log.splitlines():
        words = line.split()
        if words[:1] == [key]:
            try:
                values = [float(word) for word in words[1:1 + count]]
            except ValueError:
                break
            if len(values) == count and all(math.isfinite(value) for value in values):
                return values
            break
    raise MeasureError(f"no readable {key} line")


def sweep(log, key):
    rows = [line.split()[1:3] for line in log.splitlines() if line.split()[:1] == [key]]
    try:
        data = np.array(rows, float)
    except ValueError:
        raise MeasureError(f"garbled {key} line") from None
    if data.shape[0] < 10 or data.ndim != 2:
        raise MeasureError(f"{key} holds {data.shape[0]} points")
    return data[:, 0], data[:, 1]


def gain_error(model, chain):
    """Largest distance between the model's and the transistors' gains, and its code."""
    model, chain = np.asarray(model, float), np.asarray(chain, float)
    if model.shape != chain.shape or model.size != CODES:
        raise MeasureError(f"{model.size} model gains against {chain.size} chain gains")
    worst = int(np.argmax(np.abs(model - chain)))
    return float(abs(model[worst] - chain[worst])), worst


def model_path(folder, corner):
    """The blocks at the corner, the model's table from them, and the model at every code."""
    spice(folder, "blocks", ROOT / "model/blocks.sp")
    spice(folder, "blocks_noise", ROOT / "model/blocks_noise.sp")
    for name in ("blocks", "blocks_noise"):
        operating_point(folder / f"{name}.log")
    table = folder / f"{corner}.tab"
    make_table.write(make_table.rows(folder), table, corner,
                     f"signoff sim signoff/nakiva.toml model --corner {corner}")

    log = model_run(folder, table)
    model_gains = numbered(log, "model_gain", CODES)
    model_low, model_high = band_edges(*sweep(log, "model_sweep"))
    model_cm, = single(log, "model_out_cm")
    model_vn, = single(log, "model_vn_in")
    return model_gains, model_low, model_high, model_cm, model_vn


def transistor_chain(folder):
    """The chain's gains and band at the 28 codes, and its input-referred noise at code 27."""
    log = spice(folder, "chain", ROOT / "model/chain.sp")
    chain_gains = numbered(log, "chain_gain", CODES)
    outp, outn = single(log, "chain_out_cm", 2)
    freq, (gain,) = read_table(folder / "chain_sweep.txt", 1)
    chain_low, chain_high = band_edges(freq, gain)
    spice(folder, "noise", ROOT / "benches/noise.sp")
    magnitude, _ = noise_check(folder, folder / "noise.log")
    out_freq, (density,) = read_table(folder / "noise_out.txt", 1)
    chain_vn = float(density[np.argmin(abs(out_freq - 500e3))]) / magnitude
    return chain_gains, outp, outn, chain_low, chain_high, chain_vn


def main(folder):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    # The blocks, their table and the model run in the run folder while the transistor chain
    # and its noise run in a folder of their own beside it: the two paths share nothing, and
    # side by side the bench takes about half as long.
    chain_folder = folder / "chain"
    chain_folder.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        chain_path = pool.submit(transistor_chain, chain_folder)
        model = model_path(folder, corner)
        chain = chain_path.result()
    model_gains, model_low, model_high, model_cm, model_vn = model
    chain_gains, outp, outn, chain_low, chain_high, chain_vn = chain

    error, code = gain_error(model_gains, chain_gains)
    for c in range(CODES):
        print(f"gain_model_db_code{c} = {model_gains[c]:.3f}")
        print(f"gain_chain_db_code{c} = {chain_gains[c]:.3f}")
    print(f"gain_err_db = {error:.4f}")
    print(f"gain_err_code = {code}")
    print(f"model_f_low_khz = {model_low / 1e3:.2f}")
    print(f"chain_f_low_khz = {chain_low / 1e3:.2f}")
    print(f"model_f_high_mhz = {model_high / 1e6:.3f}")
    print(f"chain_f_high_mhz = {chain_high / 1e6:.3f}")
    print(f"model_out_cm_v = {model_cm:.4f}")
    print(f"chain_out_cm_v = {0.5 * (outp + outn):.4f}")
    print(f"model_vn_in_nv = {model_vn * 1e9:.3f}")
    print(f"chain_vn_in_nv = {chain_vn * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR") or sys.argv[1]).resolve())
    except (MeasureError, KeyError, OSError, ValueError) as error:
        sys.exit(f"model bench: {error}")
