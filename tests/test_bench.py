import pytest

from topsram8 import bench, ngspice
from topsram8.stimulus import Cycle


def make_run(tmp_path):
    header = "* tt\n.temp 25\n.param vdd=1.2\n.param period_ns=10\n"
    return bench.Run(header=header, netlist=None, process="tt", vdd=1.2, temp=25, period_ns=10,
                     seed=1, folder=tmp_path)


def test_a_stopped_step_is_run_again_on_a_finer_grid(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, workdir, name):
        decks.append((name, deck))
        (tmp_path / f"{name}.log").write_text(f"log {len(decks)}")
        if len(decks) == 1:
            raise ngspice.TimestepError("stopped")
        (tmp_path / f"{name}.txt").write_text("time dout3\n0 0\n1e-9 0\n2e-9 0\n")
        return "log"

    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr(ngspice, "includes", lambda netlist: "")
    bench.simulate(make_run(tmp_path), "slice", [Cycle()], 7, ["v(dout3)"], "probe")
    assert [name for name, _ in decks] == ["probe", "probe"]
    assert "tran 0.25n 20n 0 0.25n" in decks[0][1] and "tran 0.2n 20n 0 0.2n" in decks[1][1]
    assert "method=trap" not in decks[1][1]
    assert (tmp_path / "probe_first.log").read_text() == "log 1"


def test_a_second_stop_is_run_with_trapezoidal_integration_and_a_third_fails(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, workdir, name):
        decks.append(deck)
        (tmp_path / f"{name}.log").write_text(f"log {len(decks)}")
        raise ngspice.TimestepError("stopped")

    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr(ngspice, "includes", lambda netlist: "")
    with pytest.raises(ngspice.TimestepError):
        bench.simulate(make_run(tmp_path), "slice", [Cycle()], 7, ["v(dout3)"], "probe", period_ns=10)
    assert len(decks) == 3
    assert "method=trap" not in decks[0] + decks[1]
    assert "tran 0.25n 20n 0 0.25n" in decks[2] and "\noption klu\noption method=trap\n" in decks[2]
    assert (tmp_path / "probe_finer.log").read_text() == "log 2"


def test_a_deck_without_one_transient_line_is_refused():
    with pytest.raises(ValueError):
        ngspice.finer("* no analysis\n.control\n.endc\n")
    with pytest.raises(ValueError):
        ngspice.finer("tran 1n 10n 0 1n\ntran 1n 20n 0 1n\n")


def test_any_other_failure_is_not_retried(tmp_path, monkeypatch):
    def fake_run(deck, workdir, name):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr(ngspice, "includes", lambda netlist: "")
    with pytest.raises(RuntimeError):
        bench.simulate(make_run(tmp_path), "slice", [Cycle()], 7, ["v(dout3)"], "probe")
