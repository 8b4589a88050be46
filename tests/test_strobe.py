import math

import pytest

from topsram8.strobe import (crossing, functional_code, lowest_passing, measure_read, parse_stacks,
                             parse_vtrip, read_table, relative_sigma, slow_cell_trip, step_ratios)


def ramp_table(rck, strobe, rwl, trip_start, dout):
    """A read at 1 V: each signal a 0.1 ns ramp from its start time, RBL falling from trip_start."""
    times = [k * 0.01e-9 for k in range(1001)]

    def up(start):
        return [min(1.0, max(0.0, (t - start) / 0.1e-9)) for t in times]

    return {"time": times, "xdut.xper.rck": up(rck), "xdut.xper.strobe": up(strobe),
            "xdut.xcore.rwl15": up(rwl), "xdut.xcore.rbl15": [1 - v for v in up(trip_start)],
            "dout3": [dout] * len(times)}


def test_crossing_known_edges():
    times, values = [0, 1, 2, 3], [0, 0, 1, 1]
    assert crossing(times, values, 0.5, True) == pytest.approx(1.5)
    assert crossing(times, [1, 1, 0, 0], 0.25, False) == pytest.approx(1.75)
    with pytest.raises(ValueError):
        crossing(times, values, 0.5, False)


def test_crossing_after_a_start_time():
    times, values = [0, 1, 2, 3, 4], [0, 1, 0, 1, 1]
    assert crossing(times, values, 0.5, True, after=1.0) == pytest.approx(2.5)


def test_measure_read_times():
    table = ramp_table(rck=1e-9, strobe=2e-9, rwl=1.5e-9, trip_start=1.6e-9, dout=0.0)
    read = measure_read(table, 0.5e-9, 10e-9, 1.0, 0.5)
    assert read["strobe_ns"] == pytest.approx(1.0, abs=0.01)
    assert read["rwl_ns"] == pytest.approx(0.5, abs=0.01)
    assert read["trip_ns"] == pytest.approx(0.6, abs=0.01)
    assert read["dout"] == 0


def test_measure_read_without_discharge_has_no_trip():
    table = ramp_table(rck=1e-9, strobe=2e-9, rwl=1.5e-9, trip_start=20e-9, dout=1.0)
    read = measure_read(table, 0.5e-9, 10e-9, 1.0, 0.5)
    assert math.isinf(read["trip_ns"]) and read["dout"] == 1


def test_measure_read_without_rck_fails():
    table = ramp_table(rck=1e-9, strobe=2e-9, rwl=1.5e-9, trip_start=1.6e-9, dout=0.0)
    table["xdut.xper.rck"] = [0.0] * len(table["time"])
    with pytest.raises(ValueError):
        measure_read(table, 0.5e-9, 10e-9, 1.0, 0.5)


def test_step_ratios():
    assert step_ratios([1.0, 1.1, 1.32]) == pytest.approx([1.1, 1.2])
    assert step_ratios([2.0, 1.0]) == pytest.approx([0.5])
    with pytest.raises(ValueError):
        step_ratios([1.0])


@pytest.mark.parametrize("delays, required, code", [
    ([1.0, 1.2, 1.4], 1.1, 1), ([1.0, 1.2, 1.4], 0.5, 0), ([1.0, 1.2, 1.4], 1.5, None),
    ([1.4, 1.2, 1.0], 1.1, 0)])
def test_lowest_passing(delays, required, code):
    assert lowest_passing(delays, required) == code


def test_functional_code_needs_every_later_code():
    assert functional_code([{"dout": 1}, {"dout": 0}, {"dout": 0}]) == 1
    assert functional_code([{"dout": 0}, {"dout": 1}, {"dout": 0}]) == 2
    assert functional_code([{"dout": 1}, {"dout": 1}]) is None
    with pytest.raises(ValueError):
        functional_code([])


def test_slow_cell_trip():
    assert slow_cell_trip(1.5, 1.0, 0.1) == pytest.approx(1.0 + 0.5 / 0.7)
    assert slow_cell_trip(1.5, 1.0, 0.0) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        slow_cell_trip(1.0, 1.5, 0.1)
    with pytest.raises(ValueError):
        slow_cell_trip(1.5, 1.0, 0.4)


def test_relative_sigma():
    assert relative_sigma([9.0, 11.0]) == pytest.approx(math.sqrt(2) / 10)
    with pytest.raises(ValueError):
        relative_sigma([1.0])


def test_parse_stacks_counts_every_stack():
    log = "\n".join(f"i(vi{k}) = 1.0e-05" for k in range(200))
    assert parse_stacks(log)[0] == pytest.approx(1e-5)
    with pytest.raises(ValueError):
        parse_stacks("i(vi0) = 1e-05\n")


def test_parse_vtrip():
    assert parse_vtrip("x\nvtrip_result 0.52\n") == pytest.approx(0.52)
    with pytest.raises(ValueError):
        parse_vtrip("vtrip = failed\n")


def test_read_table(tmp_path):
    path = tmp_path / "slice.txt"
    path.write_text(" time v(dout3)\n 0 0.1\n 1e-9 0.9\n")
    assert read_table(path)["dout3"] == [0.1, 0.9]
    path.write_text(" time v(dout3)\n 0 0.1\n 1e-9 nonsense\n")
    with pytest.raises(ValueError):
        read_table(path)
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "missing.txt")
