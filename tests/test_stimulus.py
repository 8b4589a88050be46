import pytest

from topsram8.pattern import STEP_SHARE, step_share
from topsram8.smoke import read_words
from topsram8.stimulus import Cycle, control, edge_ns, pin_levels, sample_ns, waveforms


def test_edges_and_sample_points():
    assert edge_ns(0, 10) == 10
    assert edge_ns(3, 40) == 160
    assert sample_ns(2, 10) == pytest.approx(39.9)


def test_pin_levels_of_a_read_and_write():
    levels = pin_levels(Cycle(read=0b100110, write=(0b000001, 0b1010)), trim=5)
    assert levels["RE"] == 1 and levels["WE"] == 1
    assert [levels[f"RA{bit}"] for bit in range(6)] == [0, 1, 1, 0, 0, 1]
    assert [levels[f"WA{bit}"] for bit in range(6)] == [1, 0, 0, 0, 0, 0]
    assert [levels[f"DIN{bit}"] for bit in range(4)] == [0, 1, 0, 1]
    assert [levels[f"TRIM{bit}"] for bit in range(3)] == [1, 0, 1]


def test_idle_cycle_enables_nothing():
    levels = pin_levels(Cycle(), trim=0)
    assert levels["RE"] == 0 and levels["WE"] == 0


@pytest.mark.parametrize("cycle, trim", [(Cycle(read=64), 0), (Cycle(write=(3, 16)), 0),
                                         (Cycle(write=(-1, 0)), 0), (Cycle(), 8)])
def test_out_of_range_cycles_fail(cycle, trim):
    with pytest.raises(ValueError):
        pin_levels(cycle, trim)


def test_inputs_change_a_quarter_period_before_their_edge():
    points = waveforms([Cycle(), Cycle(write=(0, 1))], period_ns=10, trim=0, vdd=1.2)
    rise = [time for time, value in points["DIN0"] if value == 1.2]
    assert rise == [pytest.approx(17.8)]
    clock_highs = [time for time, value in points["CLK"] if value == 1.2]
    assert clock_highs[:2] == [pytest.approx(10.3), pytest.approx(15.0)]
    assert points["WE"][-1] == (pytest.approx(17.8), 1.2)


def write_dout(path, rows):
    text = "time dout0 dout1 dout2 dout3\n"
    text += "".join(" ".join(str(value) for value in row) + "\n" for row in rows)
    path.write_text(text)


def test_read_words_takes_the_level_before_the_next_edge(tmp_path):
    # word 0x9 held over cycle 1, then 0x6 just after the edge of cycle 2
    cycles = [Cycle(), Cycle(read=0)]
    rows = [(0, 0, 0, 0, 0), (29.8e-9, 1.2, 0, 0, 1.2), (30.0e-9, 1.2, 0, 0, 1.2),
            (30.2e-9, 0, 1.2, 1.2, 0)]
    write_dout(tmp_path / "dout.txt", rows)
    assert read_words(tmp_path / "dout.txt", cycles, 10, 1.2) == {1: 0x9}


def test_read_words_fails_on_a_short_or_empty_run(tmp_path):
    cycles = [Cycle(), Cycle(read=0)]
    write_dout(tmp_path / "short.txt", [(0, 0, 0, 0, 0), (20e-9, 1.2, 0, 0, 0)])
    with pytest.raises(ValueError):
        read_words(tmp_path / "short.txt", cycles, 10, 1.2)
    write_dout(tmp_path / "empty.txt", [])
    with pytest.raises(ValueError):
        read_words(tmp_path / "empty.txt", cycles, 10, 1.2)


def test_edges_keep_their_width_past_one_microsecond():
    from topsram8.stimulus import pwl
    text = pwl([(5000.0, 0.0), (5000.3, 1.2)])
    assert text == "5000.0000n 0 5000.3000n 1.2"


def test_slot_parameters_of_the_read_path():
    from topsram8.stimulus import slot_parameters
    values = slot_parameters([Cycle(), Cycle(read=0b111101)], [7, 2], 3, "readpath")
    assert values["re_0"] == 0 and values["re_1"] == 1 and values["re_2"] == 0
    assert [values[f"ra{bit}_1"] for bit in range(6)] == [1, 0, 1, 1, 1, 1]
    assert [values[f"trim{bit}_1"] for bit in range(3)] == [0, 1, 0]
    assert [values[f"trim{bit}_2"] for bit in range(3)] == [0, 1, 0]
    assert "we_0" not in values and "din0_0" not in values
    with pytest.raises(ValueError):
        slot_parameters([Cycle()] * 4, [0] * 4, 3, "readpath")


def test_slot_waveforms_change_a_quarter_period_before_the_edge():
    from topsram8.stimulus import slot_waveforms
    points = slot_waveforms(2, 40, "readpath")
    assert points["RE"][3] == (pytest.approx(70.0), "{vdd*re_0}")
    assert points["RE"][4] == (pytest.approx(70.3), "{vdd*re_1}")
    assert points["TRIM0"][3] == (pytest.approx(70.0), "{vdd*trim0_0}")
    assert points["CLK"][5:7] == [(pytest.approx(80.0), 0.0), (pytest.approx(80.3), "{vdd}")]


def test_slot_sources_keep_the_pin_order_of_the_plain_testbench():
    from topsram8.stimulus import slot_waveforms
    assert list(slot_waveforms(2, 10, "slice")) == list(waveforms([Cycle()], 10, 0, 1.0))


def test_every_latch_of_each_top_starts_set():
    from topsram8.stimulus import latch_states
    macro = latch_states("topsram8", 1.2)
    assert macro["xdut.xreg.xfwe.s"] == 1.2 and macro["xdut.xcore.xcol3.xs.ln"] == 0
    assert macro["xdut.xcore.xcol15.xw_x"] == 1.2 and macro["xdut.xcore.so15"] == 1.2
    assert sum(1 for node in macro if node.endswith(".s")) == 18 and len(macro) == 18 + 16 * 4 + 8
    path = latch_states("readpath", 1.0)
    assert "xdut.xfra5.s" in path and "xdut.xcore.xwn14.x" in path and "xdut.xcore.xcol3.xs.ln" not in path
    assert "xdut.xfwe.s" in latch_states("slice", 1.0) and "xdut.xfre.s" in path


@pytest.mark.parametrize("period_ns, step", [(10, "0.25n"), (40, "0.25n")])
def test_pattern_steps_a_fortieth_of_the_period_up_to_the_cap(period_ns, step):
    assert f"tran {step} 1000n 0 {step}\n" in control(1000, period_ns, "", "out.txt", share=STEP_SHARE)


@pytest.mark.parametrize("process, step", [("tt", "0.25n"), ("ss", "0.25n"), ("ff", "0.1n")])
def test_pattern_keeps_a_hundredth_at_ff_only(process, step):
    assert f"tran {step} 1000n 0 {step}\n" in control(1000, 10, "", "out.txt", share=step_share(process))
