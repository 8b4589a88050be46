import pytest

from topsram8 import pattern
from topsram8.stimulus import Cycle
from topsram8.waves import Waves


def test_checkerboard_words():
    assert pattern.checkerboard(0) == 0x0 and pattern.checkerboard(1) == 0xF
    assert pattern.checkerboard(4) == 0xF and pattern.inverse(4) == 0x0


def test_half_is_row_incremental():
    rows, words = pattern.half(2)
    assert list(rows) == list(range(8, 16))
    assert words[:3] == [32, 36, 40] and words[8] == 33 and len(words) == 32
    with pytest.raises(ValueError):
        pattern.half(3)


def test_sequence_writes_each_pattern_whole_before_reading_it():
    lines = [[(3 * k) % 16 for k in range(64)], [(5 * k + 1) % 16 for k in range(64)]]
    cycles, energy = pattern.sequence(1, lines)
    written = {}
    for cycle in cycles:
        if cycle.read is not None and cycle.expect is not None and cycle.read in written:
            assert written[cycle.read] == cycle.expect
        if cycle.write:
            assert cycle.write[0] != cycle.read
            written[cycle.write[0]] = cycle.write[1]
    reads = [cycle for cycle in cycles if cycle.read is not None]
    assert len(reads) == 3 * 32 + 8
    assert all(written[word] == lines[1][word] for word in pattern.half(1)[1])
    assert len(energy) == 31
    assert all(cycles[k].read is not None and cycles[k].write is not None for k in energy)
    # the other half is only read, and holds the inverse checkerboard
    assert all(cycle.expect == pattern.inverse(cycle.read) for cycle in reads[-8:])
    assert all(cycle.read >= 32 for cycle in reads[-8:])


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
