"""Production trim of the strobe code, fastest code first, in one ngspice session on the read path."""

import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .bench import FUNCTIONAL, Run, cell_nodes, retarget, right_driver
from .ngspice import corner_header, corners, includes, sample_header
from .session import Session
from .stimulus import Cycle, edge_ns, slot_parameters, testbench, time_step
from .waves import bits, wrong_bits

# production trim conditions: wafer sort
TRIM_VDD = 1.0
TRIM_TEMP = 25
TRIM_PERIOD_NS = 40

COLUMN = 15
ADDRESS = 3
ROWS = 16
CODES = 8
MOST_CONFIRMATIONS = 8
# one read of each row; the run starts a period before the first edge
SLOTS = ROWS

SAVES = ["v(xdut.xper.rck)", "v(xdut.sslb)", f"v(xdut.xcore.so{COLUMN})", "v(dout3)"]
# The sense latch passes a rising SN to its node LN through the pMOS of its transmission gate,
# since the nMOS stops one threshold short of the rail. SSLB, one inverter ahead of SSL, turns
# that pMOS off and the latch's feedback nMOS on, so the latch decides as SSLB leaves ground.
CLOSE_SHARE = 0.2
# LN has reached the threshold of the latch's output inverter once SO is 30% down.
TRIP_SHARE = 0.7


def stored(row):
    """Checkerboard value of the critical column's cell in a row."""
    return (row + COLUMN) % 2


def word(row):
    return row * 4 + ADDRESS


def word_value(row):
    return 0xF if stored(row) else 0x0


def checkerboard(vdd):
    initial = right_driver(vdd)
    for row in range(ROWS):
        initial |= cell_nodes(COLUMN, row, stored(row), vdd)
    return initial


def measure_codes():
    """Code of each read of the measurement pass, row 0 first: every cell that discharges its RBL
    at the slowest code, the cells between them at codes 0 to 7."""
    ones = iter(range(CODES))
    return [CODES - 1 if not stored(row) else next(ones) for row in range(ROWS)]


def measure_cycles():
    return [Cycle(read=word(row), expect=word_value(row)) for row in range(ROWS)], measure_codes()


def confirm_cycles(code, row):
    """The slowest cell at the code and, after a cycle with RE low in which the code steps down,
    at the code below."""
    read = Cycle(read=word(row), expect=word_value(row))
    if code == 0:
        return [read], [code]
    return [read, Cycle(), read], [code, code, code - 1]


def read_sample_ns(index):
    """DOUT of a trim read is taken half a period after its edge, long after the strobe."""
    return edge_ns(index, TRIM_PERIOD_NS) + TRIM_PERIOD_NS / 2


def edges_in(waves, name, level, slots, period_ns, rising=True):
    """Crossing time of a vector in each slot after its edge; None where it stays."""
    times = []
    for index in range(slots):
        start = edge_ns(index, period_ns) * 1e-9
        times.append(waves.crossing(name, level, rising, start, start + period_ns * 1e-9))
    return times


def trips_and_closes(waves, vdd, period_ns):
    """Each discharging cell's trip (the transparent sense latch's output SO starting to fall) and
    each code's latch close (SSLB rising), in seconds from the read clock's rise."""
    cycles, codes = measure_cycles()
    rck = edges_in(waves, "xdut.xper.rck", vdd / 2, len(cycles), period_ns)
    close = edges_in(waves, "xdut.sslb", CLOSE_SHARE * vdd, len(cycles), period_ns)
    sense = edges_in(waves, f"xdut.xcore.so{COLUMN}", TRIP_SHARE * vdd, len(cycles), period_ns,
                     rising=False)
    trip, close_time = {}, {}
    for index, cycle in enumerate(cycles):
        if cycle.read is None:
            continue
        if rck[index] is None or close[index] is None:
            raise RuntimeError(f"trim measurement: no read clock or latch close in cycle {index}")
        row = cycle.read // 4
        if not stored(row):
            trip[row] = None if sense[index] is None else sense[index] - rck[index]
        close_time.setdefault(codes[index], close[index] - rck[index])
    return trip, close_time


def predict(trip, close_time):
    """Fastest code whose latch closes after the slowest cell's trip; 7 where a cell never trips."""
    if not trip or len(close_time) != CODES:
        raise ValueError("trim prediction needs every discharging cell and every code")
    if any(time is None for time in trip.values()):
        return CODES - 1
    slowest = max(trip.values())
    for code in range(CODES):
        if close_time[code] > slowest:
            return code
    return CODES - 1


def slowest_row(trip):
    """The discharging cell with the latest trip; one that never trips counts as the latest."""
    return max(trip, key=lambda row: float("inf") if trip[row] is None else trip[row])


def reads_right(waves, cycles, vdd):
    """Whether each read of the cycles returned its expected bit on DOUT3."""
    right = []
    for index, cycle in enumerate(cycles):
        if cycle.expect is not None:
            level = bits(waves, ["dout3"], read_sample_ns(index) * 1e-9, vdd)
            right.append(wrong_bits(level, cycle.expect >> 3) == 0)
    return right


