from pathlib import Path

import pytest

from benchlib import netfind, whole

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_hierarchical_core_gives_mn1_and_four_mn2_units():
    mn1, mn2 = whole.core_devices(text("core_hier.sp"))
    assert mn1 == ["xbmult.xmn1"]
    assert mn2 == ["xbmult.xmn2a", "xbmult.xmn2b", "xbmult.xmn2c", "xbmult.xmn2d"]


def test_flat_renumbered_core_gives_the_same_devices():
    mn1, mn2 = whole.core_devices(text("core_flat.sp"))
    assert mn1 == ["xm3"]
    assert sorted(mn2) == ["xm1", "xm5", "xm7", "xm9"]


def test_inner_nets_are_named_by_their_path():
    found = netfind.find(text("core_hier.sp"), "core", "sg13_lv_nmos", d="xstart.kick")
    assert found == ["xstart.xms2"]


def test_the_model_is_part_of_the_query():
    assert netfind.find(text("core_hier.sp"), "core", "sg13_lv_pmos", d="g1") == ["xbmult.xmp1"]
    assert netfind.find(text("core_hier.sp"), "core", "sg13_lv_pmos", d="g1", g="g1") == []


def test_op_vector_names_the_kit_device_inside_the_instance():
    assert whole.op_vector("xdut.xcore", "xbmult.xmn1", "sg13_lv_nmos", "gm") == "@n.xdut.xcore.xbmult.xmn1.nsg13_lv_nmos[gm]"


def test_mn1_of_two_units_gives_both():
    mn1, mn2 = whole.core_devices(text("core_twin_mn1.sp"))
    assert mn1 == ["xa", "xb"]
    assert mn2 == ["xc"]


def test_op_sum_adds_every_unit():
    line, vectors = whole.op_sum("gm1", "xdut.xcore", ["xa", "xb"], "sg13_lv_nmos", "gm")
    assert vectors == ["@n.xdut.xcore.xa.nsg13_lv_nmos[gm]", "@n.xdut.xcore.xb.nsg13_lv_nmos[gm]"]
    assert line == "let gm1 = @n.xdut.xcore.xa.nsg13_lv_nmos[gm] + @n.xdut.xcore.xb.nsg13_lv_nmos[gm]"


def test_absent_core_fails():
    with pytest.raises(netfind.NetlistError, match="no .subckt core"):
        whole.core_devices("* empty\n")


def test_absent_mn2_fails():
    netlist = text("core_hier.sp").replace("g2 rtop", "g2 rother")
    with pytest.raises(netfind.NetlistError, match="no device"):
        whole.core_devices(netlist)


@pytest.mark.parametrize("name, words", [("core_no_ends.sp", "no .ends"), ("core_bad_ports.sp", "5 nodes for 6 ports")])
def test_garbled_netlist_fails(name, words):
    with pytest.raises(netfind.NetlistError, match=words):
        whole.core_devices(text(name))


def test_unknown_terminal_fails():
    with pytest.raises(netfind.NetlistError, match="no terminal"):
        netfind.find(text("core_hier.sp"), "core", "sg13_lv_nmos", gate="g1")


def test_size_of_mn1_as_written():
    assert netfind.size(text("core_hier.sp"), "core", "sg13_lv_nmos", d="g1", g="g1", s="vss") == ("3.3u", "4u")


def test_radio_loads_take_mn1_size():
    lines = whole.radio_loads(text("core_flat.sp"))
    assert sum("w=3.3e-06 l=4e-06" in line for line in lines) == 4


def test_radio_loads_are_twice_every_mn1_unit():
    lines = whole.radio_loads(text("core_twin_mn1.sp"))
    assert sum("load1 load1 0 0 sg13_lv_nmos w=3.3e-06 l=4e-06" in line for line in lines) == 4
    assert sum("load2 load2 0 0 sg13_lv_nmos w=3.3e-06 l=4e-06" in line for line in lines) == 4


