import pytest

from topsram8.waves import Waves, bits, wrong_bits


def write(path, header, rows):
    path.write_text(header + "\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))
    return path


@pytest.fixture
def ramp(tmp_path):
    # v(a) rises 0 to 1.2 V over 0 to 1 ns, then falls back by 2 ns; i(vdd) is -1 mA throughout
    rows = [(0.0, 0.0, 0.0, -1e-3), (1e-9, 1.2, 1e-9, -1e-3), (2e-9, 0.0, 2e-9, -1e-3)]
    return Waves(write(tmp_path / "w.txt", "time v(a) time i(vdd)", rows))


def test_rising_and_falling_crossings(ramp):
    assert ramp.crossing("a", 0.6, True, 0) == pytest.approx(0.5e-9)
    assert ramp.crossing("a", 0.6, False, 0) == pytest.approx(1.5e-9)
    assert ramp.crossing("a", 0.3, True, 0) == pytest.approx(0.25e-9)


def test_crossing_respects_its_window(ramp):
    assert ramp.crossing("a", 0.6, True, 0.6e-9) is None
    assert ramp.crossing("a", 0.6, False, 0, 1.2e-9) is None


def test_level_and_integral(ramp):
    assert ramp.at("a", 0.25e-9) == pytest.approx(0.3)
    assert ramp.integral("i(vdd)", 0.5e-9, 1.5e-9) == pytest.approx(-1e-12)
    assert ramp.integral("a", 0, 2e-9) == pytest.approx(1.2e-9)


def test_outside_the_run_fails(ramp):
    with pytest.raises(ValueError):
        ramp.at("a", 3e-9)
    with pytest.raises(ValueError):
        ramp.integral("a", 0, 3e-9)
    with pytest.raises(KeyError):
        ramp["b"]


def test_bits_and_undecided_levels(tmp_path):
    rows = [(0.0, 1.2, 0.0, 0.6, 0.1), (1e-9, 1.2, 0.0, 0.6, 0.1)]
    waves = Waves(write(tmp_path / "d.txt", "time d0 d1 d2 d3", rows))
    levels = bits(waves, ["d0", "d1", "d2", "d3"], 0.5e-9, 1.2)
    assert levels == [1, 0, None, 0]
    assert wrong_bits(levels, 0b0001) == 1
    assert wrong_bits(levels, 0b0101) == 1
    assert wrong_bits(levels, 0b1010) == 4


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1\n1e-9 1 2\n",
                                  "time v(a)\n1e-9 1\n0 1\n"])
def test_garbled_files_fail(tmp_path, text):
    (tmp_path / "g.txt").write_text(text)
    with pytest.raises(ValueError):
        Waves(tmp_path / "g.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Waves(tmp_path / "none.txt")


def test_source_current_under_its_branch_name(tmp_path):
    rows = [(0.0, -2e-3), (1e-9, -2e-3)]
    waves = Waves(write(tmp_path / "b.txt", "time vdd#branch", rows))
    assert waves.integral("i(vdd)", 0, 1e-9) == pytest.approx(-2e-12)


def test_node_voltage_under_its_bare_name(tmp_path):
    rows = [(0.0, 0.0), (1e-9, 1.2)]
    waves = Waves(write(tmp_path / "n.txt", "time clk", rows))
    assert waves.crossing("v(clk)", 0.6, True, 0) == pytest.approx(0.5e-9)
