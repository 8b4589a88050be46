"""Critical column on the slice: trim, then access, strobe margin and latch hold, or the farthest cell."""

import sys

from . import bench, trim, wiring
from .stimulus import Cycle, column_node, edge_ns, sample_ns
from .trim import COLUMN, word, word_value
from .waves import bits, wrong_bits

FARTHEST = 15
GROUP = COLUMN % 4
# the farthest cell holds 0 in the checkerboard, so its read discharges the RBL
assert not trim.stored(FARTHEST)

TIMING_SAVES = ["v(clk)", "v(dout3)", "v(xdut.xper.strobe)", f"v({column_node(COLUMN, 'xs.sn')})",
                "v(xdut.ssl)", f"v(xdut.pcb{GROUP})", f"v(xdut.xcore.rwl{FARTHEST})"]


def access_cycles():
    """Read a 1 then the farthest cell's 0; then a stay-high read after a column change under a write
    that toggles the column's write bitlines; then the written cell."""
    return [Cycle(read=word(14), expect=word_value(14)),
            Cycle(read=word(FARTHEST), expect=word_value(FARTHEST), tags=("access",)),
            Cycle(read=0, write=(word(2), word_value(2))),
            Cycle(read=word(0), write=(word(1), word_value(1)), expect=word_value(0)),
            Cycle(read=word(1), expect=word_value(1))]


def farthest_cycles():
    """Write and read both values in the farthest cell, each read rewriting a neighbour."""
    return [Cycle(write=(word(FARTHEST), 0xF)),
            Cycle(read=word(FARTHEST), write=(word(14), word_value(14)), expect=0xF),
            Cycle(write=(word(FARTHEST), 0x0)),
            Cycle(read=word(FARTHEST), write=(word(13), word_value(13)), expect=0x0)]


def failures(waves, cycles, period_ns, vdd):
    count = 0
    for index, cycle in enumerate(cycles):
        if cycle.expect is not None:
            level = bits(waves, ["dout3"], sample_ns(index, period_ns) * 1e-9, vdd)
            count += wrong_bits(level, cycle.expect >> 3)
    return count


def read_timing(waves, index, period_ns, vdd):
    """Access, strobe margin and latch hold of the read in one cycle, in ns."""
    start = edge_ns(index, period_ns) * 1e-9
    stop = start + period_ns * 1e-9
    half = vdd / 2

    def cross(name, rising):
        time = waves.crossing(name, half, rising, start, stop)
        if time is None:
            raise RuntimeError(f"{name} never crosses {half:.3g} V in cycle {index}")
        return time

    clock = cross("clk", True)
    out = cross("dout3", False)
    strobe = cross("xdut.xper.strobe", True)
    trip = cross(column_node(COLUMN, "xs.sn"), True)
    closed = cross("xdut.ssl", False)
    restore = min(cross(f"xdut.pcb{GROUP}", False), cross(f"xdut.xcore.rwl{FARTHEST}", False))
    return {"t_access_ns": (out - clock) * 1e9, "margin_ns": (strobe - trip) * 1e9,
            "latch_hold_ns": (restore - closed) * 1e9}


def slowest_trip_ns(found):
    """The die's slowest cell, RCK to its sense output starting to fall, from the trim's pass at
    code 7: an analog figure beside the bench's counts, so that mismatch shows from die to die."""
    trips = [value for value in found.trip_ns.values() if value is not None]
    if not trips:
        raise ValueError("no discharging cell tripped in the trim's pass at code 7")
    return max(trips)


def main():
    run = bench.from_environment()
    lines, figures = wiring.report(run.netlist)
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.3g}")
    found = trim.production_trim(run)
    trim.report(found, run)
    print(f"slowest_trip_ns = {slowest_trip_ns(found):.4g}")
    initial = trim.checkerboard(run.vdd)

    if run.vdd >= 1.08 - 1e-9:
        cycles = access_cycles()
        waves, _ = bench.simulate(run, "slice", cycles, found.code, TIMING_SAVES, "access",
                                  initial=initial, options=bench.TIMING)
        index = next(k for k, cycle in enumerate(cycles) if "access" in cycle.tags)
        for name, value in read_timing(waves, index, run.period_ns, run.vdd).items():
            print(f"{name} = {value:.4g}")
    else:
        cycles = farthest_cycles()
        waves, _ = bench.simulate(run, "slice", cycles, found.code, ["v(dout3)"], "farthest",
                                  initial=initial)
    print(f"failures = {failures(waves, cycles, run.period_ns, run.vdd)}")
    print(f"code = {found.code}")
    print(f"trim_temp_c = {trim.TRIM_TEMP}")
    if found.failed:
        print("trim: no code passed at the trim's conditions, so code 7 is held", file=sys.stderr)


if __name__ == "__main__":
    main()
