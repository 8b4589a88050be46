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
SAVES = ["v(dout3)", "v(xdut.xper.xctrl.clkd)", "v(xdut.xper.xctrl.strd)"]
LEVELS = ["slicecore", "read_periphery", "write_periphery", "slice"]

BURST = 8

# Column 15 is data bit 3 at column address 3, and its odd rows hold a 0. The reads run back to
# back, so a read that starts late or is lost leaves DOUT3 at the value before.
ROWS = [15 - index for index in range(BURST)]
CYCLES = [Cycle(), *[Cycle(read=4 * row + 3, expect=1 - row % 2) for row in ROWS], Cycle()]


def stored(row):
    return 1 - row % 2


def deck():
    initial = right_driver(1)
    for row in range(16):
        initial |= cell_nodes(15, row, stored(row), 1)
    body = testbench(CYCLES, PERIOD_NS, TRIM, 1, "slice", SAVES, initial, high=HIGH)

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
    # read phase of the first read, which follows an idle cycle
    phase = [".meas tran phase trig v(xdut.xper.xctrl.clkd) val={vdd/2} rise=2"
             " targ v(xdut.xper.xctrl.strd) val={vdd/2} fall=1",
             ".meas tran phase_ns param='1e9 * phase'"]
    lines = ["* topsram8 back-to-back reads at a 40% clock high time, slice, code 7",
             "* written by benches/readphase.py, do not edit", "",
             *[f".include $ROOT/spice/{level}.spice" for level in LEVELS],
             body,
             ".option method=gear reltol=1e-3 klu",
             f".tran {tmax:.4g}n {stop:.4g}n 0 {tmax:.4g}n",
             *checks,
             *phase,
             f".meas tran errors param='{' + '.join(terms)}'",
             ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(deck())