def test_radio_loads_of_joined_fingers_are_the_same_units():
    lines = whole.radio_loads(text("core_joined_mn1.sp"))
    assert sum("load1 load1 0 0 sg13_lv_nmos w=3.3e-06 l=4e-06" in line for line in lines) == 4
    assert sum("load2 load2 0 0 sg13_lv_nmos w=3.3e-06 l=4e-06" in line for line in lines) == 4


def test_units_count_fingers():
    joined = netfind.units(text("core_joined_mn1.sp"), "core", "sg13_lv_nmos", d="g1", g="g1", s="vss")
    twin = netfind.units(text("core_twin_mn1.sp"), "core", "sg13_lv_nmos", d="g1", g="g1", s="vss")
    assert joined == twin == [(3.3e-06, 4e-06)] * 2


@pytest.mark.parametrize("written, metres", [("1.2u", 1.2e-6), ("3.6e-06", 3.6e-6), ("0.13U", 0.13e-6), ("2", 2.0)])
def test_length_known_answer(written, metres):
    assert netfind.length(written) == pytest.approx(metres)


@pytest.mark.parametrize("values, message", [
    ({"w": "1u"}, "no w and l"),
    ({"w": "1u", "l": "1u", "ng": "0"}, "ng=0"),
    ({"w": "1u", "l": "1u", "ng": "two"}, "ng=two"),
    ({"w": "1q", "l": "1u"}, "no length"),
])
def test_garbled_finger_units_fail(values, message):
    with pytest.raises(netfind.NetlistError, match=message):
        netfind.finger_units(values)


def test_sizes_of_the_units():
    assert netfind.sizes(text("core_twin_mn1.sp"), "core", "sg13_lv_nmos", d="g1", g="g1", s="vss") == [("3.3u", "4u")] * 2


def test_sizes_of_no_device_fails():
    with pytest.raises(netfind.NetlistError, match="no device"):
        netfind.sizes(text("core_hier.sp"), "core", "sg13_lv_nmos", d="g2", g="g2", s="vss")


def test_size_of_an_ambiguous_device_fails():
    with pytest.raises(netfind.NetlistError, match="2 devices"):
        netfind.size(text("core_twin_mn1.sp"), "core", "sg13_lv_nmos", d="g1", g="g1", s="vss")


def test_a_cell_defined_twice_alike_is_read_once():
    twice = text("core_hier.sp") + text("core_hier.sp").split("\n", 1)[1].split(".subckt core")[0]
    assert whole.core_devices(twice)[0] == ["xbmult.xmn1"]


def test_a_cell_defined_twice_in_different_ways_fails():
    other = ".subckt startup vdd vss pg g1\nxm1 g1 g1 vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"
    with pytest.raises(netfind.NetlistError, match="different ways"):
        whole.core_devices(text("core_hier.sp") + other)


def test_drain_and_source_fit_either_way():
    netlist = ".subckt core vdd vss pg g1 g2 rtop rrep\nxm1 vss g1 g1 vss sg13_lv_nmos w=1.2u l=4u\n.ends\n"
    assert netfind.find(netlist, "core", "sg13_lv_nmos", d="g1", g="g1", s="vss") == ["xm1"]
    assert netfind.find(netlist, "core", "sg13_lv_nmos", d="g1", s="g1") == []


def test_switched_mn2_unit_is_part_of_mn2():
    mn1, mn2 = whole.core_devices(text("core_switched_mn2.sp"))
    assert mn1 == ["xbmult.xmn1"]
    assert sorted(mn2) == ["xbmult.xmn2a", "xbmult.xmn2b", "xbmult.xmn2x"]


def test_units_on_g2_with_two_drains_fail():
    netlist = text("core_switched_mn2.sp").replace("xmn2b rtop g2 d2", "xmn2b rtop g2 d3")
    with pytest.raises(netfind.NetlistError, match="2 drain nets"):
        whole.core_devices(netlist)
