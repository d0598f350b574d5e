# ------------------------------------------------------------------
# test_merge_fingers.py  joining the drawn core's transistor fingers
# ------------------------------------------------------------------
import pytest

from conftest import ROOT, load_module

merge_fingers = load_module("merge_fingers", ROOT / "layout" / "merge_fingers.py")

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(text):
    found = {}
    for line in text.split("\n"):
        fields = line.split()
        if fields and fields[0][0] == "X" and fields[5].startswith("sg13_"):
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def test_known_answer():
    text, before, after = merge_fingers.merge(CASE.read_text())
    assert (before, after) == (6, 3)
    found = devices(text)
    assert set(found) == {"X0", "X3", "X4"}
    nets, params = found["X0"]
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(15e-6)
    assert params["ng"] == "3"
    # X1 runs from b to a: its source areas count as X0's drain side
    assert float(params["ad"]) == pytest.approx(1e-12 + 30e-12 + 100e-12)
    assert float(params["as"]) == pytest.approx(3e-12 + 10e-12 + 300e-12)
    assert float(params["pd"]) == pytest.approx(2e-6 + 40e-6 + 200e-6)
    assert float(params["ps"]) == pytest.approx(4e-6 + 20e-6 + 400e-6)
    assert params["pre_layout"] == "0"


def test_other_length_and_finger_width_stay_apart():
    found = devices(merge_fingers.merge(CASE.read_text())[0])
    # X3 has another length; X5 has 4 um fingers like X4 (joined across the continuation line)
    assert float(found["X3"][1]["l"].rstrip("u")) == 0.5
    nets, params = found["X4"]
    assert nets == ["vdd", "g", "a", "vdd", "sg13_lv_pmos"]
    assert float(params["w"]) == pytest.approx(12e-6)
    assert params["ng"] == "3"
    assert float(params["ad"]) == pytest.approx(2e-12 + 6e-12)


def test_other_lines_unchanged():
    text = merge_fingers.merge(CASE.read_text())[0]
    for line in ("X6 a b rppd w=0.5u l=1.84u", "C0 a vss 1.5f", "C1 b g 0.25f", ".ends"):
        assert line in text.split("\n")


@pytest.mark.parametrize("text, message", [
    ("", "no MOS"),
    (".subckt a x\nX0 x x x x sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=1u\n.ends\n", "gives no ps"),
    (".subckt a x\nX0 x x x x sg13_lv_nmos w=1q l=1u ad=1p as=1p pd=1u ps=1u\n.ends\n", "no number"),
    (".subckt a x\nX0 x x x x sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u m=2\n.ends\n", "m=2"),
    (".subckt a x\nX0 x x x x sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u\n", "no .ends"),
    ("+ w=1u\n", "continuation"),
    (".subckt a x\nX0 x x x x sg13_lv_nmos w=1u l ad=1p as=1p pd=1u ps=1u\n.ends\n", "no key=value"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="merge_fingers"):
        import sys
        saved = sys.argv
        sys.argv = ["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]
        try:
            merge_fingers.main()
        finally:
            sys.argv = saved
