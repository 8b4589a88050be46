import pytest

from topsram8 import bench, ngspice
from topsram8.stimulus import Cycle


def make_run(tmp_path):
    header = "* tt\n.temp 25\n.param vdd=1.2\n.param period_ns=10\n"
    return bench.Run(header=header, netlist=None, process="tt", vdd=1.2, temp=25, period_ns=10,
                     seed=1, folder=tmp_path)


def test_a_stopped_deck_fails_and_is_not_run_again(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, workdir, name):
        decks.append(deck)
        raise ngspice.TimestepError("stopped")

    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr(ngspice, "includes", lambda netlist: "")
    with pytest.raises(ngspice.TimestepError):
        bench.simulate(make_run(tmp_path), "slice", [Cycle()], 7, ["v(dout3)"], "probe")
    assert len(decks) == 1


def test_any_other_failure_is_not_retried(tmp_path, monkeypatch):
    def fake_run(deck, workdir, name):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr(ngspice, "includes", lambda netlist: "")
    with pytest.raises(RuntimeError):
        bench.simulate(make_run(tmp_path), "slice", [Cycle()], 7, ["v(dout3)"], "probe")
