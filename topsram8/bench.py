"""Conditions of a sign-off command run, and slice or macro runs under them."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .stimulus import TMAX_SHARE, column_node, control, testbench
from .waves import Waves

FUNCTIONAL = "klu"
# figures judged as times
TIMING = "klu reltol=1e-4"


@dataclass
class Run:
    header: str
    netlist: str
    process: str
    vdd: float
    temp: float
    period_ns: float
    seed: int
    folder: Path
    part: int | None = None


def from_environment():
    """The sign-off run this process belongs to; fails outside one or on a missing setting."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_PERIOD_NS", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not a sign-off run, missing " + " ".join(missing))
    env = os.environ
    part = env.get("SIGNOFF_PART")
    return Run(header=Path(env["SIGNOFF_HEADER"]).read_text(), netlist=env["SIGNOFF_NETLIST"],
               process=env["SIGNOFF_PROCESS"], vdd=float(env["SIGNOFF_VDD"]),
               temp=float(env["SIGNOFF_TEMP"]), period_ns=float(env["SIGNOFF_PERIOD_NS"]),
               seed=int(env.get("SIGNOFF_SEED") or 1), folder=Path(env["SIGNOFF_DIR"]),
               part=round(float(part)) if part else None)


def retarget(header, vdd, temp, period_ns):
    """The same process and sample at another supply, temperature and period."""
    lines = {r"^\.temp\s.*$": f".temp {temp:g}",
             r"^\.param\s+vdd\s*=.*$": f".param vdd={vdd:g}",
             r"^\.param\s+period_ns\s*=.*$": f".param period_ns={period_ns:g}"}
    for pattern, line in lines.items():
        header, count = re.subn(pattern, line, header, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise ValueError(f"header has {count} lines matching {pattern}")
    return header


def right_driver(vdd):
    """.ic values for the latch of the slice's right-hand write driver (column 16), which the
    operating point leaves free like the others; WBL16 starts low, as WBL14 does."""
    return {"xdut.xcore.xwn16.ln": 0.0, "xdut.xcore.xwn16.x": vdd}


def cell_nodes(column, row, value, vdd):
    """.ic values that store a bit in one cell of the core."""
    return {column_node(column, f"q{row}"): vdd * value,
            column_node(column, f"qb{row}"): vdd * (1 - value)}


def circuit(run, top, cycles, codes, saves, name, initial=None, high=0.5, header=None, vdd=None,
            period_ns=None):
    """Title, models and circuit of a slice or macro deck, before its control block."""
    vdd = run.vdd if vdd is None else vdd
    period_ns = run.period_ns if period_ns is None else period_ns
    deck = f"* topsram8 {top} run {name}\n" + (header or run.header)
    deck += ngspice.includes(run.netlist)
    return deck + testbench(cycles, period_ns, codes, vdd, top, saves, initial, high=high)


def simulate(run, top, cycles, codes, saves, name, initial=None, options=FUNCTIONAL, high=0.5,
             header=None, vdd=None, period_ns=None, share=TMAX_SHARE):
    """One transient of the slice or the macro; returns its waveforms and the ngspice log."""
    period_ns = run.period_ns if period_ns is None else period_ns
    deck = circuit(run, top, cycles, codes, saves, name, initial, high, header, vdd, period_ns)
    stop = period_ns * (len(cycles) + 1)
    deck += control(stop, period_ns, options, f"{name}.txt", "rusage all", share)
    log = ngspice.run(deck, run.folder, name)
    return Waves(run.folder / f"{name}.txt"), log
