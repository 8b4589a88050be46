"""Writes benches/droop.sp and benches/leakage.sp."""

import re
from pathlib import Path

from .bench import cell_nodes, right_driver
from .ngspice import cells
from .stimulus import Cycle, edge_ns, testbench

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
PERIOD_NS = 10
TRIM = 7
ROWS = 16
COLUMNS = 16
GROUPS = 4

# Gear at reltol 1e-4, since both figures are judged as analog values.
# KLU is set here because the configuration's common options leave it out.
OPTIONS = "method=gear reltol=1e-4 klu"

COLUMN = 15
GROUP = COLUMN % GROUPS
BIT = COLUMN // GROUPS
ROW = 5
WRITE_ROW = 9
# the one cell of column 15 that holds 1, read while the right-hand neighbour's WBL falls
HIGH_ROW = 6
NEIGHBOUR_GROUP = (COLUMN + 1) % GROUPS
BITLINE = f"xdut.xcore.rbl{COLUMN}"
STEP_NS = 0.1
LEAKAGE_STOP_NS = 150
PERIPHERY_LEVELS = ["registers", "read_periphery", "write_periphery"]
# the slice holds its flip-flops itself
SLICE_LEVELS = ["slicecore", "read_periphery", "write_periphery", "slice"]
MACRO_LEVELS = ["schematic_column", "core"] + PERIPHERY_LEVELS + ["topsram8"]
LEAKAGE_WINDOWS_NS = {"na_per_bit_early": (60, 100), "na_per_bit": (100, 150)}


def word(row, group):
    return GROUPS * row + group


# The right-hand neighbour's WBL rises in cycles 5 and 10 and falls in the two cases beside it.
DROOP_CYCLES = [
    Cycle(),
    Cycle(read=word(ROW, 0)),
    Cycle(read=word(ROW, 0)),
    Cycle(read=word(ROW, 0)),
    Cycle(read=word(ROW, 0)),
    Cycle(read=word(ROW, GROUP), write=(word(WRITE_ROW, NEIGHBOUR_GROUP), 0xF)),
    Cycle(read=word(ROW, 0)),
    Cycle(read=word(ROW, 0), write=(word(WRITE_ROW, GROUP), 0xF)),
    Cycle(read=word(ROW, 0), write=(word(WRITE_ROW, GROUP), 0x0)),
    Cycle(read=word(ROW, 0), write=(word(WRITE_ROW, NEIGHBOUR_GROUP), 0x0)),
    Cycle(read=word(ROW, 0), write=(word(WRITE_ROW, NEIGHBOUR_GROUP), 0xF)),
    Cycle(read=word(HIGH_ROW, GROUP), write=(word(WRITE_ROW, NEIGHBOUR_GROUP), 0x0)),
    Cycle(),
]
DROOP_CASES = {"steady": (2, 3, 4), "standby": (1,), "column": (6,), "write": (8,), "neighbour": (9,),
               "stay_high": (11,)}


def selects_column(cycle):
    return cycle.read is not None and cycle.read % GROUPS == GROUP


def falls(cycles, index, group):
    """Whether the write of cycle `index` takes WBL of column 15's bit in `group` from 1 to 0."""
    write = cycles[index].write
    earlier = [cycle.write for cycle in cycles[:index] if cycle.write and cycle.write[0] % GROUPS == group]
    return (bool(write) and write[0] % GROUPS == group and bool(earlier)
            and bool((earlier[-1][1] >> BIT) & 1) and not (write[1] >> BIT) & 1)


def check_cases(cycles, cases):
    """Raises unless each case is a run of reads set up as its name says: every case but stay_high
    leaves the column unselected, and stay_high reads its one cell that holds 1."""
    names = {"steady", "standby", "column", "write", "neighbour", "stay_high"}
    if set(cases) != names:
        raise ValueError(f"cases must be {', '.join(sorted(names))}, not {sorted(cases)}")
    for name, indices in cases.items():
        if not indices or list(indices) != list(range(indices[0], indices[0] + len(indices))):
            raise ValueError(f"case {name} needs consecutive cycles, not {indices}")
        if indices[0] < 1 or indices[-1] >= len(cycles):
            raise ValueError(f"case {name} lies outside the cycles or has no cycle before it")
        for index in indices:
            if cycles[index].read is None or selects_column(cycles[index]) != (name == "stay_high"):
                raise ValueError(f"case {name}: cycle {index} reads column {COLUMN} "
                                 + ("unselected" if name == "stay_high" else "selected"))

    def before(name):
        return cycles[cases[name][0] - 1]

    if before("standby").read is not None:
        raise ValueError("the standby case must follow a cycle with RE low")
    if not selects_column(before("column")):
        raise ValueError(f"the column case must follow a read of column {COLUMN}")
    for index in cases["steady"]:
        if cycles[index - 1].read != cycles[index].read:
            raise ValueError("steady reads must repeat the address of the cycle before")

    index = cases["write"][0]
    write = cycles[index].write
    if not write or write[0] % GROUPS != GROUP or write[0] // GROUPS == cycles[index].read // GROUPS:
        raise ValueError(f"the write case must write group {GROUP} on a row other than the one read")
    if not falls(cycles, index, GROUP):
        raise ValueError(f"the write case must take WBL{COLUMN} from 1 to 0")
    for name in ("neighbour", "stay_high"):
        if not all(falls(cycles, index, NEIGHBOUR_GROUP) for index in cases[name]):
            raise ValueError(f"the {name} case must take WBL{COLUMN + 1} from 1 to 0")
    for index in cases["stay_high"]:
        if cycles[index].read // GROUPS != HIGH_ROW:
            raise ValueError(f"the stay_high case must read row {HIGH_ROW}, whose cell holds 1")
        if any(cycle.write and cycle.write[0] == word(HIGH_ROW, GROUP) for cycle in cycles[:index]):
            raise ValueError(f"no write may change row {HIGH_ROW} of column {COLUMN} before the stay_high case")


