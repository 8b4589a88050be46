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


def test_every_die_is_trimmed_on_the_read_path():
    import inspect
    assert inspect.signature(trim.production_trim).parameters["top"].default == "readpath"


def fake_trim(first, slowest_ps):
    closes = {code: 1000.0 + 100 * code for code in range(8)}
    return {"code": min(first + 1, 7), "first": str(first), "predicted": first, "cpu_s": 100,
            "slowest_ps": slowest_ps, "close_ps": closes}


def test_trim_check_names_the_trims_that_differ_and_their_margin():
    from topsram8 import trimcheck
    results = {("tt", None, "readpath"): fake_trim(3, 1290.0), ("tt", None, "slice"): fake_trim(4, 1310.0),
               ("ss", None, "readpath"): fake_trim(5, 1400.0), ("ss", None, "slice"): fake_trim(5, 1410.0)}
    assert trimcheck.agree(results, [("ss", None)]) and not trimcheck.agree(results, [("tt", None)])
    lines = trimcheck.summary(results, [("tt", None), ("ss", None)], "at every corner")
    assert lines[0] == "The read path and the full slice differ at tt."
    assert "within 10 ps" in lines[1]
    assert trimcheck.summary(results, [("ss", None)], "at every corner") == [
        "The read path finds the same first passing code and code as the full slice at every corner."]
    failed = results | {("ss", None, "slice"): {"error": "stopped"}}
    assert not trimcheck.agree(failed, [("ss", None)])
    assert any("failed: stopped" in line for line in trimcheck.table({"ss": (results[("ss", None, "readpath")],
                                                                            failed[("ss", None, "slice")])}, "Corner"))