def decide(code, right, lower_right, passing, failing):
    """Next step of the search: ('done', code), ('fail', None) or ('try', next code)."""
    if right:
        passing.add(code)
        if code == 0 or lower_right is False or code - 1 in failing:
            return "done", code
        return "try", code - 1
    failing.add(code)
    if code + 1 in passing:
        return "done", code + 1
    if code == CODES - 1:
        return "fail", None
    return "try", code + 1


@dataclass
class Trim:
    code: int
    first_passing: int | None
    predicted: int
    trip_ns: dict
    close_ns: dict
    confirmations: list = field(default_factory=list)
    cycles: int = 0
    cpu_s: float = 0.0
    top: str = "readpath"

    @property
    def failed(self):
        return self.first_passing is None


def trim_circuit(run, top):
    """Title, models and circuit of the trim's deck, before its options."""
    header = retarget(run.header, TRIM_VDD, TRIM_TEMP, TRIM_PERIOD_NS)
    cycles, codes = measure_cycles()
    deck = f"* topsram8 production trim on the {top}\n" + header + includes(run.netlist)
    return deck + testbench(cycles, TRIM_PERIOD_NS, codes, TRIM_VDD, top, SAVES, checkerboard(TRIM_VDD),
                            slots=SLOTS)


class TrimRun:
    """The trim's deck, loaded once; each pass sets its cycles with alterparam."""

    def __init__(self, run, top):
        self.top = top
        deck = trim_circuit(run, top) + f".option {FUNCTIONAL}\n.end\n"
        self.session = Session(run.folder / "trim")
        self.session.load(deck, "trim")
        self.cycles = 0

    def simulate(self, cycles, codes, name):
        """The cycles from time 0, up to half a period after the last edge."""
        self.session.alter(slot_parameters(cycles, codes, SLOTS, self.top))
        step = time_step(TRIM_PERIOD_NS)
        stop = read_sample_ns(len(cycles) - 1) + 1
        self.cycles += len(cycles)
        return self.session.transient(step, stop, step, SAVES, name)


def production_trim(run, top="readpath"):
    """The code for this die: first passing code at 1.0 V, 25 MHz, 25 C plus one guard step. A
    mismatch sample is the same die on the read path as on the slice (doc/draw_check.rst)."""
    started = time.process_time()
    trim = TrimRun(run, top)
    waves = trim.simulate(*measure_cycles(), "measure")
    trip, close_time = trips_and_closes(waves, TRIM_VDD, TRIM_PERIOD_NS)
    predicted = predict(trip, close_time)
    slow = slowest_row(trip)
    result = Trim(code=CODES - 1, first_passing=None, predicted=predicted,
                  trip_ns={row: None if value is None else value * 1e9 for row, value in trip.items()},
                  close_ns={code: value * 1e9 for code, value in close_time.items()}, top=top)

    passing, failing, code = set(), set(), predicted
    for attempt in range(MOST_CONFIRMATIONS):
        cycles, codes = confirm_cycles(code, slow)
        waves = trim.simulate(cycles, codes, f"confirm{attempt}")
        right = reads_right(waves, cycles, TRIM_VDD)
        lower_right = right[1] if code else None
        result.confirmations.append((code, right[0], lower_right))
        step, code = decide(code, right[0], lower_right, passing, failing)
        if step != "try":
            if step == "done":
                result.first_passing = code
                result.code = min(code + 1, CODES - 1)
            result.cycles = trim.cycles
            result.cpu_s = time.process_time() - started
            return result
    raise RuntimeError(f"trim search undecided after {MOST_CONFIRMATIONS} confirmations")


def report(found, run):
    """Says where the code was found and where it is held."""
    print(f"trim: code {found.code} found on the {found.top} at {TRIM_VDD} V, {TRIM_TEMP} C, "
          f"{1e3 / TRIM_PERIOD_NS:g} MHz; held at {run.vdd:g} V, {run.temp:g} C")
    print(f"trim: first passing code {found.first_passing}, predicted {found.predicted}, "
          f"confirmations {found.confirmations}, {found.cycles} cycles, cpu {found.cpu_s:.0f} s")


def main():
    """A trim outside sign-off, on the read path or the full slice, at one process corner or one
    mismatch sample at a corner of the lock."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--process", required=True)
    parser.add_argument("--sample", type=int, help="mismatch sample, drawn with this seed as sign-off does")
    parser.add_argument("--top", choices=["readpath", "slice"], default="readpath")
    parser.add_argument("--folder", type=Path, required=True)
    arguments = parser.parse_args()
    table, options = corners()
    if arguments.sample:
        header = sample_header(table[arguments.process], arguments.sample, options)
    else:
        header = corner_header(arguments.process, TRIM_VDD, TRIM_TEMP) + f".option {options}\n"
        header += f".param period_ns={TRIM_PERIOD_NS}\n"
    run = Run(header=header, netlist=None, process=arguments.process, vdd=TRIM_VDD, temp=TRIM_TEMP,
              period_ns=TRIM_PERIOD_NS, seed=arguments.sample or 1, folder=arguments.folder)
    found = production_trim(run, arguments.top)
    report(found, run)
    print(f"code = {found.code}")
    cpu = time.process_time() + sum(os.times()[2:4])
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    sys.exit(main())
