"""Cycle lists and the ngspice testbench around the macro or the slice."""

from dataclasses import dataclass, field

PINS = (["CLK", "RE", "WE"] + [f"RA{i}" for i in range(6)] + [f"WA{i}" for i in range(6)]
        + [f"DIN{i}" for i in range(4)] + [f"TRIM{i}" for i in range(3)])
OUTPUTS = [f"DOUT{i}" for i in range(4)]
# the read path has the clock, the read registers and the trim code
READ_PINS = ["CLK", "RE"] + [f"RA{i}" for i in range(6)] + [f"TRIM{i}" for i in range(3)]
EDGE_NS = 0.3
# Inputs change a quarter period before the edge that samples them. On CLK's falling edge they
# moved the flip-flops' masters as they opened, and Gear stopped there (doc/failures/slice_klu.rst).
SETUP_SHARE = 0.25
LOAD_FF = 20
TMAX_SHARE = 40
# Slice trims of mismatch dies at 40 ns stopped with 'timestep too small' where steps of 1 ns and then
# 0.4 ns spanned the control block's slow edges, on KLU and on Sparse alike (doc/failures/slow_clock_steps.rst).
TMAX_NS = 0.25
# largest D-pin capacitance of sg13g2_dfrbp_1 in the kit's typical Liberty (fall, 1.2 V, 25 C)
FLOP_PIN_FF = 2.65
# Each input pin is driven through the output resistance of the kit's sg13g2_buf_2, whose delay in
# the typical Liberty grows by 1.40 ns a pF (ln 2 times 2 kOhm), and loaded with its wire, about
# 50 um of Metal2 at 0.19 fF/um; the clock pin's wire is in spice/read_periphery.spice.
DRIVE_OHM = 2000
PIN_WIRE_FF = 10
# the drawn column, which takes its extraction
CRITICAL = 15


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
    """PWL points for every input pin, with inputs changing SETUP_SHARE of a period before their edge.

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


def top_pins(top):
    """Input and output pins of the device under test."""
    if top == "readpath":
        return READ_PINS, ["DOUT3"]
    return PINS, OUTPUTS


def slot_waveforms(slots, period_ns, top, high=0.5):
    """PWL points with one parameter a pin and cycle (pin_slot, times vdd), so that alterparam can
    set every cycle's inputs of a loaded deck; inputs change SETUP_SHARE of a period before their edge."""
    # the sources keep the pin order of waveforms(), so that both kinds of deck read alike
    points = {pin: [(0.0, 0.0 if pin == "CLK" else f"{{vdd*{pin.lower()}_0}}")] for pin in top_pins(top)[0]}
    for index in range(slots):
        rise = edge_ns(index, period_ns)
        for pin in points:
            if pin == "CLK":
                continue
            change = rise - period_ns * SETUP_SHARE
            previous = f"{{vdd*{pin.lower()}_{max(index - 1, 0)}}}"
            points[pin] += [(change, previous), (change + EDGE_NS, f"{{vdd*{pin.lower()}_{index}}}")]
        points["CLK"] += [(rise, 0.0), (rise + EDGE_NS, "{vdd}"),
                          (rise + period_ns * high, "{vdd}"), (rise + period_ns * high + EDGE_NS, 0.0)]
    return points


def slot_parameters(cycles, codes, slots, top):
    """Values of the slot parameters for the given cycles; the slots after them stay idle."""
    if len(cycles) > slots or len(codes) != len(cycles):
        raise ValueError(f"{len(cycles)} cycles and {len(codes)} codes for {slots} slots")
    pins = [pin for pin in top_pins(top)[0] if pin != "CLK"]
    values = {}
    for index in range(slots):
        cycle = cycles[index] if index < len(cycles) else Cycle()
        levels = pin_levels(cycle, codes[min(index, len(codes) - 1)])
        for pin in pins:
            values[f"{pin.lower()}_{index}"] = levels[pin]
    return values


def pwl(points):
    # fixed decimals: with significant digits a 0.3 ns edge vanishes past 1 us
    return " ".join(f"{time:.4f}n {value if isinstance(value, str) else f'{value:.4g}'}"
                    for time, value in points)


def column_node(column, path):
    """A node inside one column of the core, such as q3 or xs.sn. The drawn column's extraction is
    flat, and its net names join the instance path with underscores."""
    inner = path.replace(".", "_") if column == CRITICAL else path
    return f"xdut.xcore.xcol{column}.{inner}"


