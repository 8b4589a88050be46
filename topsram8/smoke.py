"""Short macro run at the typical corner: four writes, five reads, CPU and time points."""

import os
import re
import sys
import time
from pathlib import Path

from .bench import FUNCTIONAL
from .ngspice import corner_header, includes, run
from .stimulus import Cycle, control, edge_ns, sample_ns, testbench

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 10
VDD = 1.2

CYCLES = [Cycle(), Cycle(write=(0, 0xA)), Cycle(write=(5, 0x5)), Cycle(write=(63, 0xF)),
          Cycle(read=0, write=(22, 0x3), expect=0xA), Cycle(read=5, expect=0x5),
          Cycle(read=63, expect=0xF), Cycle(read=22, expect=0x3), Cycle(), Cycle()]


def read_words(path, cycles, period_ns, vdd):
    """Word on DOUT just before the edge after each read, from a wrdata file."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = [names.index(f"dout{bit}") for bit in range(4)]
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")
    words = {}
    for index, cycle in enumerate(cycles):
        if cycle.read is None:
            continue
        at = sample_ns(index, period_ns) * 1e-9
        after = next((k for k, row in enumerate(rows) if row[0] >= at), None)
        if after is None or after == 0:
            raise ValueError(f"{path}: the run ends before {at:.3g} s")
        before, later = rows[after - 1], rows[after]
        share = (at - before[0]) / (later[0] - before[0])
        word = 0
        for bit, column in enumerate(columns):
            level = before[column] + share * (later[column] - before[column])
            word |= int(level > vdd / 2) << bit
        words[index] = word
    return words


def main():
    work = ROOT / "build/smoke"
    work.mkdir(parents=True, exist_ok=True)
    saves = [f"v(DOUT{bit})" for bit in range(4)]
    deck = "* topsram8 short macro run\n" + corner_header("tt", VDD, 25) + includes()
    deck += testbench(CYCLES, PERIOD_NS, 3, VDD, "topsram8", saves)
    options = f"method=gear reltol=1e-3 rshunt=1e12 {FUNCTIONAL}"
    deck += control(edge_ns(len(CYCLES), PERIOD_NS), PERIOD_NS, options, "dout.txt", "rusage all")

    start = time.process_time()
    try:
        log = run(deck, work, "deck")
    except RuntimeError as error:
        sys.exit(f"smoke: {error}")
    cpu = time.process_time() - start + sum(os.times()[2:4])

    words = read_words(work / "dout.txt", CYCLES, PERIOD_NS, VDD)
    errors = sum(bin(words[i] ^ c.expect).count("1") for i, c in enumerate(CYCLES) if c.expect is not None)
    points = int(re.search(r"Accepted timepoints = (\d+)", log).group(1))
    print(f"errors = {errors}")
    print(f"cycles = {len(CYCLES)}")
    print(f"cpu_s_per_cycle = {cpu / len(CYCLES):.1f}")
    print(f"timepoints_per_cycle = {points / len(CYCLES):.0f}")


if __name__ == "__main__":
    main()
