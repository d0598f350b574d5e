# ------------------------------------------------------------------
# test_rules.py  layout rule script on typed layouts
# ------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/rules.py"
GENERATOR = ROOT / "tests/cases/rule_layouts.py"
FIGURES = ("lu_b", "m1_wide_space", "m1_wide10_space", "m2to5_wide_space", "m2to5_wide10_space", "tm2_wide_space")
SIDES = ("right", "left", "above", "below")

# the figures a case must print other than 0
EXPECTED = {
    **{f"lu_at_20_{side}": {} for side in SIDES},
    **{f"lu_past_20_{side}": {"lu_b": 1} for side in SIDES},
    **{f"m1_space_022_{side}": {} for side in SIDES},
    **{f"m1_space_0215_{side}": {"m1_wide_space": 1} for side in SIDES},
    **{f"m2_space_024_{side}": {} for side in SIDES},
    **{f"m2_space_0235_{side}": {"m2to5_wide_space": 1} for side in SIDES},
    **{f"m1_wide10_space_06_{side}": {} for side in SIDES},
    **{f"m1_wide10_space_0595_{side}": {"m1_wide10_space": 1} for side in SIDES},
    **{f"tm2_space_5_{side}": {} for side in SIDES},
    **{f"tm2_space_4995_{side}": {"tm2_wide_space": 1} for side in SIDES},
    "lu_partly_past_20": {"lu_b": 1},
    "lu_in_nwell": {},
    "lu_tie_in_nwell": {"lu_b": 1},
    "lu_no_tie": {"lu_b": 1},
    "m1_width_030": {},
    "m1_width_0305": {"m1_wide_space": 1},
    "m1_run_1": {},
    "m1_run_1005": {"m1_wide_space": 1},
    "m1_width_10": {},
    "m1_run_10": {},
    "m1_run_10005": {"m1_wide10_space": 1},
    "m2_width_039": {},
    "m2_run_1": {},
    "m2_run_1005": {"m2to5_wide_space": 1},
    "metal3_space_024": {},
    "metal3_space_0235": {"m2to5_wide_space": 1},
    "metal4_space_024": {},
    "metal4_space_0235": {"m2to5_wide_space": 1},
    "metal5_space_024": {},
    "metal5_space_0235": {"m2to5_wide_space": 1},
    "m5_wide10_space_0595": {"m2to5_wide10_space": 1},
    "m3_width_10": {},
    "tm2_width_5": {},
    "tm2_run_50": {},
    "tm2_run_50005": {"tm2_wide_space": 1},
    "m2_two_wide_0235": {"m2to5_wide_space": 1},
    "m1_wide_of_two_shapes": {"m1_wide_space": 1},
    "m1_stub_of_wide": {},
    "m1_in_child": {"m1_wide_space": 1},
    "m1_beside_m2": {},
    "labels_abc": {},
}


def klayout_python():
    """The rule script needs KLayout's Python module, which $PYTHON_EXE has and the venv has not."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set: the rule script runs under KLayout's Python")
    return python


def rules(*arguments):
    return subprocess.run([klayout_python(), str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert list(found) == list(FIGURES)
    return {name: int(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    done = subprocess.run([klayout_python(), str(GENERATOR), str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(done.stdout.split()) == sorted(EXPECTED)
    return folder


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(cases, name):
    expected = {figure: EXPECTED[name].get(figure, 0) for figure in FIGURES}
    assert figures(rules(cases / f"{name}.gds")) == expected


def test_named_cell(cases):
    assert figures(rules(cases / "m1_in_child.gds", "child"))["m1_wide_space"] == 1


def test_missing_gds_fails(tmp_path):
    done = rules(tmp_path / "none.gds")
    assert done.returncode != 0 and "missing" in done.stderr and no_figures(done)


def no_figures(done):
    return not any(line.split(" = ")[0] in FIGURES for line in done.stdout.split("\n"))


def test_truncated_gds_fails(cases, tmp_path):
    whole = (cases / "m1_space_0215_left.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    done = rules(truncated)
    assert done.returncode != 0 and no_figures(done)


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file " * 20)
    done = rules(garbled)
    assert done.returncode != 0 and no_figures(done)


def test_missing_cell_fails(cases):
    done = rules(cases / "m1_run_1.gds", "nokit_cell")
    assert done.returncode != 0 and "no cell" in done.stderr


def test_missing_layer_table_fails(cases, tmp_path):
    done = rules(cases / "m1_run_1.gds", "--layers", tmp_path / "none.lyp")
    assert done.returncode != 0 and no_figures(done)


def test_layer_table_without_a_layer_fails(cases, tmp_path):
    table = tmp_path / "short.lyp"
    table.write_text("<layer-properties><properties><name>Metal1.drawing</name><source>8/0</source></properties>"
                     "</layer-properties>")
    done = rules(cases / "m1_run_1.gds", "--layers", table)
    assert done.returncode != 0 and "Activ.drawing" in done.stderr


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_netlist_ports_all_labelled(cases, tmp_path):
    spice = netlist(tmp_path, "* cells\n.subckt top a b\n+ c\nr1 a b 1k\n.ends\n")
    assert figures(rules(cases / "labels_abc.gds", "--netlist", spice)) == dict.fromkeys(FIGURES, 0)


def test_a_port_not_labelled_fails(cases, tmp_path):
    spice = netlist(tmp_path, ".subckt top a b d\n.ends\n")
    done = rules(cases / "labels_abc.gds", "--netlist", spice)
    assert done.returncode != 0 and "labels no d" in done.stderr and no_figures(done)


def test_a_netlist_without_the_cell_fails(cases, tmp_path):
    spice = netlist(tmp_path, ".subckt other a b c\n.ends\n")
    done = rules(cases / "labels_abc.gds", "--netlist", spice)
    assert done.returncode != 0 and "no .subckt top" in done.stderr and no_figures(done)


def test_a_missing_netlist_fails(cases, tmp_path):
    done = rules(cases / "labels_abc.gds", "--netlist", tmp_path / "none.spice")
    assert done.returncode != 0 and no_figures(done)
