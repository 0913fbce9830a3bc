#!/usr/bin/env python3
"""Run a bench deck at a corner of our own choosing (crossings, sf, fs), outside the sign-off."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ["nakiva_stage", "nakiva_order", "nakiva_att", "nakiva_buf", "nakiva_ls", "nakiva_bias"]


def deck_text(path, seen=()):
    """The deck with the project's own .include files read in."""
    text = path.read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith(".inc"):
            other = Path(words[1].strip("'\"").replace("$ROOT", str(ROOT)))
            other = other if other.is_absolute() else path.parent / other
            if other.exists() and ROOT in other.resolve().parents and other not in seen:
                text += "\n" + deck_text(other, (*seen, path))
    return text


def header(args, used, included):
    lines = [
        f".lib {MODELS}/models/cornerMOShv.lib mos_{args.process}",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{args.process}",
        f".lib {MODELS}/models/cornerRES.lib res_{args.res}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{args.cap}",
        f".temp {args.temp}",
        f".param vdd={args.vdd} vddl={args.vddl}",
    ]
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines.append(f".include {stdcells}")
    netlists = dict(pair.split("=", 1) for pair in args.netlist)
    for cell in CELLS:
        if cell not in used:
            continue
        netlist = Path(netlists.get(cell, ROOT / "build/xschem" / f"{cell}.spice")).resolve()
        if netlist.exists() and str(netlist) not in included:
            lines.append(f".include {netlist}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--vddl", type=float, default=1.2)
    parser.add_argument("--res", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--cap", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, repeatable")
    parser.add_argument("--netlist", action="append", default=[],
                        help="CELL=PATH, a netlist in place of the cell's schematic, such as an extraction")
    parser.add_argument("--folder", required=True, help="run folder, one per worker")
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.read_text().splitlines()
    body = "\n".join(line.replace("$ROOT", str(ROOT)) for line in lines[1:])
    text = deck_text(deck)
    used = {cell for cell in CELLS if cell in text.lower()}
    included = {str(Path(words[1].strip("'\"").replace("$ROOT", str(ROOT))).resolve())
                for words in (line.split() for line in text.splitlines())
                if len(words) > 1 and words[0].lower().startswith(".inc")}
    # the last .param wins, as in the sign-off, so the options come after the deck's defaults
    extra = "".join(f".param {pair}\n" for pair in args.param)
    (folder / "run.sp").write_text(f"{lines[0]}\n{header(args, used, included)}\n{body}\n{extra}.end\n")

    # kit device models and one thread a run
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if done.returncode or bad:
        sys.stderr.write(f"ngspice failed in {folder}: {bad[:2] or done.returncode}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
