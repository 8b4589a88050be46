"""Strobe delay per code against the critical column's RBL trip time, on the slice."""

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .bench import cell_nodes, right_driver
from .ngspice import corner_header, cpu_seconds, includes, run
from .stimulus import Cycle, edge_ns, testbench

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/strobe"
DOC = ROOT / "doc/strobe.rst"

CORNERS = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.08}
TRIM_VDD = 1.0
TRIM_PERIOD_NS = 40
OWN_PERIOD_NS = 10
CODES = range(8)
STACKS = 200
SEED = 11
SIGMAS = 3

# Sparse, not KLU: KLU met a singular matrix in the operating point of the slice at ff, 0 C.
# Reltol 1e-4, since the steps are judged as times to a share of a percent.
OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"

# farthest cell of column 15: row 15, column address 3, data bit 3
WORD = 63
COLUMN = 15
NODES = {"rck": "xdut.xper.rck", "strobe": "xdut.xper.strobe", "rbl": "xdut.xcore.rbl15",
         "rwl": "xdut.xcore.rwl15", "dout": "dout3"}


def read_table(path):
    """Columns of a wrdata file with vector names, by name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: rows of unequal length")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which the signal crosses `level` in the given direction."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a crossing needs at least two points of time and value")
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        before, now = values[k - 1], values[k]
        if (before < level <= now) if rising else (before > level >= now):
            share = (level - before) / (now - before)
            found = times[k - 1] + share * (times[k] - times[k - 1])
            if found > after:
                return found
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g}")


def value_at(times, values, at):
    for k in range(1, len(times)):
        if times[k - 1] <= at <= times[k]:
            share = (at - times[k - 1]) / (times[k] - times[k - 1]) if times[k] > times[k - 1] else 0
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise ValueError(f"{at:.4g} s is outside the run")


def measure_read(table, start, stop, vdd, vtrip):
    """RCK to STROBE, RWL and RBL trip times of the read launched in [start, stop), in ns."""
    time = table["time"]
    rck = crossing(time, table[NODES["rck"]], vdd / 2, True, start)
    if rck >= stop:
        raise ValueError(f"RCK does not rise between {start:.4g} and {stop:.4g} s")
    strobe = crossing(time, table[NODES["strobe"]], vdd / 2, True, rck)
    rwl = crossing(time, table[NODES["rwl"]], vdd / 2, True, rck)
    try:
        trip = crossing(time, table[NODES["rbl"]], vtrip, False, rck)
    except ValueError:
        trip = math.inf
    if trip > stop:
        trip = math.inf
    level = value_at(time, table[NODES["dout"]], stop - 0.1e-9)
    return {"strobe_ns": (strobe - rck) * 1e9, "rwl_ns": (rwl - rck) * 1e9,
            "trip_ns": (trip - rck) * 1e9, "dout": int(level > vdd / 2)}


def step_ratios(delays):
    if len(delays) < 2 or any(delay <= 0 for delay in delays):
        raise ValueError("step ratios need two or more positive delays")
    return [later / earlier for earlier, later in zip(delays, delays[1:])]


def lowest_passing(delays, required):
    """Lowest code whose strobe comes after the required time, or None if no code does."""
    if not delays:
        raise ValueError("no strobe delays")
    return next((code for code, delay in enumerate(delays) if delay > required), None)


def slow_cell_trip(trip, rwl, sigma, sigmas=SIGMAS):
    """Trip time of a cell whose read current is `sigmas` sigma (relative) below the mean."""
    if not 0 <= sigma * sigmas < 1 or trip <= rwl:
        raise ValueError(f"no slow cell from trip {trip}, RWL {rwl} and sigma {sigma}")
    return rwl + (trip - rwl) / (1 - sigmas * sigma)


def relative_sigma(currents):
    if len(currents) < 2 or min(currents) <= 0:
        raise ValueError("the read-current sigma needs two or more positive currents")
    return statistics.stdev(currents) / statistics.mean(currents)


def vtrip_deck(process, vdd, temp):
    return (f"* sense stage trip point\n{corner_header(process, vdd, temp)}{includes()}"
            f"VDD VDD 0 {vdd}\nVIN IN 0 0\nXS IN 0 VDD SO VDD 0 sense\n"
            ".control\noption klu\n"
            f"dc VIN 0 {vdd} 1m\nmeas dc vtrip find v(in) when v(xs.sn)=v(in)\n"
            "echo vtrip_result $&vtrip\n.endc\n.end\n")


def stack_deck(process, vdd, temp):
    """Separate read stacks (M8 on RWL, M7 on QB) with their drain at VDD, one mismatch draw each."""
    lines = [f"* {STACKS} read stacks\n{corner_header(process, vdd, temp, seed=SEED)}",
             f"VDD VDD 0 {vdd}"]
    for k in range(STACKS):
        lines.append(f"VI{k} VDD D{k} 0")
        lines.append(f"XM8_{k} D{k} VDD S{k} 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1")
        lines.append(f"XM7_{k} S{k} VDD 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1")
    lines += [".control", "op", "echo stack_begin",
              *[f"print i(VI{k})" for k in range(STACKS)], "echo stack_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_stacks(log):
    values = []
    for line in log.splitlines():
        if line.strip().lower().startswith("i(vi"):
            values.append(float(line.split("=")[1]))
    if len(values) != STACKS:
        raise ValueError(f"expected {STACKS} stack currents, found {len(values)}")
    return values


def parse_vtrip(log):
    for line in log.splitlines():
        if line.startswith("vtrip_result"):
            return float(line.split()[1])
    raise ValueError("no trip point in the log")


def slice_deck(process, vdd, temp, period_ns, high=0.5):
    """Reads of a 0 in the farthest cell at each code, with a code change in an idle cycle."""
    cycles, codes = [Cycle()], [0]
    for code in CODES:
        cycles += [Cycle(read=WORD, expect=0), Cycle()]
        codes += [code, min(code + 1, 7)]
    initial = right_driver(vdd)
    for row in range(16):
        stored = 0 if row == 15 else 1
        initial |= cell_nodes(COLUMN, row, stored, vdd)
    saves = [f"v({node})" for node in NODES.values()]
    stop = edge_ns(len(cycles), period_ns)
    deck = f"* strobe against trip, slice\n{corner_header(process, vdd, temp)}{includes()}"
    deck += testbench(cycles, period_ns, codes, vdd, "slice", saves, initial, high=high)
    tmax = period_ns / 80
    deck += "\n".join([".control", f"option {OPTIONS}", f"tran {tmax:.4g}n {stop:.4g}n 0 {tmax:.4g}n",
                       "set wr_singlescale", "set wr_vecnames", f"wrdata slice.txt {' '.join(saves)}",
                       "rusage all", ".endc", ".end"]) + "\n"
    return deck, cycles


def run_condition(process, vdd, temp, period_ns):
    name = f"{process}_{vdd:g}v_{temp}c"
    work = WORK / name
    vtrip = parse_vtrip(run(vtrip_deck(process, vdd, temp), work, "vtrip"))
    deck, cycles = slice_deck(process, vdd, temp, period_ns)
    log = run(deck, work, "slice")
    table = read_table(work / "slice.txt")
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.read is not None:
            start = edge_ns(index, period_ns) * 1e-9
            reads.append(measure_read(table, start, start + period_ns * 1e-9, vdd, vtrip))
    return {"name": name, "process": process, "vdd": vdd, "temp": temp, "period_ns": period_ns,
            "vtrip": vtrip, "reads": reads, "cpu_s": cpu_seconds(log)}


def functional_code(reads):
    """Lowest code from which every read of the 0 returned 0, or None."""
    if not reads:
        raise ValueError("no reads")
    passing = [read["dout"] == 0 for read in reads]
    return next((code for code in range(len(reads)) if all(passing[code:])), None)


def summarize(result, sigma):
    delays = [read["strobe_ns"] for read in result["reads"]]
    trip, rwl = result["reads"][0]["trip_ns"], result["reads"][0]["rwl_ns"]
    code = functional_code(result["reads"])

    # The latch needs SN settled as well as RBL past the trip point, so the slow cell keeps
    # the setup seen at the lowest passing code of the nominal cell (an upper bound).
    setup = delays[code] - trip if code is not None and math.isfinite(trip) else math.inf
    slow = slow_cell_trip(trip, rwl, sigma) if math.isfinite(trip) else math.inf
    return result | {"delays": delays, "ratios": step_ratios(delays), "trip": trip, "rwl": rwl,
                     "code": code, "setup": setup, "slow_trip": slow,
                     "slow_code": lowest_passing(delays, slow + setup)}


def show(value, digits=2):
    if value is None:
        return "none"
    return "inf" if not math.isfinite(value) else f"{value:.{digits}f}"


def table_rst(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(headers, widths)), rule]
    lines += ["  ".join(f"{cell!s:<{width}}" for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 9))
    parser.add_argument("--temps", nargs="*", type=int, default=[0, 25, 85])
    args = parser.parse_args(argv)

    conditions = []
    for process in args.corners:
        conditions += [(process, TRIM_VDD, temp, TRIM_PERIOD_NS) for temp in args.temps]
        conditions.append((process, CORNERS[process], 25, OWN_PERIOD_NS))
    with ThreadPoolExecutor(args.jobs) as pool:
        sigmas = dict(zip(args.corners, pool.map(
            lambda process: relative_sigma(parse_stacks(run(stack_deck(process, TRIM_VDD, 25),
                                                            WORK / f"stacks_{process}", "stacks"))),
            args.corners)))
        results = list(pool.map(lambda condition: run_condition(*condition), conditions))
    results = [summarize(result, sigmas[result["process"]]) for result in results]
    DOC.write_text(document(results, sigmas))
    for result in results:
        print(result["name"], " ".join(show(delay) for delay in result["delays"]),
              "trip", show(result["trip"]), "code", result["code"], "slow_code", result["slow_code"],
              "cpu_s", result["cpu_s"])
    return all(result["code"] is not None for result in results if result["vdd"] == TRIM_VDD)


def document(results, sigmas):
    trim = [result for result in results if result["vdd"] == TRIM_VDD]
    own = [result for result in results if result["vdd"] != TRIM_VDD]
    delay_rows = [[result["process"], f"{result['vdd']:g}", result["temp"],
                   *[show(delay) for delay in result["delays"]]] for result in results]
    ratio_rows = [[result["process"], f"{result['vdd']:g}", result["temp"],
                   *[show(ratio, 3) for ratio in result["ratios"]]] for result in results]
    trip_rows = [[result["process"], result["temp"], f"{result['vtrip']:.3f}", show(result["rwl"]),
                  show(result["trip"]), show(result["setup"]), f"{100 * sigmas[result['process']]:.1f}",
                  show(result["slow_trip"]), show(result["code"], 0), show(result["slow_code"], 0)]
                 for result in trim]
    cpu = sum(result["cpu_s"] or 0 for result in results)
    text = [
        ".. written by topsram8/strobe.py (make strobe), do not edit",
        "",
        "Strobe delay and the critical column",
        "====================================",
        "",
        "The strobe delay line has four current-starved stages whose nMOS legs follow a thermometer",
        "decode of TRIM, so each code removes one leg and lengthens the delay by a fixed share.",
        "The figures below come from the slice with column 15 as its drawn extraction (row 15",
        "storing a 0) and the rest of the periphery as schematic, from `make strobe` (Gear,",
        f"reltol 1e-4, {cpu:.0f} CPU seconds over {len(results)} slice runs).",
        f"Trim conditions are {TRIM_VDD:g} V and {TRIM_PERIOD_NS} ns, and each corner's own supply is run at",
        f"{OWN_PERIOD_NS} ns and 25 C. Delays are RCK rising to STROBE rising at half the supply.",
        "",
        "Strobe delay per code, ns",
        "-------------------------",
        "",
        table_rst(["corner", "V", "C", *[str(code) for code in CODES]], delay_rows),
        "",
        "Step ratios",
        "-----------",
        "",
        table_rst(["corner", "V", "C", *[f"{code + 1}/{code}" for code in range(7)]], ratio_rows),
        "",
        "Critical RBL trip time and lowest passing code",
        "----------------------------------------------",
        "",
        "The trip time runs from RCK to the RBL of column 15 crossing the sense stage's trip point.",
        "The lowest passing code is the lowest from which every read of the 0 returns 0.",
        "Setup is its strobe delay less the trip time, and it is added to the slow cell's trip time.",
        f"The slow cell has its read current {SIGMAS} sigma low, with sigma from {STACKS} separate read",
        f"stacks (mismatch models, seed {SEED}, {TRIM_VDD:g} V, 25 C, drain at VDD).",
        "",
        table_rst(["corner", "C", "trip V", "RWL", "trip", "setup", "sigma %", "slow trip",
                   "code", "slow code"], trip_rows),
        "",
    ]
    if own:
        text += ["The lowest passing code at each corner's own supply is "
                 + ", ".join(f"{result['process']} {result['vdd']:g} V code {show(result['code'], 0)}"
                             for result in own) + ".", ""]
    return "\n".join(text)


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
