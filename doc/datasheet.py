#!/usr/bin/env python3
"""Fills the datasheet's tables and draws its plots from the sign-off's own outputs.

doc/datasheet_source.md holds the text, with a {{name}} where each table goes. The tables
and plots come from the run folders of `signoff run signoff/nakiva.toml` (spec/values.csv
and each bench run's log and data), the code-step runs of `make codestep`, the tables of
`make incm` and `make current`, and the model's records of `make model-records`.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODES = 28
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(-?[\d.]+(?:[eE][-+]?\d+)?)\s*$")


def figures(log):
    """{name: value} from the 'name = number' lines of a run's log."""
    if not Path(log).exists():
        raise MeasureError(f"{log} is missing")
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise MeasureError(f"{log} prints no figure")
    return found


def bench_runs(top, bench):
    """{run folder name: figures} of one bench under a sign-off's spec folder."""
    runs = {}
    for folder in sorted((Path(top) / "spec" / bench).glob("*")):
        # a deck prints into run.log and its script into post.log; a command into command.log
        logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
        found = {}
        for log in logs:
            try:
                found.update(figures(log))
            except MeasureError:
                if log.name != "run.log":
                    raise
        if found:
            runs[folder.name] = found
    if not runs:
        raise MeasureError(f"no run of bench {bench} under {top}")
    return runs


def corner_runs(top, bench):
    runs = bench_runs(top, bench)
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise MeasureError(f"bench {bench} has no run at {', '.join(missing)}")
    return {corner: runs[corner] for corner in CORNERS}


def spread(values):
    """Least, typical (tt, the first) and greatest of one figure over the corners."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return min(values), values[0], max(values)


def value(runs, corner, name):
    try:
        return runs[corner][name]
    except KeyError:
        raise MeasureError(f"no figure {name} at {corner}") from None


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def rows_of_values(top):
    """Each sign-off row's least, tt and greatest figure from spec/values.csv."""
    path = Path(top) / "spec/values.csv"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                found.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["unit"],
                                                            record["netlist"]))
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: garbled record {record}") from None
    return found


# what each row's figure simulates, in the project's terms: the sign-off calls the chain's
# netlists "configured" (each cell's extraction, set in the configuration), and so the
# command benches' too
SOURCES = {
    "model_gain": "model against the chain (every analog cell extracted)",
    "logic_bench": "decoder RTL and model, Icarus",
    "logic_reset": "decoder RTL, Icarus",
    "flow_violations": "decoder through the kit's OpenROAD flow",
    "flow_setup_slack": "decoder through the kit's OpenROAD flow",
    "flow_hold_slack": "decoder through the kit's OpenROAD flow",
}


def source(row, netlist):
    """What a row's figure simulates: its entry in SOURCES, the chain for the sign-off's
    "configured", and the sign-off's own word otherwise."""
    if row in SOURCES:
        return SOURCES[row]
    return "every analog cell extracted" if netlist == "configured" else netlist


def summary(top):
    rows = []
    for row, records in rows_of_values(top).items():
        values = [number for _, number, _, _ in records]
        typical = next((number for where, number, _, _ in records if where == "tt"), None)
        least, greatest = min(values), max(values)
        rows.append([row, f"{least:.4g}", "" if typical is None else f"{typical:.4g}", f"{greatest:.4g}",
                     records[0][2], f"{len(records)} runs", source(row, records[0][3])])
    return table(["row", "least", "tt", "greatest", "unit", "runs", "simulates"], rows)


def gain_table(top):
    runs = corner_runs(top, "ac")
    rows = []
    for code in range(CODES):
        name = f"gain_code{code:02d}_db"
        rows.append([code, f"{-6 + 3 * code}", *(f"{value(runs, corner, name):.2f}" for corner in CORNERS)])
    rows.append(["line error", "", *(f"{value(runs, corner, 'gain_line_err_db'):.3f}" for corner in CORNERS)])
    rows.append(["from -6 + 3k", "", *(f"{value(runs, corner, 'gain_abs_err_db'):.3f}" for corner in CORNERS)])
    return table(["code", "plan (dB)", *CORNERS], rows)


def edge_table(top):
    runs = corner_runs(top, "ac")
    rows = []
    for code in range(CODES):
        low = spread(value(runs, corner, f"f_low_code{code:02d}_khz") for corner in CORNERS)
        high = spread(value(runs, corner, f"f_high_code{code:02d}_mhz") for corner in CORNERS)
        rows.append([code, *(f"{number:.1f}" for number in low), *(f"{number:.2f}" for number in high)])
    return table(["code", "lower edge min (kHz)", "typ", "max", "upper edge min (MHz)", "typ", "max"], rows)


