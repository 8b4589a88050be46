import pytest

from topsram8 import column
from topsram8.stimulus import Cycle
from topsram8.trim import Trim
from topsram8.waves import Waves

NAMES = ["clk", "dout3", "xdut.xper.strobe", "xdut.xcore.xcol15.xs_sn", "xdut.ssl", "xdut.pcb3",
         "xdut.xcore.rwl15"]


def edge(time_ns, rising, width=0.02):
    """Breakpoints of a 0 to 1 V step (or 1 to 0 V) centred on a time in cycle 1 (10 to 20 ns)."""
    low, high = (0.0, 1.0) if rising else (1.0, 0.0)
    return [(10.0, low), (time_ns - width, low), (time_ns + width, high), (20.0, high)]


def waves_with(tmp_path, edges):
    import numpy as np
    grid = np.linspace(10e-9, 20e-9, 2001)
    columns = []
    for name in NAMES:
        points = edges[name]
        columns.append(np.interp(grid * 1e9, [p[0] for p in points], [p[1] for p in points]))
    rows = np.column_stack([grid] + columns)
    (tmp_path / "t.txt").write_text("time " + " ".join(NAMES) + "\n"
                                    + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))
    return Waves(tmp_path / "t.txt")


def timing_edges(**moved):
    times = {"clk": 10.5, "dout3": 14.0, "xdut.xper.strobe": 13.0, "xdut.xcore.xcol15.xs_sn": 12.5,
             "xdut.ssl": 13.2, "xdut.pcb3": 13.9, "xdut.xcore.rwl15": 13.8} | moved
    rising = {"clk": True, "dout3": False, "xdut.xper.strobe": True, "xdut.xcore.xcol15.xs_sn": True,
              "xdut.ssl": False, "xdut.pcb3": False, "xdut.xcore.rwl15": False}
    return {name: edge(times[name], rising[name]) for name in NAMES}


def test_read_timing_of_known_edges(tmp_path):
    figures = column.read_timing(waves_with(tmp_path, timing_edges()), 0, 10, 1.0)
    assert figures["t_access_ns"] == pytest.approx(3.5, abs=0.01)
    assert figures["margin_ns"] == pytest.approx(0.5, abs=0.01)
    # the wordline falls before the precharge returns, so it sets the hold
    assert figures["latch_hold_ns"] == pytest.approx(0.6, abs=0.01)


def test_latch_hold_takes_the_earlier_of_precharge_and_wordline(tmp_path):
    edges = timing_edges(**{"xdut.pcb3": 13.5, "xdut.xcore.rwl15": 13.9})
    figures = column.read_timing(waves_with(tmp_path, edges), 0, 10, 1.0)
    assert figures["latch_hold_ns"] == pytest.approx(0.3, abs=0.01)


def test_strobe_before_the_trip_gives_a_negative_margin(tmp_path):
    edges = timing_edges(**{"xdut.xper.strobe": 12.0})
    assert column.read_timing(waves_with(tmp_path, edges), 0, 10, 1.0)["margin_ns"] < 0


def test_a_missing_edge_fails(tmp_path):
    edges = timing_edges()
    edges["dout3"] = [(10.0, 1.0), (20.0, 1.0)]
    with pytest.raises(RuntimeError):
        column.read_timing(waves_with(tmp_path, edges), 0, 10, 1.0)


def test_sequences_check_both_values_of_the_farthest_cell():
    expected = [cycle.expect for cycle in column.farthest_cycles() if cycle.expect is not None]
    assert sorted(expected) == [0x0, 0xF]
    access = column.access_cycles()
    assert [cycle.expect for cycle in access if cycle.expect is not None] == [0xF, 0x0, 0xF, 0x0]
    assert access[3].write is not None and access[2].read & 3 != access[3].read & 3


def test_slowest_trip_is_the_latest_cell_and_needs_one():
    found = Trim(code=5, first_passing=4, predicted=5, trip_ns={0: 3.2, 1: None, 2: 3.9}, close_ns={})
    assert column.slowest_trip_ns(found) == 3.9
    with pytest.raises(ValueError):
        column.slowest_trip_ns(Trim(code=7, first_passing=None, predicted=7, trip_ns={0: None}, close_ns={}))
