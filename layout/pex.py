#!/usr/bin/env python3
"""The stage's simulation netlist from Magic's flat extraction.

    pex.py RAW SCHEMATIC OUT    (RAW from layout/extract.tcl, SCHEMATIC for the port order)
"""

import re
import sys
from pathlib import Path

CELL = "nakiva_stage"
MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")
JUNCTION = ("as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PexError(Exception):
    pass


def number(text):
    """A SPICE number, with its scale letter (m is milli)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise PexError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def joined(text):
    """The netlist's lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise PexError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def ports(text, cell=CELL):
    """The port list of a subcircuit."""
    for line in joined(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise PexError(f"no subcircuit {cell}")


def merge(devices):
    """One kit transistor of m units for each set of units with the same nets, model and size.

    Where units share a diffusion, Magic gives its area to one of them and zero to the other,
    so each net's area and perimeter are summed over the set and spread evenly over its units.
    """
    sets = {}
    for words in devices:
        name, drain, gate, source, bulk, model = words[:6]
        params = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if not value:
                raise PexError(f"{name}: '{word}' is not key=value")
            params[key.lower()] = value
        missing = [key for key in JUNCTION + ("w", "l") if key not in params]
        if missing:
            raise PexError(f"{name}: no {', '.join(missing)}")
        units = int(number(params.pop("m", "1")))
        size = tuple(sorted((key, number(value)) for key, value in params.items() if key not in JUNCTION))
        key = (model, gate, bulk, frozenset((drain, source)), size)
        entry = sets.setdefault(key, {"name": name, "drain": drain, "source": source, "units": 0,
                                      "area": {}, "perimeter": {}, "size": size})
        entry["units"] += units
        for net, area, perimeter in ((drain, params["ad"], params["pd"]), (source, params["as"], params["ps"])):
            entry["area"][net] = entry["area"].get(net, 0.0) + units * number(area)
            entry["perimeter"][net] = entry["perimeter"].get(net, 0.0) + units * number(perimeter)
    lines = []
    for (model, gate, bulk, _, size), entry in sets.items():
        drain, source, units = entry["drain"], entry["source"], entry["units"]
        # a unit whose drain and source are one net carries the net's area on both sides
        share = 2 if drain == source else 1
        values = {
            "ad": entry["area"][drain] / units / share, "pd": entry["perimeter"][drain] / units / share,
            "as": entry["area"][source] / units / share, "ps": entry["perimeter"][source] / units / share,
        }
        text = " ".join(f"{key}={value:.6g}" for key, value in list(size) + list(values.items()))
        # the overlap capacitance is in the extraction now
        lines.append(f"{entry['name']} {drain} {gate} {source} {bulk} {model} {text} m={units} pre_layout=0")
    return lines


def convert(raw, schematic, cell=CELL):
    """The simulation netlist's text from Magic's netlist and the schematic's."""
    order = ports(schematic, cell)
    devices, others, inside, seen = [], [], False, False
    for line in joined(raw):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != cell:
                raise PexError(f"a subcircuit {words[1]} in the extraction, where one flat {cell} was expected")
            if sorted(words[2:]) != sorted(order):
                raise PexError(f"the extraction's ports {words[2:]} are not the schematic's {order}")
            inside = seen = True
        elif head == ".ends":
            inside = False
        elif head == ".end":
            continue
        elif not inside:
            raise PexError(f"'{line}' outside the subcircuit")
        elif head.startswith("x") and len(words) >= 6 and MOS.match(words[5]):
            devices.append(words)
        elif head.startswith("x") or head.startswith("c"):
            others.append(line)
        else:
            raise PexError(f"'{line}' is neither a device nor a capacitor")
    if not seen or not devices:
        raise PexError(f"no transistors of {cell} in the extraction")
    body = merge(devices)
    head = [f"* {cell}: Magic's flat extraction, capacitance only, with the units of each transistor set",
            "* joined into one kit transistor of m units; written by layout/pex.py from layout/extract.tcl's output",
            f".subckt {cell} {' '.join(order)}"]
    return "\n".join(head + body + others + [".ends", ""])


def main(raw, schematic, out):
    try:
        text = convert(Path(raw).read_text(), Path(schematic).read_text())
    except (OSError, PexError) as error:
        sys.exit(f"pex: {error}")
    Path(out).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
