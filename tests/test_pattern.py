import pytest

from topsram8 import pattern
from topsram8.stimulus import Cycle
from topsram8.waves import Waves


def test_checkerboard_words():
    assert pattern.checkerboard(0) == 0x0 and pattern.checkerboard(1) == 0xF
    assert pattern.checkerboard(4) == 0xF and pattern.inverse(4) == 0x0


LINES = [[(3 * k) % 16 for k in range(64)], [(5 * k + 1) % 16 for k in range(64)]]


def test_half_steps_the_column_address_first():
    rows, words = pattern.half(2)
    assert list(rows) == list(range(8, 16))
    assert words[:5] == [32, 33, 34, 35, 36] and len(words) == 32
    assert pattern.row_incremental(words)[:3] == [32, 36, 40]
    with pytest.raises(ValueError):
        pattern.half(3)


def events(cycles):
    """(cycle, word, value) of every write, and of every read with its expected value."""
    writes = [(k, c.write[0], c.write[1]) for k, c in enumerate(cycles) if c.write]
    reads = [(k, c.read, c.expect) for k, c in enumerate(cycles) if c.read is not None]
    return writes, reads


@pytest.mark.parametrize("part", [1, 2])
def test_every_word_of_the_half_is_written_and_read_with_each_pattern(part):
    cycles, _ = pattern.sequence(part, LINES)
    writes, reads = events(cycles)
    written = {(word, value) for _, word, value in writes}
    read = {(word, value) for _, word, value in reads}
    for values in ([pattern.checkerboard(w) for w in range(64)],
                   [pattern.inverse(w) for w in range(64)], LINES[0]):
        for word in pattern.half(part)[1]:
            assert (word, values[word]) in written and (word, values[word]) in read
    assert 105 <= len(cycles) <= 120
    assert all(c.read is None or c.expect is not None for c in cycles)


@pytest.mark.parametrize("part", [1, 2])
def test_each_read_expects_the_last_value_written_at_least_eight_cycles_before(part):
    cycles, _ = pattern.sequence(part, LINES)
    last = {}
    for index, cycle in enumerate(cycles):
        if cycle.read is not None and cycle.read in last:
            written_at, value = last[cycle.read]
            assert value == cycle.expect
            assert index - written_at >= 8
        if cycle.write:
            assert cycle.write[0] != cycle.read
            last[cycle.write[0]] = (index, cycle.write[1])


@pytest.mark.parametrize("part", [1, 2])
def test_checkerboard_reads_follow_the_writes_to_their_row_and_the_next_row(part):
    cycles, _ = pattern.sequence(part, LINES)
    writes, reads = events(cycles)
    rows = pattern.half(part)[0]
    # the checkerboard is each word's first write and the inverse its second
    nth = {}
    for k, word, value in writes:
        nth.setdefault(word, []).append((k, value))
    checked = 0
    for k, word, value in reads:
        before = [at for at, _ in nth.get(word, []) if at < k]
        if len(before) not in (1, 2):
            continue
        pass_index = len(before) - 1
        assert value == (pattern.checkerboard, pattern.inverse)[pass_index](word)
        row, column = word >> 2, word & 3
        mates = [row * 4 + c for c in range(4)]
        if row + 1 in rows:
            mates.append((row + 1) * 4 + column)
        assert all(nth[mate][pass_index][0] < k for mate in mates), (word, k)
        checked += 1
    assert checked == 64


@pytest.mark.parametrize("part", [1, 2])
def test_read_back_covers_the_other_half_with_both_values(part):
    cycles, _ = pattern.sequence(part, LINES)
    writes, reads = events(cycles)
    back = reads[-8:]
    rows = pattern.half(part)[0]
    assert sorted(word >> 2 for _, word, _ in back) == [r for r in range(16) if r not in rows]
    assert all(value == pattern.inverse(word) for _, word, value in back)
    assert {value for _, _, value in back} == {0x0, 0xF}
    assert sorted(word & 3 for _, word, _ in back) == [0, 0, 1, 1, 2, 2, 3, 3]
    assert not {word for _, word, _ in writes} & {word for _, word, _ in back}


