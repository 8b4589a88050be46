"""Whole-macro pattern: trim, then checkerboard, inverse and pixel lines over half the words, reads beside writes."""

import os
import sys
import time
from pathlib import Path

from . import bench, trim
from .stimulus import Cycle, OUTPUTS, edge_ns, sample_ns
from .waves import bits, wrong_bits

ROOT = Path(__file__).resolve().parent.parent
PIXELS = ROOT / "tests/cases/pixel_lines.txt"
ROWS = 16
COLUMNS = 16


def checkerboard(address):
    row, column = address >> 2, address & 3
    return 0xF if (row + column) % 2 else 0x0


def inverse(address):
    return checkerboard(address) ^ 0xF


def pixel_lines(path=PIXELS):
    """Lines A and B, one 4-bit pixel a word."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) != 2 or any(len(line) != 64 for line in lines):
        raise ValueError(f"{path}: two lines of 64 hex pixels expected")
    return [[int(digit, 16) for digit in line] for line in lines]


LAG = 8
# tmax a fortieth of the period (0.25 ns at 100 MHz, and the 0.25 ns cap at 25 MHz), since the sense
# and output latch nodes carry their wire; without it a closed sense latch of a few fC flipped in one
# 133 ps step at ff (doc/failures/pattern_function.rst). At ff the energy misses R2's 1% against
# reltol 1e-4 at every step tried, so ff keeps the hundredth it had (doc/cpu.rst).
STEP_SHARE = 40
STEP_SHARES = {"ff": 100}


def step_share(process):
    return STEP_SHARES.get(process, STEP_SHARE)


LINE_B_WORDS = 16
STROBE = "v(xdut.xper.strobe)"


def half(part):
    """Rows of a part, and its words in column-address-first order."""
    if part not in (1, 2):
        raise ValueError(f"part {part}: 1 or 2")
    rows = range(8 * (part - 1), 8 * part)
    return rows, [row * 4 + column for row in rows for column in range(4)]


def row_incremental(words):
    """The same words with the row address stepping first."""
    return sorted(words, key=lambda word: (word & 3, word >> 2))


def read_back(part):
    """One word of each row of the other half, which still holds the inverse checkerboard: every
    column address twice, and 0x0 and 0xF four times each."""
    other = range(8, 16) if part == 1 else range(0, 8)
    words = [row * 4 + (row // 2) % 4 for row in other]
    return [(word, inverse(word)) for word in words]


def sequence(part, lines):
    """Cycles of one part, and the cycles that read line A while writing line B.

    One stream of writes (checkerboard, inverse, line A, the first words of line B) and one of
    reads (the same patterns, then the read-back) run side by side, the reads LAG cycles behind.
    """
    rows, words = half(part)
    line_a, line_b = lines
    pixels = row_incremental(words)
    writes = ([(word, checkerboard(word)) for word in words]
              + [(word, inverse(word)) for word in words]
              + [(word, line_a[word]) for word in pixels]
              + [(word, line_b[word]) for word in pixels[:LINE_B_WORDS]])
    reads = ([(word, checkerboard(word)) for word in words]
             + [(word, inverse(word)) for word in words]
             + [(word, line_a[word]) for word in pixels] + read_back(part))
    line_a_reads = range(2 * len(words), 3 * len(words))
    line_b_writes = range(3 * len(words), len(writes))

    cycles, energy = [Cycle()], []
    for step in range(max(len(writes), len(reads) + LAG)):
        write = writes[step] if step < len(writes) else None
        index = step - LAG
        read = reads[index] if 0 <= index < len(reads) else None
        cycles.append(Cycle(read=read[0] if read else None, write=write,
                            expect=read[1] if read else None))
        if index in line_a_reads and step in line_b_writes:
            energy.append(len(cycles) - 1)
    return cycles, energy


def initial_state(vdd):
    """Every cell starts from the inverse checkerboard."""
    state = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            state |= bench.cell_nodes(column, row, 1 - (row + column) % 2, vdd)
    return state


def errors_and_reads(waves, cycles, period_ns, vdd):
    errors = reads = 0
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        levels = bits(waves, [name.lower() for name in OUTPUTS], sample_ns(index, period_ns) * 1e-9, vdd)
        errors += wrong_bits(levels, cycle.expect)
        reads += 1
    return errors, reads


def strobe_ns(waves, cycles, period_ns, vdd):
    """CLK rising to STROBE rising at half the supply, mean and largest over the reads."""
    delays = []
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        edge = edge_ns(index, period_ns) * 1e-9
        clock = waves.crossing("v(clk)", vdd / 2, True, edge - period_ns * 0.25e-9, edge + period_ns * 0.5e-9)
        strobe = clock and waves.crossing(STROBE, vdd / 2, True, clock, clock + period_ns * 1e-9)
        if strobe is None:
            raise ValueError(f"cycle {index}: no clock edge or no strobe")
        delays.append((strobe - clock) * 1e9)
    return sum(delays) / len(delays), max(delays)


def energy_pj(waves, indices, period_ns, vdd):
    """Mean energy a cycle drawn from the macro's own supply over the given cycles."""
    if not indices:
        raise ValueError("no cycles to take the energy of")
    total = 0.0
    for index in indices:
        start, stop = edge_ns(index, period_ns) * 1e-9, edge_ns(index + 1, period_ns) * 1e-9
        total += -vdd * waves.integral("i(vdd)", start, stop)
    return total / len(indices) * 1e12


def main():
    run = bench.from_environment()
    if run.part is None:
        sys.exit("pattern: SIGNOFF_PART is not set")
    started = time.process_time()

    found = trim.production_trim(run)
    trim.report(found, run)

    cycles, energy_cycles = sequence(run.part, pixel_lines())
    saves = [f"v({name})" for name in OUTPUTS] + ["v(clk)", STROBE, "i(vdd)"]
    waves, log = bench.simulate(run, "topsram8", cycles, found.code, saves, "pattern",
                                initial=initial_state(run.vdd), share=step_share(run.process))
    errors, reads = errors_and_reads(waves, cycles, run.period_ns, run.vdd)
    print(f"errors = {errors}")
    print(f"reads = {reads}")
    print(f"energy_pj = {energy_pj(waves, energy_cycles, run.period_ns, run.vdd):.4g}")
    mean, slowest = strobe_ns(waves, cycles, run.period_ns, run.vdd)
    print(f"strobe_ns = {mean:.4g}")
    print(f"strobe_max_ns = {slowest:.4g}")
    print(f"code = {found.code}")
    print(f"trim_temp_c = {trim.TRIM_TEMP}")
    print(f"cycles: {len(cycles)} macro, {found.cycles} read path; "
          f"cpu {time.process_time() - started + sum(os.times()[2:4]):.0f} s, of which the trim {found.cpu_s:.0f} s")


if __name__ == "__main__":
    main()
