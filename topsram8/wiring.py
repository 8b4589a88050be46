"""Wire capacitance of the drawn column's extraction beside the estimates it replaces."""

import importlib.util
import re
import sys
from collections import defaultdict
from pathlib import Path

from .ngspice import EXTRACTED

NETS = ["RBL", "SL", "WBL", "WBLB"]
ARRAYS = Path(__file__).resolve().parent.parent / "spice/arrays.py"


def schematic_loads(path=ARRAYS):
    """Each net's loads in a schematic column, as spice/arrays.py writes them, with the couplings
    across its edges."""
    spec = importlib.util.spec_from_file_location("arrays", path)
    arrays = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(arrays)
    loads = defaultdict(dict)
    for (first, second), value in arrays.WIRES.items():
        loads[first][second] = value
        if second != "VSS":
            loads[second][first] = value
    loads["RBL"] |= {"RBL_L": arrays.EDGE["RBL"], "RBL_R": arrays.EDGE["RBL"], "WBL_R": arrays.EDGE["WBL"]}
    loads["WBL"]["RBL_L"] = arrays.EDGE["WBL"]
    return loads


PREFIXES = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


def femtofarads(text):
    match = re.fullmatch(r"([-+\d.eE]+)([afpnu]?)F?", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    value = float(match[1])
    return value * PREFIXES[match[2].lower()] if match[2] else value * 1e15


def couplings(netlist, subckt="column"):
    """Capacitance between each pair of nets of one subcircuit, in fF, by upper-case net name."""
    pairs, inside, found = defaultdict(float), False, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
            found |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC":
            if len(words) < 4:
                raise ValueError(f"{netlist}: unreadable capacitor line: {line}")
            first, second = sorted((words[1].upper(), words[2].upper()))
            pairs[(first, second)] += femtofarads(words[3])
    if not found:
        raise ValueError(f"{netlist}: no subcircuit {subckt}")
    return dict(pairs)


def net_table(pairs, net, smallest=0.3):
    """Total capacitance of a net and its couplings of at least `smallest` fF, largest first."""
    net = net.upper()
    mine = {(b if a == net else a): value for (a, b), value in pairs.items() if net in (a, b)}
    if not mine:
        raise ValueError(f"no capacitance on {net}")
    total = sum(mine.values())
    return total, sorted(((other, value) for other, value in mine.items() if value >= smallest),
                         key=lambda item: -item[1])


def report(netlist):
    pairs = couplings(netlist)
    loads = schematic_loads()
    lines, figures = [], {}
    for net in NETS:
        total, parts = net_table(pairs, net)
        estimate = loads[net]
        figures[f"{net.lower()}_ff"] = total
        lines.append(f"wiring: {net} {total:.1f} fF extracted, {sum(estimate.values()):.1f} fF in a schematic column")
        for other, value in parts:
            lines.append(f"wiring:   to {other} {value:.2f} fF (schematic {estimate.get(other, 0):g} fF)")
    return lines, figures


def main(argv=None):
    netlist = (argv or sys.argv[1:] or [EXTRACTED])[0]
    lines, figures = report(netlist)
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.3g}")


if __name__ == "__main__":
    main()