def test_energy_cycles_read_line_a_while_writing_line_b():
    cycles, energy = pattern.sequence(1, LINES)
    assert len(energy) == 8
    order = pattern.row_incremental(pattern.half(1)[1])
    # line A's last reads and line B's first writes, both row-incremental
    assert [cycles[k].read for k in energy] == order[24:]
    assert [cycles[k].write[0] for k in energy] == order[:8]
    assert all(cycles[k].expect == LINES[0][cycles[k].read] for k in energy)
    assert all(cycles[k].write[1] == LINES[1][cycles[k].write[0]] for k in energy)


def test_pixel_lines_of_the_project(tmp_path):
    line_a, line_b = pattern.pixel_lines()
    assert len(line_a) == len(line_b) == 64 and line_a != line_b
    (tmp_path / "bad.txt").write_text("0123\n")
    with pytest.raises(ValueError):
        pattern.pixel_lines(tmp_path / "bad.txt")


def write_waves(path, rows):
    path.write_text("time dout0 dout1 dout2 dout3 i(vdd)\n"
                    + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))
    return Waves(path)


def test_energy_of_a_known_current(tmp_path):
    # 1 mA from a 1.2 V supply over a 10 ns cycle is 12 pJ
    waves = write_waves(tmp_path / "e.txt", [(0, 0, 0, 0, 0, -1e-3), (40e-9, 0, 0, 0, 0, -1e-3)])
    assert pattern.energy_pj(waves, [1], 10, 1.2) == pytest.approx(12)
    with pytest.raises(ValueError):
        pattern.energy_pj(waves, [], 10, 1.2)


def test_errors_count_bits_of_reads(tmp_path):
    # DOUT holds 0x5 all along; cycle 1 expects 0x5, cycle 2 expects 0xA
    waves = write_waves(tmp_path / "r.txt", [(0, 1.2, 0, 1.2, 0, 0), (50e-9, 1.2, 0, 1.2, 0, 0)])
    cycles = [Cycle(), Cycle(read=1, expect=0x5), Cycle(read=2, expect=0xA)]
    assert pattern.errors_and_reads(waves, cycles, 10, 1.2) == (4, 2)


def clock_and_strobe(path, delays_ns):
    # CLK rises 0.1 ns at each read's edge (cycles 1, 2, ...), STROBE 0.1 ns a given delay later
    rows, period = [(0, 0, 0)], 10
    for index, delay in enumerate(delays_ns, start=1):
        edge = (index + 1) * period
        rows += [(edge - 0.05, 0, 0), (edge + 0.05, 1.2, 0)]
        if delay is not None:
            rows += [(edge + delay - 0.05, 1.2, 0), (edge + delay + 0.05, 1.2, 1.2)]
        rows += [(edge + 5, 0, 1.2 * (delay is not None)), (edge + 6, 0, 0)]
    path.write_text("time clk xdut.xper.strobe\n"
                    + "".join(f"{t * 1e-9:.6e} {c:.6e} {s:.6e}\n" for t, c, s in rows))
    return Waves(path)


@pytest.mark.parametrize("delays", [(1.0, 2.0), (2.0, 1.0)])
def test_clock_to_strobe_mean_and_largest(tmp_path, delays):
    waves = clock_and_strobe(tmp_path / "s.txt", delays)
    cycles = [Cycle(), Cycle(read=1, expect=0x5), Cycle(read=2, expect=0xA)]
    assert pattern.strobe_ns(waves, cycles, 10, 1.2) == pytest.approx((1.5, 2.0))


def test_a_read_without_a_strobe_fails(tmp_path):
    waves = clock_and_strobe(tmp_path / "s.txt", (1.0, None))
    cycles = [Cycle(), Cycle(read=1, expect=0x5), Cycle(read=2, expect=0xA)]
    with pytest.raises(ValueError):
        pattern.strobe_ns(waves, cycles, 10, 1.2)

