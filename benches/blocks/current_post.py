#!/usr/bin/env python3
"""Supply current of each block of the chain at codes 0 and 27, from the current bench's rows."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cm_post import RAIL_MV, rail_miss_mv  # noqa: E402
from measure import MeasureError, figures_of, run_or_table  # noqa: E402
from noise_post import operating_point  # noqa: E402

CODES = (0, 27)
# the columns of a supplyrow after its code, in the deck's order
COLUMNS = ("total", "vddl_total", "bias", "ls", "o1", "s1", "a1", "o2", "s2", "a2", "o3", "s3", "buf", "iref", "ls_vddl")
VDD_BRANCHES = COLUMNS[2:-1]
SUM_TOLERANCE = 1e-3

# the supply budget of the architecture (section Budgets), in uA, and the blocks that each item holds
BUDGET = (
    ("stages", 3 * 84, ("s1", "s2", "s3")),
    ("attenuators", 2 * 70, ("a1", "a2")),
    ("buffer", 130, ("buf",)),
    ("bias, replicas and shifters", 80, ("bias", "ls", "o1", "o2", "o3")),
    ("IREF", 10, ("iref",)),
)
BUDGET_TOTAL = 650

LABELS = {
    "s1": "S1", "s2": "S2", "s3": "S3", "o1": "S1's order cell", "o2": "S2's order cell", "o3": "S3's order cell",
    "a1": "A1", "a2": "A2", "buf": "buffer", "bias": "bias cell", "ls": "20 level shifters",
    "iref": "IREF, from outside the IP",
}


def rows(text, tag, width):
    """{code: values} of the lines 'tag code value ...' for codes 0 and 27, each once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        try:
            code, values = int(words[1]), [float(word) for word in words[2:]]
        except (ValueError, IndexError):
            raise MeasureError(f"garbled {tag} line: {line[:80]!r}") from None
        if len(values) != width or code in found or code not in CODES:
            raise MeasureError(f"bad {tag} line for code {code}")
        found[code] = values
    if sorted(found) != list(CODES):
        raise MeasureError(f"{tag} rows for codes {sorted(found)}, not {list(CODES)}")
    return found


def currents(text):
    """{code: {column: current in A}}; fails when the branches miss the VDD source's current."""
    found = {code: dict(zip(COLUMNS, values)) for code, values in rows(text, "supplyrow", len(COLUMNS)).items()}
    for code, branch in found.items():
        total = branch["total"]
        if not total > 0:
            raise MeasureError(f"code {code}: the VDD source gives {total} A")
        apart = sum(branch[name] for name in VDD_BRANCHES) / total - 1
        if abs(apart) > SUM_TOLERANCE:
            raise MeasureError(f"code {code}: the blocks sum to {apart:+.3%} of the VDD source's current")
    return found


def main(folder):
    operating_point(folder / "run.log")
    text = (folder / "run.log").read_text(errors="replace")
    found = currents(text)
    shifters = rows(text, "lsrow", 41)

    for code in CODES:
        branch = found[code]
        for name in VDD_BRANCHES:
            print(f"idd_{name}_code{code}_ua = {branch[name] * 1e6:.3f}")
        branches = sum(branch[name] for name in VDD_BRANCHES)
        print(f"idd_sum_code{code}_ua = {branches * 1e6:.3f}")
        print(f"idd_total_code{code}_ua = {branch['total'] * 1e6:.3f}")
        print(f"idd_sum_error_code{code}_pct = {100 * (branches / branch['total'] - 1):.5f}")
        print(f"iddl_ls_code{code}_ua = {branch['ls_vddl'] * 1e6:.4f}")
        print(f"iddl_total_code{code}_ua = {branch['vddl_total'] * 1e6:.4f}")

    miss = max(rail_miss_mv(levels[1:], levels[0]) for levels in shifters.values())
    print(f"shifter_rail_miss_mv = {miss:.3f}")
    if miss > RAIL_MV:
        raise MeasureError(f"a level shifter output sits {miss:.0f} mV off its rail")


def table(top):
    """Markdown tables of the tt run that `make current` left under top: each block, then the
    budget's items. A run without all its figures is an error."""
    log = Path(top) / "spec/current/tt/post.log"
    found = figures_of(log)
    names = [f"idd_{name}_code{code}_ua" for code in CODES for name in (*VDD_BRANCHES, "sum", "total")]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{log} lacks {', '.join(missing[:3])}")

    def current(name, code):
        return found[f"idd_{name}_code{code}_ua"]

    lines = ["| block | code 0 (uA) | code 27 (uA) |", "|---|---|---|"]
    for name in ("s1", "s2", "s3", "o1", "o2", "o3", "a1", "a2", "buf", "bias", "ls", "iref"):
        lines.append(f"| {LABELS[name]} | {current(name, 0):.1f} | {current(name, 27):.1f} |")
    lines.append(f"| sum of the branches | {current('sum', 0):.1f} | {current('sum', 27):.1f} |")
    lines.append(f"| VDD source | {current('total', 0):.1f} | {current('total', 27):.1f} |")

    lines += ["", "| budget item | blocks | budget (uA) | code 0 (uA) | code 27 (uA) |", "|---|---|---|---|---|"]
    for item, budget, blocks in BUDGET:
        cells = [sum(current(name, code) for name in blocks) for code in CODES]
        held = ", ".join(LABELS[name] for name in blocks)
        lines.append(f"| {item} | {held} | {budget} | {cells[0]:.1f} | {cells[1]:.1f} |")
    lines.append(f"| in all | | {BUDGET_TOTAL} | {current('total', 0):.1f} | {current('total', 27):.1f} |")
    print("\n".join(lines))


if __name__ == "__main__":
    run_or_table(main, table, "current_post")
