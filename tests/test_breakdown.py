# ------------------------------------------------------------------
# test_breakdown.py  mismatch breakdown: netlist rewrite and figures
# ------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

import breakdown

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "breakdown_cells.sp").read_text()


def lines_of(text, cell):
    body = breakdown.cells(text)[cell]
    return ["\n".join(group) for group in body]


def test_kept_device_is_untouched():
    text = breakdown.switch_off(NETLIST, {"pair": ["xinp"]})
    assert "xinp     x1   inp  s    vdd  sg13_lv_pmos w=4u l=1u   $ input" in text


def test_other_devices_lose_mismatch_and_keep_their_draws():
    body = lines_of(breakdown.switch_off(NETLIST, {"pair": ["xinp"]}), "pair")
    assert body[2:8] == ["xinn x2 inn s vdd sg13_lv_pmos w=4u l=1u mm_ok=0",
                         "xinn_draws 0 0 0 0 sg13_lv_pmos w=4u l=1u",
                         "xln1 x1 x2 vss vss sg13_lv_nmos w=2u l=0.5u mm_ok=0",
                         "xln1_draws 0 0 0 0 sg13_lv_nmos w=2u l=0.5u",
                         "xres s vdd vss rppd w=1u l=5u mm_ok=0",
                         "xres_draws 0 0 0 rppd w=1u l=5u"]


def test_wires_and_own_cells_are_untouched():
    text = breakdown.switch_off(NETLIST, {"pair": ["xinp"]})
    assert "cwire    out  vss  1f" in text
    assert "xp       vdd  vss  a    b    out  pair" in text


def test_an_existing_mm_ok_is_replaced():
    body = lines_of(breakdown.switch_off(NETLIST, {"pair": ["*"]}), "top")
    assert "xm a vss vss vss sg13_lv_nmos w=1u l=1u mm_ok=0" in body
    assert "xm_draws 0 0 0 0 sg13_lv_nmos w=1u l=1u" in body


def test_kit_cell_off_is_a_copy():
    text = breakdown.switch_off(NETLIST, {"pair": ["xinp"]})
    assert "xbuf out x1 vdd vss sg13g2_inv_1_mm0" in text
    assert lines_of(text, "sg13g2_inv_1") == lines_of(NETLIST, "sg13g2_inv_1")
    copy = lines_of(text, "sg13g2_inv_1_mm0")
    assert copy[1:5] == ["XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 mm_ok=0",
                         "XN0_draws 0 0 0 0 sg13_lv_nmos w=740.00n l=130.00n ng=1",
                         "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 mm_ok=0",
                         "XP0_draws 0 0 0 0 sg13_lv_pmos w=1.12u l=130.00n ng=1"]


def test_kit_cells_kept_by_their_own_pattern():
    text = breakdown.switch_off(NETLIST, {"pair": [breakdown.CELLS]})
    assert "xbuf     out  x1   vdd  vss  sg13g2_inv_1" in text
    assert "_mm0" not in text
    assert "xinp x1 inp s vdd sg13_lv_pmos w=4u l=1u mm_ok=0" in text


@pytest.mark.parametrize("keep, says", [({"pair": ["xnone*"]}, "match no device"), ({"nocell": ["*"]}, "no cell nocell"),
                                        ({"sg13g2_inv_1": ["*"]}, "no cell")])
def test_bad_variant_fails(keep, says):
    with pytest.raises(breakdown.BreakdownError, match=says):
        breakdown.switch_off(NETLIST, keep)


@pytest.mark.parametrize("text, says", [(NETLIST.replace(".ends pair", ""), "no .ends"),
                                        (".ends pair\n", "no .subckt")])
def test_garbled_netlist_fails(text, says):
    with pytest.raises(breakdown.BreakdownError, match=says):
        breakdown.switch_off(text, {"pair": ["*"]})


# ---- the draws stay with their devices (ngspice and the kit) ----

PROBES = {"xinp": "xdut.xp.xinp.nsg13_lv_pmos", "xinn": "xdut.xp.xinn.nsg13_lv_pmos",
          "xln1": "xdut.xp.xln1.nsg13_lv_nmos", "xbuf": "xdut.xp.xbuf.xn0.nsg13_lv_nmos",
          "xm": "xdut.xm.nsg13_lv_nmos"}


