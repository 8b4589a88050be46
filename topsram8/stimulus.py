"""Cycle lists and the ngspice testbench around the macro or the slice."""

from dataclasses import dataclass, field

PINS = (["CLK", "RE", "WE"] + [f"RA{i}" for i in range(6)] + [f"WA{i}" for i in range(6)]
        + [f"DIN{i}" for i in range(4)] + [f"TRIM{i}" for i in range(3)])
OUTPUTS = [f"DOUT{i}" for i in range(4)]
EDGE_NS = 0.3
# Inputs change half a period before the edge that samples them, on CLK's falling edge. A quarter
# period ran the stopped decks through, but misread 16 bits of the tt pattern's part 2
# (doc/failures/input_timing.rst), so the bench keeps the timing its passing runs had.
SETUP_SHARE = 0.5
LOAD_FF = 20
# largest D-pin capacitance of sg13g2_dfrbp_1 in the kit's typical Liberty (fall, 1.2 V, 25 C)
FLOP_PIN_FF = 2.65
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"



@dataclass
class Cycle:
    read: int | None = None
    write: tuple[int, int] | None = None
    expect: int | None = None
    tags: tuple = field(default_factory=tuple)


def edge_ns(index, period_ns):
    """Rising clock edge that samples cycle `index`."""
    return period_ns * (index + 1)


def sample_ns(index, period_ns):
    """Read data of cycle `index` is taken just before the next edge."""
    return edge_ns(index + 1, period_ns) - 0.1


def pin_levels(cycle, trim):
    address, data = cycle.write or (0, 0)
    if not (0 <= (cycle.read or 0) < 64 and 0 <= address < 64 and 0 <= data < 16 and 0 <= trim < 8):
        raise ValueError(f"cycle out of range: {cycle}, trim {trim}")
    levels = {"RE": int(cycle.read is not None), "WE": int(cycle.write is not None)}
    read = cycle.read or 0
    for bit in range(6):
        levels[f"RA{bit}"] = (read >> bit) & 1
        levels[f"WA{bit}"] = (address >> bit) & 1
    for bit in range(4):
        levels[f"DIN{bit}"] = (data >> bit) & 1
    for bit in range(3):
        levels[f"TRIM{bit}"] = (trim >> bit) & 1
    return levels


def waveforms(cycles, period_ns, trim, vdd, high=0.5):
    """PWL points for every input pin, with inputs changing half a period before their edge.

    `trim` is one code for the run or a list with one code a cycle; `high` is CLK's share high.
    """
    codes = trim if isinstance(trim, (list, tuple)) else [trim] * len(cycles)
    if len(codes) != len(cycles):
        raise ValueError("one trim code a cycle")
    last = pin_levels(Cycle(), codes[0] if codes else 0)
    points = {pin: [(0.0, last.get(pin, 0) * vdd)] for pin in PINS}
    for index, cycle in enumerate(cycles):
        change = edge_ns(index, period_ns) - period_ns * SETUP_SHARE
        levels = pin_levels(cycle, codes[index])
        for pin, level in levels.items():
            if level != last[pin]:
                points[pin].append((change, last[pin] * vdd))
                points[pin].append((change + EDGE_NS, level * vdd))
        last = levels
        rise = edge_ns(index, period_ns)
        points["CLK"] += [(rise, 0.0), (rise + EDGE_NS, vdd),
                          (rise + period_ns * high, vdd), (rise + period_ns * high + EDGE_NS, 0.0)]
    return points


def pwl(points):
    # fixed decimals: with significant digits a 0.3 ns edge vanishes past 1 us
    return " ".join(f"{time:.4f}n {value:.4g}" for time, value in points)


def testbench(cycles, period_ns, trim, vdd, top, saves, initial=None, extra="", high=0.5):
    """Deck body: sources, input buffers, the device under test and its output loads."""
    lines = [f".include {STDCELLS}", "",
             "* supplies, the drivers on their own so that the macro's energy is read alone",
             f"VDD VDD 0 {vdd}", f"VDRV VDRV 0 {vdd}", ""]
    # Each source drives its buffer's input directly. A series resistor made a node of about 1 ps,
    # where Gear stopped after some clock edges; without it the stops moved into the CLK buffer
    # (doc/failures/slice_klu.rst), so the benches retry a stopped deck instead.
    lines.append("* inputs through a kit buffer")
    for pin, points in waveforms(cycles, period_ns, trim, vdd, high).items():
        lines.append(f"V{pin} B{pin} 0 PWL({pwl(points)})")
        lines.append(f"XB{pin} {pin} B{pin} VDRV 0 sg13g2_buf_1")
    lines += ["", "* device under test",
              f"XDUT CLK RE WE {' '.join(PINS[3:9])}",
              f"+ {' '.join(PINS[9:15])}",
              f"+ {' '.join(PINS[15:])} {' '.join(OUTPUTS)} VDD 0 {top}", ""]
    # The flip-flop that takes each output is stood in for by its D pin's capacitance, since
    # its four copies were 136 of the slice's 1,580 devices.
    lines.append("* each output drives a kit flip-flop's D pin and wiring")
    for name in OUTPUTS:
        lines.append(f"CL{name} {name} 0 {FLOP_PIN_FF}f")
        lines.append(f"C{name} {name} 0 {LOAD_FF}f")
    # The read clock's latch closes a loop through the delay line, and the operating point
    # failed to converge at ff and ss unless the latch starts reset.
    lines += ["", "* read-clock latch reset",
              f".ic v(xdut.xper.xctrl.rckb)={vdd:.4g}", ".ic v(xdut.xper.xctrl.rs)=0"]
    if initial:
        lines += ["", "* stored data at the start"]
        lines += [f".ic v({node})={value:.4g}" for node, value in initial.items()]
    lines += ["", extra, f".save {' '.join(saves)}"]
    return "\n".join(lines) + "\n"


def control(stop_ns, period_ns, options, written, after=""):
    """The .control block: one thread, tmax scaled with the period, data written as text."""
    step = period_ns / 40
    return "\n".join([
        ".control", "set num_threads=1", f"option {options}",
        f"tran {step:.4g}n {stop_ns:.4g}n 0 {step:.4g}n",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {written} all", after, ".endc", ".end"]) + "\n"