def follow_supply(text):
    """Replaces the unit levels of a testbench written at vdd = 1 by {vdd}, so that the deck follows the corner."""

    def levels(match):
        words = match[2].split()
        if len(words) % 2 or any(level not in ("0", "1") for level in words[1::2]):
            raise ValueError(f"level other than 0 or 1 in: {match[0]}")
        for index in range(1, len(words), 2):
            words[index] = "{vdd}" if words[index] == "1" else "0"
        return f"{match[1]}({' '.join(words)})"

    lines = []
    for line in text.split("\n"):
        if re.match(r"V\w+ \w+ 0 ", line):
            if pulses := re.fullmatch(r"(V\w+ \w+ 0 PWL)\((.*)\)", line):
                line = levels(pulses)
            elif line.endswith(" 1"):
                line = line[:-1] + "{vdd}"
            else:
                raise ValueError(f"source other than a supply or PWL: {line}")
        elif line.startswith(".ic "):
            if not re.fullmatch(r"\.ic v\([\w.]+\)=[01]", line):
                raise ValueError(f"initial value other than 0 or 1: {line}")
            line = line[:-1] + "{vdd}" if line.endswith("1") else line
        lines.append(line)
    return "\n".join(lines)


def header(title, levels):
    lines = [f"* {title} (generated by topsram8/decks.py)", "",
             "* models, leaf cells and the drawn column's schematic for runs by hand; signoff replaces them",
             "* by its own, the drawn column by its extraction",
             f".lib {MODELS}"]
    lines += [f".include ../build/netlist/{cell}.spice" for cell in cells()]
    lines.append(".include ../spice/column.spice")
    lines += [f".include ../spice/{level}.spice" for level in levels]
    return "\n".join(lines + [".param vdd=1.2", "", ""])


def window_ns(indices):
    return edge_ns(indices[0], PERIOD_NS), edge_ns(indices[-1] + 1, PERIOD_NS)


def droop_control(cases, supply, bitline, stop_ns):
    """Largest fall of the bitline below its supply in each case's cycles, in mV, and the worst of them."""
    lines = [".control", f"option {OPTIONS}",
             f"tran {STEP_NS}n {stop_ns:g}n 0 {STEP_NS}n", "",
             "* fall below the supply in each case",
             f"let fall = v({supply}) - v({bitline})"]
    for name, indices in cases.items():
        start, stop = window_ns(indices)
        lines.append(f"meas tran fall_{name} max fall from={start:g}n to={stop:g}n")
    lines += ["", "* worst case", f"let cases = vector({len(cases)})"]
    for index, name in enumerate(cases):
        lines += [f"let droop_{name}_mv = 1000 * fall_{name}", f"let cases[{index}] = droop_{name}_mv"]
    lines += ["let droop_mv = vecmax(cases)",
              "print " + " ".join(f"droop_{name}_mv" for name in cases) + " droop_mv", "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_control(source, windows, stop_ns, bits):
    """Mean supply current in each window, in nA a bit; a source that delivers current reads negative."""
    lines = [".control", f"option {OPTIONS}", f"tran 0.25n {stop_ns:g}n 0 0.25n", ""]
    for name, (start, stop) in windows.items():
        lines += [f"meas tran supply_{name} avg i({source}) from={start:g}n to={stop:g}n",
                  f"let {name} = -1e9 * supply_{name} / {bits}"]
    lines += ["print " + " ".join(windows), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def droop_deck():
    check_cases(DROOP_CYCLES, DROOP_CASES)
    initial = right_driver(1)
    for row in range(ROWS):
        initial |= cell_nodes(COLUMN, row, int(row == HIGH_ROW), 1)
    body = testbench(DROOP_CYCLES, PERIOD_NS, TRIM, 1, "slice", ["v(VDD)", f"v({BITLINE})"], initial)
    stop = edge_ns(len(DROOP_CYCLES) - 1, PERIOD_NS)
    text = header(f"Unselected read-bitline droop, slice at TRIM {TRIM}",
                  SLICE_LEVELS)
    return text + follow_supply(body) + droop_control(DROOP_CASES, "VDD", BITLINE, stop)


def checkerboard():
    initial = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            initial |= cell_nodes(column, row, (row + column) % 2, 1)
    return initial


def leakage_deck():
    # Two idle edges load RE and WE low into the registers, and then the clock stops low,
    # so that only standby leakage flows and no register is left in its power-up state.
    cycles = [Cycle(), Cycle()]
    body = testbench(cycles, PERIOD_NS, TRIM, 1, "topsram8", ["i(VDD)"], checkerboard())
    text = header("Standby leakage, whole macro, checkerboard", MACRO_LEVELS)
    return text + follow_supply(body) + leakage_control("VDD", LEAKAGE_WINDOWS_NS, LEAKAGE_STOP_NS, ROWS * COLUMNS)


def main():
    (ROOT / "benches").mkdir(exist_ok=True)
    (ROOT / "benches/droop.sp").write_text(droop_deck())
    (ROOT / "benches/leakage.sp").write_text(leakage_deck())


if __name__ == "__main__":
    main()
