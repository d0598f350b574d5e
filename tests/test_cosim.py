"""The FSM library in ngspice (d_cosim) behind dio: tb/cosim_smoke.sp.

Needs build/cosim/annex_fsm_cosim.so ('make cosim', which 'make test'
runs first) and ngspice with the kit's models; a missing library or a
deck that does not print its figures fails.

okb rising at 3.2 us is seen low by three clock edges; at 0.2 us it
rises before the first edge the model sees, so only the low level from
time zero can have reset the registers (code 10000, not 00000).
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
    for name in ("done_cycles", "code", "code4_in_reset", "cbm4_mid_v", "cbr4_v"):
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
