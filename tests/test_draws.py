from topsram8 import draws
from topsram8.ngspice import ROOT, cells

HEADER = "* ss sample 1\n.temp 0\n.param vdd=1.08\n.param period_ns=10\n"
WRITE_PATH = ("xdut.xcore.xwr", "xdut.xcore.xww", "xdut.xwper.", "xdut.xfwe.", "xdut.xfwa", "xdut.xfd")


def schematic_decks(tmp_path):
    """Both decks with the drawn column's schematic, which has the extraction's devices."""
    netlist = tmp_path / "cells.spice"
    text = "".join((ROOT / "build/netlist" / f"{cell}.spice").read_text() for cell in cells())
    netlist.write_text(text + (ROOT / "spice/column.spice").read_text())
    return draws.decks(HEADER, tmp_path, netlist)


def test_the_read_path_is_the_first_part_of_the_slice(tmp_path):
    path, full = (draws.devices(deck) for deck in schematic_decks(tmp_path))
    assert len(path) > 700
    assert full[:len(path)] == path
    assert all(device.path.startswith(WRITE_PATH) for device in full[len(path):])


def test_the_testbench_holds_no_kit_device_of_its_own(tmp_path):
    for deck in schematic_decks(tmp_path):
        assert all(device.path.startswith("xdut.") for device in draws.devices(deck))


def test_expansion_goes_depth_first_in_the_order_of_the_lines(tmp_path):
    deck = ("* nesting\n.subckt inner a b\nXM1 a b a b sg13_lv_nmos w=1u\nC1 a b 1f\n"
            "XM2 a b a b sg13_lv_pmos\n+ w=2u\n.ends\n"
            ".subckt outer a b\nXI1 a b inner\nXM3 a b a b sg13_lv_nmos\nXI2 a b inner\n.ends\n"
            "XTOP 1 2 outer\nXM4 1 2 1 2 sg13_lv_nmos\n.end\n")
    found = draws.devices(deck)
    assert [device.path for device in found] == ["xtop.xi1.xm1", "xtop.xi1.xm2", "xtop.xm3", "xtop.xi2.xm1",
                                                 "xtop.xi2.xm2", "xm4"]
    assert found[1].parameters == "w=2u" and found[0].spice_name == "n.xtop.xi1.xm1.nsg13_lv_nmos"
    assert draws.shared_prefix(found, found[:2] + found[3:]) == 2


def test_the_sample_header_follows_the_corner():
    table, options = draws.corners()
    header = draws.sample_header(table["ss"], 2, options)
    assert "cornerMOSlv.lib mos_ss_mismatch" in header and "cornerRES.lib res_wcs_mismatch" in header
    assert "cornerDIO.lib dio_ss\n" in header and f".option seed=2 {options}" in header
    assert ".param period_ns=10" in header
    assert "cornerCAP.lib cap_typ_mismatch" in draws.sample_header(table["sf"], 1, options)
