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
