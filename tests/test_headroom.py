
import pytest

from benchlib import netfind
from conftest import ROOT, load_module

headroom = load_module("headroom", ROOT / "benches" / "headroom.py")


def nets(d, g, s, b="vdd"):
    return {"d": d, "g": g, "s": s, "b": b}


def test_lower_half_of_a_self_cascode_is_found():
    devices = {"xtop": nets("x", "pc", "vdd"), "xrep": nets("pc", "pc", "x", "x")}
    assert headroom.self_cascode_lower(devices) == {"xtop"}


def test_the_order_of_the_devices_does_not_matter():
    devices = {"xrep": nets("pc", "pc", "x", "x"), "xtop": nets("x", "pc", "vdd")}
    assert headroom.self_cascode_lower(devices) == {"xtop"}


def test_drain_and_source_written_the_other_way():
    devices = {"xtop": nets("vdd", "pc", "x"), "xrep": nets("x", "pc", "pc", "x")}
    assert headroom.self_cascode_lower(devices) == {"xtop"}


def test_parallel_units_on_one_gate_are_no_self_cascode():
    devices = {"xmn2_1": nets("drain2", "g2", "rtop", "vss"), "xmn2_2": nets("drain2", "g2", "rtop", "vss")}
    assert headroom.self_cascode_lower(devices) == set()


def test_a_plain_cascode_on_another_gate_stays_in():
    devices = {"xmirror": nets("m1", "pg", "vdd"), "xcascode": nets("iout1", "pc", "m1", "m1")}
    assert headroom.self_cascode_lower(devices) == set()


def test_a_diode_alone_is_no_self_cascode():
    assert headroom.self_cascode_lower({"xdiode": nets("pc", "pc", "vdd")}) == set()


def test_terminals_of_the_devices_by_nets():
    text = (ROOT / "tests/cases/core_flat.sp").read_text()
    found = netfind.terminals(text, "core", "sg13_lv_nmos", g="g1", s="vss")
    assert found == {"xm3": nets("g1", "g1", "vss", "vss"), "xm12": nets("xstart_kick", "g1", "vss", "vss")}


def test_terminals_of_an_absent_cell_fail():
    with pytest.raises(netfind.NetlistError, match="no .subckt"):
        netfind.terminals("* empty\n", "omirror", "sg13_lv_pmos")
