import pytest

from topsram8 import wiring

NETLIST = """* column, extracted
.subckt other A B
C0 RBL VSS 1p
.ends
.subckt column RBL SL VSS WBL_R
X0 RBL G SL VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 RBL VSS 3.5e-15
Cw1 VSS RBL 500a
Cw2 SL RBL 2f
Cw3 WBL_R rbl 4.0e-15
Cw4 SL VSS 0.01p
.ends
"""


def test_couplings_add_both_orders_and_every_unit(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text(NETLIST)
    pairs = wiring.couplings(path)
    assert pairs[("RBL", "VSS")] == pytest.approx(4.0)
    total, parts = wiring.net_table(pairs, "RBL")
    assert total == pytest.approx(10.0)
    assert parts == [("VSS", pytest.approx(4.0)), ("WBL_R", pytest.approx(4.0)), ("SL", pytest.approx(2.0))]
    assert wiring.net_table(pairs, "SL")[0] == pytest.approx(12.0)


def test_other_subcircuits_are_left_out(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text(NETLIST)
    assert all(value < 100 for value in wiring.couplings(path).values())


@pytest.mark.parametrize("text", [NETLIST.replace("subckt column", "subckt col"),
                                  NETLIST.replace("3.5e-15", "lots"), NETLIST.replace("Cw4 SL VSS 0.01p", "Cw4 SL")])
def test_garbled_netlists_fail(tmp_path, text):
    path = tmp_path / "column.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        wiring.couplings(path)


def test_a_net_without_capacitance_fails(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text(NETLIST)
    with pytest.raises(ValueError):
        wiring.net_table(wiring.couplings(path), "WBLB")


def test_schematic_loads_follow_the_netlist_writer():
    loads = wiring.schematic_loads()
    assert loads["RBL"]["SL"] == loads["SL"]["RBL"] > 0
    assert loads["WBL"]["WBLB"] == loads["WBLB"]["WBL"] > 0
    assert loads["RBL"]["WBL_R"] == loads["WBL"]["RBL_L"]
    assert "VSS" not in loads
