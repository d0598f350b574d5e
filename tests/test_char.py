# ------------------------------------------------------------------
# test_char.py  the range characterization's readings
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "char"))

import char  # noqa: E402

MN1 = ["xmn1_1", "xmn1_2", "xmn1_3"]
ON_RTOP = ["xmn2_1", "xmn2_2"]
DEVICES = [entry for entry in char.STACKED if entry[0] in ("mp1", "mpc1", "mp2", "mpc2", "mn2")]


def readings(**changes):
    values = {f"mn1.{unit}.ids": 2e-6 for unit in MN1}
    values.update({f"mn1.{unit}.gm": 20e-6 for unit in MN1})
    values.update({f"mn1.{unit}.gmb": 4e-6 for unit in MN1})
    values.update({f"rtop.{unit}.ids": 3e-6 for unit in ON_RTOP})
    values.update({"mp1.vds": -0.30, "mp1.vdss": -0.20, "mn2.vds": 0.25, "mn2.vdss": 0.18,
                   "mpc1.vds": -0.35, "mpc1.vdss": -0.15, "mp2.vds": -0.30, "mp2.vdss": -0.21,
                   "mpc2.vds": -0.12, "mpc2.vdss": -0.15,
                   "v_rtop": 0.12, "i_out1": 12e-6,
                   "xsrange.vds": 2e-4, "xsrange.ids": 1e-5, "xsdummy.vds": 2.1e-4, "xsdummy.ids": 1e-5})
    values.update(changes)
    return values


def test_fixed_resistor_known_answer():
    row = char.range_row(("tt", False, "20k", None), MN1, ON_RTOP, DEVICES, readings())
    assert row["gmR"] == pytest.approx(60e-6 * 20e3)
    assert row["I_core_uA"] == pytest.approx(6.0)
    assert row["iout1_ratio"] == pytest.approx(2.0)
    assert row["n"] == pytest.approx(1.2)


def test_code_reads_the_string_and_the_switches():
    high = char.range_row(("tt", True, 16, None), MN1, ON_RTOP, DEVICES, readings())
    assert high["R_ohm"] == pytest.approx(0.12 / 6e-6)
    assert high["ron_range_ohm"] == pytest.approx(20.0)
    assert high["ron_dummy_ohm"] == pytest.approx(21.0)
    low = char.range_row(("tt", False, 16, None), MN1, ON_RTOP, DEVICES, readings(**{"xsrange.ids": 3e-8}))
    assert low["leak_pct"] == pytest.approx(0.5)


def test_least_headroom_either_way():
    first = char.range_row(("tt", False, "20k", None), MN1, ON_RTOP, DEVICES, readings())
    assert (first["head_min_device"], first["head_min_mV"]) == ("mpc2", pytest.approx(-30.0))
    assert (first["head_own_min_device"], first["head_own_min_mV"]) == ("mn2", pytest.approx(70.0))
    assert first["pair_mp1_mV"] == pytest.approx(300.0)
    assert first["pair_mp2_mV"] == pytest.approx(60.0)
    second = char.range_row(("tt", False, "20k", None), MN1, ON_RTOP, DEVICES,
                            readings(**{"mpc2.vdss": -0.10, "mp1.vdss": -0.29, "mn2.vdss": 0.10}))
    assert (second["head_min_device"], second["head_min_mV"]) == ("mp1", pytest.approx(10.0))
    assert second["head_own_min_mV"] == pytest.approx(150.0)


def test_missing_or_dead_core_fails():
    values = readings()
    del values["mn2.vdss"]
    with pytest.raises(char.CharError):
        char.range_row(("tt", False, "20k", None), MN1, ON_RTOP, DEVICES, values)
    with pytest.raises(char.CharError):
        char.range_row(("tt", False, "20k", None), MN1, ON_RTOP, DEVICES,
                       readings(**{f"mn1.{unit}.ids": 1e-9 for unit in MN1}))


def test_parse_values():
    assert char.parse_values("note\nmn2.vds = 0.25\nv_rtop = 1.2e-01\n") == {"mn2.vds": 0.25, "v_rtop": 0.12}
    with pytest.raises(char.CharError):
        char.parse_values("mn2.vds = 0.25\nv_rtop = nan?\n")


def test_gated_units_typed():
    for count in (0, 1, 3):
        text = char.bmult_text(count)
        assert sum(line.startswith("xmnk_") for line in text.split("\n")) == count
    assert char.gated_count() == sum(line.startswith("xmnk_") for line in char.bmult_text().split("\n"))
