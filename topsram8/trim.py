"""Production trim of the strobe code on the slice, fastest code first, by prediction and confirmation."""

from dataclasses import dataclass, field

from .bench import cell_nodes, retarget, simulate
from .stimulus import Cycle, edge_ns, sample_ns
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

SAVES = ["v(xdut.xper.rck)", "v(xdut.sslb)", f"v(xdut.xcore.so{COLUMN})",
         "v(dout3)"]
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
    initial = {}
    for row in range(ROWS):
        initial |= cell_nodes(COLUMN, row, stored(row), vdd)
    return initial


def read_sequence(rows):
    """Reads of the given rows, each rewriting its checkerboard value into the word read before it."""
    cycles, previous = [], None
    for row in rows:
        write = (word(previous), word_value(previous)) if previous is not None else None
        cycles.append(Cycle(read=word(row), write=write, expect=word_value(row)))
        previous = row
    return cycles, previous


def edges_in(waves, name, level, count, period_ns, rising=True):
    """Crossing time of a vector in each cycle after the first edge; None where it stays."""
    times = []
    for index in range(count):
        start = edge_ns(index, period_ns) * 1e-9
        times.append(waves.crossing(name, level, rising, start, start + period_ns * 1e-9))
    return times


def measure_codes():
    """Code of each read of the measurement pass, which reads the rows in the confirmation's order:
    every cell that discharges its RBL at the slowest code, the cells between them at codes 0 to 7."""
    ones = iter(range(CODES))
    return [CODES - 1 if not stored(row) else next(ones) for row in range(ROWS)]


def measure(run, header, work_name="trim_measure"):
    """One pass at the trim's conditions: each discharging cell's trip time (the transparent sense
    latch's output SO starting to fall) at the slowest code, and for every code the time at which
    the sense latches close (SSLB rising), both from the read clock's rise.

    The reads and the writes that rewrite the previous word are those of the confirmation, so each
    discharging cell is read while the column's write bitlines rewrite a 1, as they do there."""
    vdd, period = TRIM_VDD, TRIM_PERIOD_NS
    cycles, _ = read_sequence(range(ROWS))
    codes = measure_codes()
    waves, log = simulate(run, "slice", cycles, codes, SAVES, work_name,
                          initial=checkerboard(vdd), header=header, vdd=vdd, period_ns=period)
    rck = edges_in(waves, "xdut.xper.rck", vdd / 2, len(cycles), period)
    close = edges_in(waves, "xdut.sslb", CLOSE_SHARE * vdd, len(cycles), period)
    sense = edges_in(waves, f"xdut.xcore.so{COLUMN}", TRIP_SHARE * vdd, len(cycles), period,
                     rising=False)
    trip, close_time = {}, {}
    for index, cycle in enumerate(cycles):
        if rck[index] is None or close[index] is None:
            raise RuntimeError(f"trim measurement: no read clock or latch close in cycle {index}")
        row = cycle.read // 4
        if not stored(row):
            trip[row] = None if sense[index] is None else sense[index] - rck[index]
        close_time.setdefault(codes[index], close[index] - rck[index])
    return trip, close_time, log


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


def confirm(run, header, code, slow_row, work_name):
    """Every checkerboard read at the code, then the slowest cell at the code below.
    Returns (all reads right, slowest cell right at the code below or None at code 0)."""
    vdd, period = TRIM_VDD, TRIM_PERIOD_NS
    cycles, last = read_sequence(range(ROWS))
    codes = [code] * len(cycles)
    if code > 0:
        # the code changes only in a cycle with RE low
        cycles += [Cycle(write=(word(last), word_value(last))),
                   Cycle(read=word(slow_row), expect=word_value(slow_row))]
        codes += [code - 1] * 2
    waves, log = simulate(run, "slice", cycles, codes, SAVES, work_name,
                          initial=checkerboard(vdd), header=header, vdd=vdd, period_ns=period)
    right = []
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        level = bits(waves, ["dout3"], sample_ns(index, period) * 1e-9, vdd)
        right.append(wrong_bits(level, cycle.expect >> 3) == 0)
    if code == 0:
        return all(right), None
    return all(right[:ROWS]), right[ROWS]


@dataclass
class Trim:
    code: int
    first_passing: int | None
    predicted: int
    trip_ns: dict
    close_ns: dict
    confirmations: list = field(default_factory=list)
    cycles: int = 0

    @property
    def failed(self):
        return self.first_passing is None


def decide(code, all_right, lower_right, passing, failing):
    """Next step of the search: ('done', code), ('fail', None) or ('try', next code)."""
    if all_right:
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


def production_trim(run):
    """The code for this die: first passing code at 1.0 V, 25 MHz, 25 C plus one guard step."""
    header = retarget(run.header, TRIM_VDD, TRIM_TEMP, TRIM_PERIOD_NS)
    trip, close_time, _ = measure(run, header)
    predicted = predict(trip, close_time)
    slow = slowest_row(trip)
    result = Trim(code=CODES - 1, first_passing=None, predicted=predicted,
                  trip_ns={row: None if time is None else time * 1e9 for row, time in trip.items()},
                  close_ns={code: time * 1e9 for code, time in close_time.items()},
                  cycles=ROWS)
    passing, failing, code = set(), set(), predicted
    for attempt in range(MOST_CONFIRMATIONS):
        all_right, lower_right = confirm(run, header, code, slow, f"trim_confirm{attempt}")
        result.cycles += ROWS + (2 if code else 0)
        result.confirmations.append((code, all_right, lower_right))
        step, code = decide(code, all_right, lower_right, passing, failing)
        if step == "done":
            result.first_passing = code
            result.code = min(code + 1, CODES - 1)
            return result
        if step == "fail":
            return result
    raise RuntimeError(f"trim search undecided after {MOST_CONFIRMATIONS} confirmations")


def report(found, run):
    """Says where the code was found and where it is held."""
    print(f"trim: code {found.code} found at {TRIM_VDD} V, {TRIM_TEMP} C, "
          f"{1e3 / TRIM_PERIOD_NS:g} MHz; held at {run.vdd:g} V, {run.temp:g} C")
    print(f"trim: first passing code {found.first_passing}, predicted {found.predicted}, "
          f"confirmations {found.confirmations}")
