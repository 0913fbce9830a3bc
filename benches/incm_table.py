#!/usr/bin/env python3
"""The chain's rows at both ends of the input common-mode range, from the runs of `make incm`."""

import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hd3_post import level_error
from measure import MeasureError, figures_of

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/nakiva.limits.toml"

# the rows judged here, each with its column's heading and digits
ROWS = (
    ("gain_line", "gain line (dB)", 3),
    ("cm_shift", "CM shift (mV)", 2),
    ("bw_high", "upper -3 dB (MHz)", 3),
    ("bw_low", "lower -3 dB (kHz)", 1),
    ("hd3", "HD3 (dBc)", 2),
)
RUN_NAME = re.compile(r"(.+?)(?:_code_([0-9.]+))?_incm_([0-9.]+)")


def limits(path=LIMITS):
    """The corners, and {row: (bench, figure, 'min' or 'max', limit, unit, codes)} of ROWS, from the locked limits."""
    data = tomllib.loads(Path(path).read_text())
    corners = [corner["name"] for corner in data.get("corner", [])]
    found = {}
    for spec in data.get("spec", []):
        if spec.get("name") in dict((row, 0) for row, _, _ in ROWS) and "samples" not in spec:
            bench, figure = spec["figure"].split(".")
            side = "max" if "max" in spec else "min"
            codes = tuple(int(code) for code in spec.get("at", {}).get("code", []))
            found[spec["name"]] = (bench, figure, side, float(spec[side]), spec.get("unit", ""), codes)
    missing = [row for row, _, _ in ROWS if row not in found]
    if missing or not corners:
        raise MeasureError(f"{path} lacks the rows {missing} or its corners")
    return corners, found


def runs(top, bench):
    """{(corner, incm, code or None): figures} of one bench's runs under top/spec."""
    found = {}
    for folder in (Path(top) / "spec" / bench).glob("*"):
        name = RUN_NAME.fullmatch(folder.name)
        if not name:
            raise MeasureError(f"{folder} is not named CORNER[_code_CODE]_incm_LEVEL")
        code = None if name[2] is None else round(float(name[2]))
        found[(name[1], round(float(name[3]), 3), code)] = figures_of(folder / "post.log")
    return found


def meets(value, side, limit):
    return value <= limit if side == "max" else value >= limit


def worst(values, side):
    """The (value, where) that lies furthest toward the limit's wrong side."""
    if not values:
        raise MeasureError("no values")
    pick = max if side == "max" else min
    return pick(values, key=lambda entry: entry[0])


def table(top, levels, limits_path=LIMITS):
    """Markdown tables of the runs under top (chain/ for ac and cm, hd3/ for hd3) at each
    input common mode in levels: every corner and level, then each row's worst. Returns the
    text and the list of what failed or missed."""
    corners, rows = limits(limits_path)
    found = {bench: runs(Path(top) / ("hd3" if bench == "hd3" else "chain"), bench)
             for bench in {bench for bench, *_ in rows.values()}}
    columns = []
    for row, heading, digits in ROWS:
        bench, figure, side, limit, unit, codes = rows[row]
        for code in codes or (None,):
            label = heading if code is None else heading.replace(" (", f", code {code} (")
            columns.append((row, label, digits, bench, figure, side, limit, code))

    lines = ["| corner | input CM (V) | " + " | ".join(column[1] for column in columns) + " |",
             "|---|---|" + "---|" * len(columns),
             "| limit | | " + " | ".join(f"{'at most' if column[5] == 'max' else 'at least'} {column[6]:g}"
                                        for column in columns) + " |"]
    problems, values = [], {column[1]: [] for column in columns}
    for corner in corners:
        for level in levels:
            cells = []
            for row, label, digits, bench, figure, side, limit, code in columns:
                figures = found[bench].get((corner, round(level, 3), code))
                where = f"{corner}, {level:g} V" + ("" if code is None else f", code {code}")
                if figures is None or figure not in figures:
                    problems.append(f"{row} at {where}: no figure")
                    cells.append("failed")
                    continue
                if bench == "hd3" and ("vout_vpp" not in figures or level_error(figures["vout_vpp"])):
                    problems.append(f"{row} at {where}: output off its level")
                    cells.append("failed, off level")
                    continue
                number = figures[figure]
                values[label].append((number, where))
                cell = f"{number:.{digits}f}"
                if not meets(number, side, limit):
                    problems.append(f"{row} at {where}: {cell} against {limit:g}")
                    cell += " (missed)"
                cells.append(cell)
            lines.append(f"| {corner} | {level:g} | " + " | ".join(cells) + " |")

    lines += ["", "| row | figure | limit | worst | at | status |", "|---|---|---|---|---|---|"]
    for row, label, digits, bench, figure, side, limit, code in columns:
        name = row if code is None else f"{row}, code {code}"
        bound = f"{'at most' if side == 'max' else 'at least'} {limit:g} {rows[row][4]}".strip()
        if not values[label]:
            lines.append(f"| {name} | {bench}.{figure} | {bound} | | | failed |")
            continue
        number, where = worst(values[label], side)
        expected = len(corners) * len(levels)
        status = "met" if meets(number, side, limit) else "missed"
        if len(values[label]) < expected:
            status += f", {expected - len(values[label])} runs failed"
        lines.append(f"| {name} | {bench}.{figure} | {bound} | {number:.{digits}f} | {where} | {status} |")
    return "\n".join(lines), problems


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: incm_table.py TOP LEVEL,LEVEL")
    try:
        levels = [float(level) for level in sys.argv[2].split(",")]
        text, problems = table(sys.argv[1], levels)
    except (MeasureError, ValueError, KeyError, OSError) as error:
        sys.exit(f"incm_table: {error}")
    print(text)
    if problems:
        shown = "; ".join(problems[:4]) + (f"; and {len(problems) - 4} more" if len(problems) > 4 else "")
        sys.exit(f"incm_table: {shown}")


if __name__ == "__main__":
    main()
