"""Writes benches/readphase.sp from the project's testbench writer."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from topsram8.bench import cell_nodes, right_driver  # noqa: E402
from topsram8.decks import follow_supply  # noqa: E402
from topsram8.stimulus import Cycle, edge_ns, sample_ns, testbench  # noqa: E402

PERIOD_NS = 10
HIGH = 0.4
TRIM = 7
LEVELS = ["slicecore", "read_periphery", "write_periphery", "slice"]

# column 15 is data bit 3 at column address 3; row 15 holds a 0 and row 14 a 1
CYCLES = [Cycle(), Cycle(read=63, expect=0), Cycle(read=59, expect=1), Cycle(read=63, expect=0), Cycle()]


def stored(row):
    return 0 if row == 15 else 1


def deck():
    initial = right_driver(1)
    for row in range(16):
        initial |= cell_nodes(15, row, stored(row), 1)
    body = testbench(CYCLES, PERIOD_NS, TRIM, 1, "slice", ["v(dout3)"], initial, high=HIGH)

    body = follow_supply(body)

    checks, terms = [], []
    for index, cycle in enumerate(CYCLES):
        if cycle.expect is None:
            continue
        name = f"dout_{index}"
        checks.append(f".meas tran {name} find v(dout3) at={sample_ns(index, PERIOD_NS):.4g}n")
        wrong = f"{name} < vdd/2" if cycle.expect else f"{name} > vdd/2"
        terms.append(f"({wrong} ? 1 : 0)")
    stop = edge_ns(len(CYCLES), PERIOD_NS)
    tmax = PERIOD_NS / 80
    lines = ["* topsram8 read phase at a 40% clock high time, slice, code 7",
             "* written by benches/readphase.py, do not edit", "",
             *[f".include $ROOT/spice/{level}.spice" for level in LEVELS],
             body,
             ".option method=gear reltol=1e-3 klu",
             f".tran {tmax:.4g}n {stop:.4g}n 0 {tmax:.4g}n",
             *checks,
             f".meas tran errors param='{' + '.join(terms)}'",
             ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(deck())
