import pytest

from topsram8 import trim
from topsram8.bench import retarget

CLOSES = {code: 1.0 + 0.1 * code for code in range(8)}


def test_checkerboard_of_the_critical_column():
    assert [trim.stored(row) for row in range(4)] == [1, 0, 1, 0]
    assert trim.word(15) == 63 and trim.word_value(0) == 0xF and trim.word_value(15) == 0


def test_prediction_takes_the_first_strobe_after_the_slowest_trip():
    assert trim.predict({1: 1.05, 3: 1.25}, CLOSES) == 3
    assert trim.predict({1: 1.25, 3: 1.05}, CLOSES) == 3
    assert trim.predict({1: 0.5}, CLOSES) == 0
    assert trim.predict({1: 2.5}, CLOSES) == 7
    assert trim.predict({1: 1.2, 3: None}, CLOSES) == 7


def test_prediction_needs_every_code():
    with pytest.raises(ValueError):
        trim.predict({1: 1.0}, {0: 1.0})
    with pytest.raises(ValueError):
        trim.predict({}, CLOSES)


def test_slowest_row_in_both_orders():
    assert trim.slowest_row({1: 1.2, 3: 1.4}) == 3
    assert trim.slowest_row({1: 1.4, 3: 1.2}) == 1
    assert trim.slowest_row({1: 1.4, 3: None}) == 3


def search(first_passing, start):
    """Runs decide() against a die whose reads pass from a given code on."""
    passing, failing, code = set(), set(), start
    for _ in range(trim.MOST_CONFIRMATIONS):
        all_right = first_passing is not None and code >= first_passing
        lower = None if code == 0 else (first_passing is not None and code - 1 >= first_passing)
        step, code = trim.decide(code, all_right, lower, passing, failing)
        if step != "try":
            return step, code
    raise AssertionError("no decision")


@pytest.mark.parametrize("first", range(8))
@pytest.mark.parametrize("start", [0, 3, 7])
def test_search_finds_the_first_passing_code_from_any_prediction(first, start):
    assert search(first, start) == ("done", first)


def test_search_fails_when_no_code_passes():
    assert search(None, 4) == ("fail", None)


def test_retarget_moves_supply_temperature_and_period_only():
    header = "* ss\n.lib x mos_ss\n.option seed=3\n.temp 85\n.param vdd=1.08\n.param period_ns=10\n"
    moved = retarget(header, 1.0, 25, 40)
    assert ".temp 25" in moved and ".param vdd=1" in moved and ".param period_ns=40" in moved
    assert ".lib x mos_ss" in moved and "seed=3" in moved and "1.08" not in moved
    with pytest.raises(ValueError):
        retarget("* no conditions\n", 1.0, 25, 40)


def test_measurement_reads_every_row_with_each_code_once_on_the_cells_that_hold_1():
    codes = trim.measure_codes()
    assert len(codes) == trim.ROWS
    assert [code for row, code in enumerate(codes) if trim.stored(row)] == list(range(trim.CODES))
    assert all(code == trim.CODES - 1 for row, code in enumerate(codes) if not trim.stored(row))


def test_confirmation_steps_the_code_down_only_in_a_cycle_with_re_low():
    cycles, codes = trim.confirm_cycles(4, 9)
    assert codes == [4, 4, 3]
    assert [c.read for c in cycles] == [trim.word(9), None, trim.word(9)]
    assert cycles[0].expect == trim.word_value(9) == 0x0
    cycles, codes = trim.confirm_cycles(0, 9)
    assert codes == [0] and len(cycles) == 1


def test_measurement_fits_the_slots_of_the_deck():
    cycles, codes = trim.measure_cycles()
    assert len(cycles) == len(codes) == trim.SLOTS
    assert [c.read for c in cycles] == [trim.word(r) for r in range(16)]
    assert trim.read_sample_ns(0) == 60


def test_trim_check_reads_a_trim_printout_and_refuses_a_garbled_one():
    from topsram8 import trimcheck
    text = ("trim: first passing code 5, predicted 4, confirmations [(4, False, None), (5, True, False)], "
            "27 cycles, cpu 88 s\ncode = 6\n")
    result = trimcheck.parse(text)
    assert (result["code"], result["first"], result["predicted"], result["cpu_s"]) == (6, "5", 4, 88)
    with pytest.raises(ValueError):
        trimcheck.parse(text.replace("code = 6", "code 6"))


def test_a_mismatch_sample_is_trimmed_on_its_own_netlist():
    from topsram8.bench import Run
    run = Run(header=".lib x mos_ss_mismatch\n", netlist=None, process="ss", vdd=1.0, temp=0,
              period_ns=40, seed=3, folder=".")
    assert trim.trim_top(run) == "slice"
    assert trim.trim_top(Run(**{**run.__dict__, "header": ".lib x mos_ss\n"})) == "readpath"