def corner_figure_table(top, bench, names):
    """One row a figure, one column a corner."""
    runs = corner_runs(top, bench)
    rows = []
    for name, label, digits in names:
        rows.append([label, *(f"{value(runs, corner, name):.{digits}f}" for corner in CORNERS)])
    return table(["figure", *CORNERS], rows)


def hd3_table(top):
    runs = bench_runs(top, "hd3")
    rows = []
    for code in (0, 27):
        cells = []
        for corner in CORNERS:
            key = next((name for name in runs if at_code(name, corner, code)), None)
            if key is None:
                raise MeasureError(f"no hd3 run at {corner}, code {code}")
            cells.append(f"{runs[key]['hd3_dbc']:.1f}")
        rows.append([code, *cells])
    return table(["code", *CORNERS], rows)


def at_code(folder, corner, code):
    """Whether a run folder's name (CORNER_code_N, as the sign-off writes an at key) is that corner and code."""
    match = re.fullmatch(r"(\w+?)_code_(-?[\d.]+)", folder)
    return bool(match) and match[1] == corner and float(match[2]) == code


DRAWN = ["nakiva_stage", "nakiva_att", "nakiva_buf", "nakiva_bias", "nakiva_ls", "nakiva_order"]


def layout_table(top):
    """Each drawn cell's area and wiring from its own sign-off run, a folder beside the chain's."""
    rows = []
    for cell in DRAWN:
        path = Path(top).parent / cell / "report.json"
        if not path.exists():
            raise MeasureError(f"{path} is missing")
        try:
            report = json.loads(path.read_text())
            found = report["figures"]
            area, wiring = found[f"{cell}.area_um2"], found[f"{cell}.wiring_fF"]
            verdict = report["verdict"]
        except (ValueError, KeyError, TypeError):
            raise MeasureError(f"{path}: no area, wiring or verdict of {cell}") from None
        rows.append([cell, f"{float(area):,.0f}", f"{float(wiring):,.0f}", verdict])
    return table(["cell", "area (um2)", "wiring (fF)", "sign-off of its own configuration"], rows)


def model_table(top):
    names = [("gain_err_db", "model against transistors, largest gain difference (dB)", 3),
             ("model_f_low_khz", "lower edge, model (kHz)", 1), ("chain_f_low_khz", "lower edge, transistors (kHz)", 1),
             ("model_f_high_mhz", "upper edge, model (MHz)", 2), ("chain_f_high_mhz", "upper edge, transistors (MHz)", 2),
             ("model_out_cm_v", "output common mode, model (V)", 3), ("chain_out_cm_v", "output common mode, transistors (V)", 3),
             ("model_vn_in_nv", "input noise, model (nV/rtHz)", 2), ("chain_vn_in_nv", "input noise, transistors (nV/rtHz)", 2)]
    return corner_figure_table(top, "model", names)


def records_table(path):
    """Gain against input level at codes 0 and 27, from the model's records."""
    levels = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["model_level"]:
            levels.setdefault(int(words[1]), []).append((float(words[2]), float(words[3])))
    if sorted(levels) != [0, 27]:
        raise MeasureError(f"{path} has no level records at codes 0 and 27")
    rows = []
    for code, points in levels.items():
        small = points[0][1]
        for amplitude, gain in points[::5]:
            rows.append([code, f"{amplitude * 1e3:.4g}", f"{gain:.2f}", f"{gain - small:.2f}"])
    return table(["code", "input peak, differential (mV)", "gain (dB)", "compression (dB)"], rows)


def target_output(path, target):
    """The body of a make target's markdown output (its line naming the runs, and its tables)
    without the title. A missing file, one that names no run or holds no table, and one with a
    failed run all fail."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing; make {target} writes it")
    lines = path.read_text().strip().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise MeasureError(f"{path} has no title line")
    body = "\n".join(lines[1:]).strip()
    if not re.search(r"^From `signoff sim [^`]+`", body, re.MULTILINE):
        raise MeasureError(f"{path} names no run")
    if not re.search(r"^\|---", body, re.MULTILINE):
        raise MeasureError(f"{path} holds no table")
    if re.search(r"\bfailed\b", body):
        raise MeasureError(f"{path} holds a failed run")
    return body


def incm_table(path):
    """The chain's rows at both ends of the input common-mode range, from `make incm`."""
    body = target_output(path, "incm")
    if "| limit |" not in body:
        raise MeasureError(f"{path} gives no limits")
    return body


def current_table(path):
    """Each block's supply current against the budget, from `make current`."""
    body = target_output(path, "current")
    if "| VDD source |" not in body or "| in all |" not in body:
        raise MeasureError(f"{path} lacks the supply's total or the budget")
    return body


