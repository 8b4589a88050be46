import importlib.util
import re
from pathlib import Path

import pytest

from topsram8 import decks
from topsram8.ngspice import run
from topsram8.stimulus import Cycle

ROOT = Path(__file__).resolve().parent.parent


def printed(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def dips(depths, supply=1.2):
    """A PWL bitline with a 200 ps triangular dip of the given depth, in V, at the middle of each window."""
    points = [(0.0, supply)]
    for start, depth in sorted(depths.items()):
        points += [(start + 4.9, supply), (start + 5.0, supply - depth), (start + 5.1, supply)]
    return " ".join(f"{time:g}n {level:g}" for time, level in points)


def droop_figures(tmp_path, depths):
    deck = "* droop measure on a known bitline\n"
    deck += "VS vdd 0 1.2\n"
    deck += f"VB src 0 PWL({dips(depths)})\nRB src rbl 1\nCB rbl 0 1f\n"
    deck += decks.droop_control(decks.DROOP_CASES, "vdd", "rbl", 130)
    return printed(run(deck, tmp_path, "droop"))


def test_droop_known_dips_per_case(tmp_path):
    # dips at 25 ns (standby), 45 ns (steady), 65 ns (column 15 selected), 75 ns (column), 95 ns (write),
    # 105 ns (neighbour), 115 ns (between cases) and 125 ns (stay_high)
    figures = droop_figures(tmp_path, {20: 0.010, 40: 0.020, 60: 0.500, 70: 0.040, 90: 0.080, 100: 0.030,
                                       110: 0.400, 120: 0.060})
    assert figures["droop_standby_mv"] == pytest.approx(10, rel=0.02)
    assert figures["droop_steady_mv"] == pytest.approx(20, rel=0.02)
    assert figures["droop_column_mv"] == pytest.approx(40, rel=0.02)
    assert figures["droop_write_mv"] == pytest.approx(80, rel=0.02)
    assert figures["droop_neighbour_mv"] == pytest.approx(30, rel=0.02)
    assert figures["droop_stay_high_mv"] == pytest.approx(60, rel=0.02)
    assert figures["droop_mv"] == pytest.approx(80, rel=0.02)


def test_droop_worst_in_the_other_order(tmp_path):
    figures = droop_figures(tmp_path, {20: 0.090, 40: 0.030, 70: 0.020, 90: 0.010, 100: 0.050, 120: 0.070})
    assert figures["droop_standby_mv"] == pytest.approx(90, rel=0.02)
    assert figures["droop_write_mv"] == pytest.approx(10, rel=0.02)
    assert figures["droop_mv"] == pytest.approx(90, rel=0.02)


def test_droop_worst_in_a_neighbour_case(tmp_path):
    figures = droop_figures(tmp_path, {20: 0.010, 40: 0.010, 70: 0.010, 90: 0.010, 100: 0.020, 120: 0.120})
    assert figures["droop_neighbour_mv"] == pytest.approx(20, rel=0.02)
    assert figures["droop_mv"] == pytest.approx(120, rel=0.02)


def test_droop_measure_fails_on_a_missing_node(tmp_path):
    deck = "* droop measure without its bitline\nVS vdd 0 1.2\nRS vdd 0 1k\n"
    deck += decks.droop_control(decks.DROOP_CASES, "vdd", "rbl", 100)
    with pytest.raises(RuntimeError):
        run(deck, tmp_path, "missing")


@pytest.mark.parametrize("sink, expected", [("RL vdd 0 2.34375meg", 2.0), ("IL 0 vdd 256n", -1.0)])
def test_leakage_per_bit_of_a_known_load(tmp_path, sink, expected):
    # 1.2 V across 2.34375 Mohm draws 512 nA, or 2 nA a bit; a source that pushes current back reads negative
    deck = f"* leakage measure on a known load\nVDD vdd 0 1.2\n{sink}\n"
    deck += decks.leakage_control("VDD", decks.LEAKAGE_WINDOWS_NS, 150, 256)
    figures = printed(run(deck, tmp_path, "leakage"))
    assert figures["na_per_bit"] == pytest.approx(expected, rel=0.01)
    assert figures["na_per_bit_early"] == pytest.approx(expected, rel=0.01)


def test_committed_cases_pass():
    decks.check_cases(decks.DROOP_CYCLES, decks.DROOP_CASES)


def changed(index, cycle):
    cycles = list(decks.DROOP_CYCLES)
    cycles[index] = cycle
    return cycles


def cases(**moved):
    return decks.DROOP_CASES | moved


@pytest.mark.parametrize("cycles, cases", [
    (decks.DROOP_CYCLES, {name: cycles for name, cycles in decks.DROOP_CASES.items() if name != "write"}),
    (decks.DROOP_CYCLES, cases(steady=(2, 4))),
    (decks.DROOP_CYCLES, cases(column=(5,))),
    (decks.DROOP_CYCLES, cases(write=(9,))),
    (decks.DROOP_CYCLES, cases(neighbour=(10,))),
    (decks.DROOP_CYCLES, cases(neighbour=(8,))),
    (decks.DROOP_CYCLES, cases(stay_high=(9,))),
    (decks.DROOP_CYCLES, cases(stay_high=(5,))),
    (changed(0, Cycle(read=20)), decks.DROOP_CASES),
    (changed(5, Cycle(read=20, write=(36, 0xF))), decks.DROOP_CASES),
    (changed(3, Cycle(read=21)), decks.DROOP_CASES),
    (changed(7, Cycle(read=20, write=(39, 0x0))), decks.DROOP_CASES),
    (changed(8, Cycle(read=20, write=(39, 0xF))), decks.DROOP_CASES),
    (changed(8, Cycle(read=20, write=(23, 0x0))), decks.DROOP_CASES),
    (changed(10, Cycle(read=20, write=(36, 0x0))), decks.DROOP_CASES),
    (changed(11, Cycle(read=23, write=(36, 0x0))), decks.DROOP_CASES),
    (changed(4, Cycle(read=20, write=(27, 0x0))), decks.DROOP_CASES),
])
def test_cases_that_miss_their_setup_fail(cycles, cases):
    with pytest.raises(ValueError):
        decks.check_cases(cycles, cases)


def test_follow_supply_turns_unit_levels_into_vdd():
    text = "VDD VDD 0 1\nVRE SRE 0 PWL(0n 0 14.7n 0 15n 1)\n.ic v(x.q)=1\n.ic v(x.qb)=0"
    assert decks.follow_supply(text).split("\n") == [
        "VDD VDD 0 {vdd}", "VRE SRE 0 PWL(0n 0 14.7n 0 15n {vdd})", ".ic v(x.q)={vdd}", ".ic v(x.qb)=0"]


@pytest.mark.parametrize("text", ["VRE SRE 0 PWL(0n 0 15n 1.2)", "VRE SRE 0 PWL(0n 0 15n)",
                                  ".ic v(x.q)=0.6", "VDD VDD 0 1.2"])
def test_follow_supply_refuses_other_levels(text):
    with pytest.raises(ValueError):
        decks.follow_supply(text)


def test_checkerboard_alternates_in_both_directions():
    initial = decks.checkerboard()
    assert len(initial) == 2 * 256
    assert initial["xdut.xcore.xcol0.q0"] == 0
    assert initial["xdut.xcore.xcol1.q0"] == 1
    assert initial["xdut.xcore.xcol0.q1"] == 1
    assert initial["xdut.xcore.xcol15.q15"] == 0
    stored = [name for name in initial if ".q" in name and ".qb" not in name]
    assert len(stored) == 256
    assert all(initial[name] + initial[name.replace(".q", ".qb")] == 1 for name in stored)


def readphase_writer():
    spec = importlib.util.spec_from_file_location("readphase", ROOT / "benches/readphase.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    return writer


def readphase_deck():
    """The deck that benches/readphase.py writes."""
    return readphase_writer().deck()


def test_readphase_reads_run_back_to_back_with_alternating_values():
    writer = readphase_writer()
    cycles = writer.CYCLES
    assert cycles[0].read is None and cycles[-1].read is None
    burst = cycles[1:-1]
    assert len(burst) >= 6 and all(cycle.read is not None for cycle in burst)
    values = [cycle.expect for cycle in burst]
    assert all(first != second for first, second in zip(values, values[1:]))
    for cycle in burst:
        row, column = cycle.read >> 2, cycle.read & 3
        assert column == 3 and writer.stored(row) == cycle.expect


@pytest.mark.parametrize("name, write", [("droop", decks.droop_deck), ("leakage", decks.leakage_deck),
                                         ("readphase", readphase_deck)])
def test_committed_decks_are_the_generated_ones(name, write):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == write()