def threshold_shifts(netlist, folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
    if not pdk.is_dir():
        pytest.fail(f"{pdk} is missing: the kit is needed to draw mismatch")
    (folder / ".spiceinit").write_text("".join(f"osdi {pdk}/osdi/{name}.osdi\n" for name in ("psp103", "r3_cmc")))
    deck = "\n".join([
        "* draws", f".lib {pdk}/models/cornerMOSlv.lib mos_tt_mismatch", f".lib {pdk}/models/cornerRES.lib res_typ_mismatch",
        ".option seed=7", netlist, "vdd vdd 0 1.2", "va a 0 0.6", "vb b 0 0.6",
        "xdut vdd 0 a b out top", ".control", "op",
        *(f'echo "{name} = $&@n.{path}[delvto]"' for name, path in PROBES.items()), ".endc", ".end", ""])
    (folder / "draws.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "draws.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    found = dict(re.findall(r"^(x\w+) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0 and sorted(found) == sorted(PROBES), done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_devices_left_on_keep_their_draws(tmp_path):
    every = threshold_shifts(NETLIST, tmp_path)
    some = threshold_shifts(breakdown.switch_off(NETLIST, {"pair": ["xinn", "xbuf"], "top": ["xm"]}), tmp_path)
    assert all(value != 0 for value in every.values())
    for name in ("xinn", "xbuf", "xm"):
        assert some[name] == every[name]
    assert some["xinp"] == 0 and some["xln1"] == 0


# ---- figures ----

LOG = """done_us = 34.5
code = 19
gmr = 0.98318
gmr_err_pct = -1.682
trim_abs_err_pct = 4.32251
cpu_s = 70
"""


def test_figures_of_a_run():
    assert breakdown.figures(LOG) == {"code": 19, "gmr_err_pct": -1.682, "trim_abs_err_pct": 4.32251}


@pytest.mark.parametrize("log, says", [(LOG.replace("code = 19\n", ""), "no code"),
                                       (LOG.replace("-1.682", "-1.68x"), "no number"),
                                       (LOG + "code = 20\n", "twice"),
                                       (LOG.replace("4.32251", "nan"), "trim_abs_err_pct"),
                                       ("", "no code")])
def test_missing_or_garbled_figure_fails(log, says):
    with pytest.raises(breakdown.BreakdownError, match=says):
        breakdown.figures(log)


@pytest.mark.parametrize("values", [[12, 16, 20], [20, 16, 12], [16, 20, 12]])
def test_statistics_known_answer(values):
    found = breakdown.statistics(values)
    assert found == {"mean": 16, "sigma": 4, "min": 12, "max": 20}


def test_statistics_of_one_sample_fails():
    with pytest.raises(breakdown.BreakdownError, match="no sigma"):
        breakdown.statistics([16])


def test_table_row():
    samples = [{"code": 12, "gmr_err_pct": -2.0, "trim_abs_err_pct": 1.0},
               {"code": 20, "gmr_err_pct": 2.0, "trim_abs_err_pct": 3.0}]
    row = breakdown.table({"cmp": samples})[1].split()
    assert row == ["cmp", "16.00", "5.66", "12-20", "0.000", "2.828", "2.000", "1.414"]


def test_reuse_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(breakdown, "OUT", tmp_path)
    with pytest.raises(breakdown.BreakdownError, match="run without --reuse first"):
        breakdown.signoff_samples("tt", 30, 1, reuse=True)


def test_reuse_takes_every_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(breakdown, "OUT", tmp_path)
    for sample in (1, 2):
        folder = tmp_path / f"signoff/spec/calibrate/tt_sample_{sample}"
        folder.mkdir(parents=True)
        for name in ("header.spice", "cells.spice", "command.log"):
            (folder / name).write_text("")
    spice_init, runs = breakdown.signoff_samples("tt", 2, 1, reuse=True)
    assert [run.name for run in runs] == ["tt_sample_1", "tt_sample_2"]
    with pytest.raises(breakdown.BreakdownError, match="tt_sample_3"):
        breakdown.signoff_samples("tt", 3, 1, reuse=True)


def test_core_variant_follows_the_netlist():
    drawn = ".subckt core a b\nX1 a b b b sg13_lv_nmos w=1u l=1u\n.ends\n"
    assert breakdown.keep_of("core", drawn) == {"core": ["*"]}
    schematic = drawn + ".subckt bmult a b\nxm a b b b sg13_lv_nmos w=1u l=1u\n.ends\n"
    assert breakdown.keep_of("core", schematic) == breakdown.VARIANTS["core"]
    assert breakdown.keep_of("cmp", drawn) == breakdown.VARIANTS["cmp"]
