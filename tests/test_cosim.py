"""The FSM library in ngspice (d_cosim) behind dio: tb/cosim_smoke.sp.

Needs build/cosim/annex_fsm_cosim.so ('make cosim', which 'make test'
runs first) and ngspice with the kit's models; a missing library or a
deck that does not print its figures fails.

okb rising at 3.2 us is seen low by three clock edges; at 0.2 us it
rises before the first edge the model sees, so only the low level from
time zero can have reset the registers (code 10000, not 00000).
hi rises after done, with the FSM's clock gated (en tied high), and
falls again: hs follows through the library and dio, hsb opposite.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

DECK = ROOT / "tb" / "cosim_smoke.sp"
LIB = ROOT / "build" / "cosim" / "annex_fsm_cosim.so"


def run_smoke(tmp_path: Path, t_ok: str, source: Path = DECK) -> dict:
    assert LIB.is_file(), f"{LIB} missing: run 'make cosim'"
    text = source.read_text().replace("$ROOT", str(ROOT))
    text, n = re.subn(r"^\.param t_ok=\S+$", f".param t_ok={t_ok}", text, flags=re.M)
    assert n == 1, "the deck has no '.param t_ok=' line"
    deck = tmp_path / "smoke.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2",
               SPICE_USERINIT_DIR=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"))
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=600).stdout
    figures = {}
    for name in ("done_cycles", "code", "code4_in_reset", "cbm4_mid_v", "cbr4_v",
                 "hs_max_before_v", "hs_rise_edges", "hs_fall_edges", "hs_high_v", "hsb_high_v",
                 "hs_low_v", "hs_skew_rise_ns", "hs_skew_fall_ns", "code_after_hi", "done_after_hi"):
        found = re.findall(rf"^{name} = (\S+)$", out, flags=re.M)
        assert len(found) == 1, f"{name} printed {len(found)} times:\n{out[-2000:]}"
        figures[name] = float(found[0])
    return figures


@pytest.mark.parametrize("t_ok", ["3.2u", "0.2u"])
def test_search_after_reset(tmp_path, t_ok):
    f = run_smoke(tmp_path, t_ok)
    assert f["code4_in_reset"] == 1, "registers not at 10000 before the search"
    assert f["cbm4_mid_v"] < 0.1, "main string left the completed code 10000 during the search"
    assert f["code"] == 10, "stand-in comparator answers 1 0 1 0 1 give 01010"
    assert f["done_cycles"] == pytest.approx(26, abs=0.05)
    # the range: low range from reset through the search, hs after done
    # on the third edge after hi rises and the second after it falls
    assert f["hs_max_before_v"] < 0.1, "hs high before done or before hi"
    assert f["hs_rise_edges"] == 3
    assert f["hs_fall_edges"] == 2
    assert f["hs_high_v"] > 1.1 and f["hsb_high_v"] < 0.1, "hs high and hsb low not reached with hi high"
    assert f["hs_low_v"] < 0.1, "hs not back low after hi fell"
    assert abs(f["hs_skew_rise_ns"]) < 2 and abs(f["hs_skew_fall_ns"]) < 2, "hs and hsb apart by ns"
    assert f["code_after_hi"] == 10 and f["done_after_hi"] == 1, "hi moved the code or done"


def test_missing_param_fails(tmp_path):
    broken = tmp_path / "deck.sp"
    broken.write_text(DECK.read_text().replace(".param t_ok=", ".param t_ko="))
    with pytest.raises(AssertionError, match="t_ok"):
        run_smoke(tmp_path, "0.2u", broken)


def test_unprinted_figure_fails(tmp_path):
    broken = tmp_path / "deck.sp"
    broken.write_text(DECK.read_text().replace('echo "code = $&code"', ""))
    with pytest.raises(AssertionError, match="code printed 0 times"):
        run_smoke(tmp_path, "3.2u", broken)