def plots(top, codestep, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = corner_runs(top, "ac")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        axis.plot(range(CODES), [value(runs, corner, f"gain_code{code:02d}_db") for code in range(CODES)],
                  marker=".", label=corner)
    axis.plot(range(CODES), [-6 + 3 * code for code in range(CODES)], "k:", label="-6 + 3k dB")
    axis.set(xlabel="code", ylabel="gain at 500 kHz (dB)", title="Gain against code (every analog cell extracted)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "datasheet_gain_code.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in (0, 9, 18, 27):
        freq, (gain,) = read_table(Path(top) / "spec/ac/tt" / f"ac_{code}.txt", 1)
        axis.semilogx(freq, gain, label=f"code {code}")
    axis.set(xlabel="frequency (Hz)", ylabel="gain (dB)", title="Frequency response at tt (every analog cell extracted)")
    axis.set_ylim(-40, 85)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "datasheet_response.png")
    plt.close(figure)

    if codestep is not None:
        folder = Path(codestep)
        time, columns = read_table(folder / "codestep_wave.txt", 8)
        figure, (top_axis, bottom_axis) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
        top_axis.plot(time * 1e6, columns[0], lw=0.6)
        top_axis.set(ylabel="OUT, differential (V)", title=f"Code step, {folder.name} (every analog cell extracted)")
        for index, node in enumerate(("S1", "S2", "S3", "OUT")):
            bottom_axis.plot(time * 1e6, columns[2 + index] - columns[2 + index][-1], lw=0.8, label=node)
        bottom_axis.set(xlabel="time (us)", ylabel="common mode from final (V)")
        bottom_axis.legend(fontsize=7)
        for axis in (top_axis, bottom_axis):
            axis.grid(True, alpha=0.3)
        figure.tight_layout()
        figure.savefig(out / "datasheet_codestep.png")
        plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", required=True, help="run folder of signoff run signoff/nakiva.toml")
    parser.add_argument("--run", required=True, help="words that name the sign-off run")
    parser.add_argument("--codestep", help="code-step results table (markdown) of make codestep")
    parser.add_argument("--codestep-run", help="one code-step run folder, for the transient plot")
    parser.add_argument("--incm", default=str(ROOT / "build/incm.md"), help="input common-mode tables of make incm")
    parser.add_argument("--current", default=str(ROOT / "build/current.md"), help="supply current tables of make current")
    parser.add_argument("--records", required=True, help="the model's records of make model-records")
    parser.add_argument("--source", default=str(ROOT / "doc/datasheet_source.md"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    args = parser.parse_args()

    top = Path(args.signoff)
    try:
        parts = {
            "run": args.run,
            "summary": summary(top),
            "gain": gain_table(top),
            "edges": edge_table(top),
            "cm": corner_figure_table(top, "cm", [("cm_s1_v", "S1 output (V)", 3), ("cm_s2_v", "S2 output (V)", 3),
                                                  ("cm_s3_v", "S3 output (V)", 3), ("cm_out_v", "OUT (V)", 3),
                                                  ("cm_shift_mv", "largest spread over the codes (mV)", 2)]),
            "noise": corner_figure_table(top, "noise", [("vn_in_nv", "input-referred at 500 kHz, code 27 (nV/rtHz)", 2)]),
            "hd3": hd3_table(top),
            "supply": corner_figure_table(top, "ramp", [("idd_min_ma", "least over the codes (mA)", 3),
                                                        ("idd_ma", "greatest over the codes (mA)", 3),
                                                        ("line_err_db", "code ramp, line error (dB)", 3)]),
            "incm": incm_table(args.incm),
            "current": current_table(args.current),
            "model": model_table(top),
            "layout": layout_table(top),
            "levels": records_table(args.records),
            "codestep": Path(args.codestep).read_text().strip() if args.codestep else "Not run for this datasheet.",
        }
        text = Path(args.source).read_text()
        for name, part in parts.items():
            text = text.replace("{{" + name + "}}", part)
        left = re.findall(r"\{\{(\w+)\}\}", text)
        if left:
            raise MeasureError(f"no table for {left}")
        plots(top, args.codestep_run, Path(args.out).parent)
    except (MeasureError, OSError) as error:
        sys.exit(f"datasheet: {error}")
    banner = ("<!-- Generated by `make datasheet` (doc/datasheet.py) from doc/datasheet_source.md and the "
              "runs named in it. Edit the source, not this file. -->\n\n")
    Path(args.out).write_text(banner + text)


if __name__ == "__main__":
    main()