def latch_states(top, vdd):
    """.ic values for every latch that the operating point leaves free: the registers' slaves, the
    sense, write-driver and output latches. Left alone, a slave started at mid-supply and flipped
    some nanoseconds into the run, where Gear stopped."""
    states = {}
    names = ["re"] + [f"ra{bit}" for bit in range(6)]
    if top != "readpath":
        names += ["we"] + [f"wa{bit}" for bit in range(6)] + [f"d{bit}" for bit in range(4)]
    # the slice and the read path hold their flip-flops at the top, the macro in its register block
    registers = [f"xdut.{'xreg.' if top == 'topsram8' else ''}xf{name}" for name in names]
    for register in registers:
        states[f"{register}.s"] = vdd
    columns = range(16) if top == "topsram8" else [CRITICAL]
    for column in columns:
        states |= {column_node(column, "xs.ln"): 0.0, f"xdut.xcore.so{column}": vdd,
                   column_node(column, "xw.ln"): 0.0, column_node(column, "xw.x"): vdd}
    if top != "topsram8":
        states |= {f"xdut.xcore.xwn{CRITICAL - 1}.ln": 0.0, f"xdut.xcore.xwn{CRITICAL - 1}.x": vdd}
    for bit in range(4):
        states |= {f"xdut.xcore.xd{bit}.l": 0.0, f"xdut.xcore.xd{bit}.lb": vdd}
    return states


def testbench(cycles, period_ns, trim, vdd, top, saves, initial=None, extra="", high=0.5, slots=None):
    """Deck body: supply, input sources, the device under test and its output loads. With `slots`,
    the inputs of that many cycles are parameters (slot_waveforms), first set to `cycles`."""
    lines = ["* the macro's supply, which alone carries its energy", f"VDD VDD 0 {vdd}", ""]
    # Each pin's source has a 0.3 ns edge and drives the pin through a buffer's output resistance.
    # Kit buffers between the sources and the pins stopped Gear with 'timestep too small' at their
    # own nodes (doc/failures/testbench_buffers.rst); sources straight on the pins stopped Gear and
    # flipped held cells in the steps across their edges at ff and sf (doc/failures/input_drive.rst).
    pins, outputs = top_pins(top)
    if slots:
        codes = trim if isinstance(trim, (list, tuple)) else [trim] * len(cycles)
        parameters = slot_parameters(cycles, codes, slots, top)
        lines += [f".param {name}={value}" for name, value in parameters.items()] + [""]
        sources = slot_waveforms(slots, period_ns, top, high)
    else:
        sources = waveforms(cycles, period_ns, trim, vdd, high)
    lines.append("* inputs, each through a buffer's output resistance, with the pin's wire")
    for pin, points in sources.items():
        lines.append(f"V{pin} {pin}_S 0 PWL({pwl(points)})")
        lines.append(f"R{pin} {pin}_S {pin} {DRIVE_OHM}")
        if pin != "CLK":
            lines.append(f"CW{pin} {pin} 0 {PIN_WIRE_FF}f")
    ports = pins + outputs
    lines += ["", "* device under test", f"XDUT {' '.join(ports[:9])}"]
    lines += [f"+ {' '.join(ports[k:k + 12])}" for k in range(9, len(ports), 12)]
    lines += [f"+ VDD 0 {top}", ""]
    # The flip-flop that takes each output is stood in for by its D pin's capacitance, since
    # its four copies were 136 of the slice's 1,580 devices.
    lines.append("* each output drives a kit flip-flop's D pin and wiring")
    for name in outputs:
        lines.append(f"CL{name} {name} 0 {FLOP_PIN_FF}f")
        lines.append(f"C{name} {name} 0 {LOAD_FF}f")
    # The read clock's latch closes a loop through the delay line, and the operating point
    # failed to converge at ff and ss unless the latch starts reset.
    lines += ["", "* read-clock latch reset",
              f".ic v(xdut.xper.xctrl.rckb)={vdd:.4g}", ".ic v(xdut.xper.xctrl.rs)=0"]
    lines += ["", "* the other latches"]
    lines += [f".ic v({node})={value:.4g}" for node, value in latch_states(top, vdd).items()]
    if initial:
        lines += ["", "* stored data at the start"]
        lines += [f".ic v({node})={value:.4g}" for node, value in initial.items()]
    lines += ["", extra, f".save {' '.join(saves)}"]
    return "\n".join(lines) + "\n"


def time_step(period_ns, share=TMAX_SHARE):
    """Print step and tmax of a slice or macro transient: a share of the period (a fortieth unless
    the bench says otherwise), and never more than TMAX_NS, since the macro's own edges do not
    scale with the clock."""
    return min(period_ns / share, TMAX_NS)


def control(stop_ns, period_ns, options, written, after="", share=TMAX_SHARE):
    """The .control block: one thread, tmax scaled with the period, data written as text."""
    step = time_step(period_ns, share)
    return "\n".join([
        ".control", "set num_threads=1", f"option {options}",
        f"tran {step:.4g}n {stop_ns:.4g}n 0 {step:.4g}n",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {written} all", after, ".endc", ".end"]) + "\n"
