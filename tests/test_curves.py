# ------------------------------------------------------------------
# test_curves.py  the supply-curve bench's measures and the plot's readers
# ------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from benchlib import measures
from conftest import ROOT, load_module as load

CASES = ROOT / "tests" / "cases"


iout_supply = load("iout_supply", ROOT / "benches" / "iout_supply.py")
curves = load("curves", ROOT / "docs" / "curves.py")


# ---- the bench's sweep file ----

def test_sweep_known_answer():
    sweep, (supply, iout1, iout2) = iout_supply.read_sweep(CASES / "iout_supply_wrdata.txt", 3)
    assert sweep == [1.08, 1.2, 1.32]
    assert supply[0] == pytest.approx(1.07993)
    assert iout1 == pytest.approx([9.87e-6, 10e-6, 10.07e-6])
    assert iout2 == pytest.approx([9.88e-6, 9.99e-6, 10.06e-6])


def test_sweep_with_the_wrong_count_fails():
    with pytest.raises(measures.MeasureError, match="row of 6"):
        iout_supply.read_sweep(CASES / "iout_supply_wrdata.txt", 2)


@pytest.mark.parametrize("text, message", [
    ("", "0 rows"),
    (" 1.08 1 1.08 2\n 1.2 1 1.3 2\n", "sweep differs"),
    (" 1.2 1 1.2 2\n 1.08 1 1.08 2\n", "does not rise"),
    (" 1.08 1 1.08 nan\n 1.2 1 1.2 2\n", "finite"),
    (" 1.08 1 1.08 x\n 1.2 1 1.2 2\n", "not numbers"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(measures.MeasureError, match=message):
        iout_supply.read_sweep(path, 2)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(measures.MeasureError):
        iout_supply.read_sweep(tmp_path / "none.txt", 2)


# ---- compliance ----

VOLTS = [0.4, 0.6, 0.8, 0.9, 1.0]


def test_compliance_known_answer():
    # 0.5 % off at 0.8 V, 2 % at 0.9 V: 1 % is a third of the way
    assert iout_supply.compliance_v(VOLTS, [10e-6, 10e-6, 9.95e-6, 9.8e-6, 9e-6]) == pytest.approx(0.8 + 0.1 / 3)


def test_compliance_of_a_current_that_rises():
    assert iout_supply.compliance_v(VOLTS, [10e-6, 10e-6, 10.05e-6, 10.2e-6, 11e-6]) == pytest.approx(0.8 + 0.1 / 3)


def test_compliance_takes_the_first_departure():
    assert iout_supply.compliance_v(VOLTS, [10e-6, 9.8e-6, 10e-6, 10e-6, 9e-6]) == pytest.approx(0.5)


def test_compliance_reads_half_the_tolerance_lower():
    assert iout_supply.compliance_v(VOLTS, [10e-6, 10e-6, 9.95e-6, 9.8e-6, 9e-6], tolerance=0.005) == pytest.approx(0.8)


@pytest.mark.parametrize("volts, currents, message", [
    (VOLTS, [10e-6] * 5, "stays within"),
    (VOLTS, [0.0, 1e-6, 1e-6, 1e-6, 1e-6], "carries"),
    (VOLTS, [10e-6, math.nan, 10e-6, 10e-6, 9e-6], "finite"),
    ([0.4, 0.6, 0.6, 0.9, 1.0], [10e-6, 10e-6, 10e-6, 10e-6, 9e-6], "does not rise"),
    (VOLTS[:3], [10e-6] * 2, "voltages for"),
])
def test_garbled_compliance_fails(volts, currents, message):
    with pytest.raises(measures.MeasureError, match=message):
        iout_supply.compliance_v(volts, currents)


# ---- the worse output over the supply ----

SUPPLIES = [1.08, 1.2, 1.32]


def test_worse_output_in_both_orders():
    flat, steep = [10e-6, 10.1e-6, 10.2e-6], [10e-6, 10.2e-6, 10.4e-6]
    assert iout_supply.worst_change(SUPPLIES, (flat, steep)) == pytest.approx(4)
    assert iout_supply.worst_change(SUPPLIES, (steep, flat)) == pytest.approx(4)


def test_worse_output_of_nothing_fails():
    with pytest.raises(measures.MeasureError):
        iout_supply.worst_change(SUPPLIES, ())


# ---- the run's keys ----

def test_core_view():
    assert iout_supply.core_view("* The cells\n* core, extracted by Magic\n.subckt core vdd\n") == "extracted"
    assert iout_supply.core_view("* The cells\n* core\n.subckt core vdd\n") == "schematic"
    with pytest.raises(measures.MeasureError):
        iout_supply.core_view("* legs\n.subckt legs vdd\n")


def test_code_of_corner_and_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert [iout_supply.code_of(corner) for corner in ("tt", "ss_cold", "ff_hot")] == [16, 10, 23]
    with pytest.raises(SystemExit):
        iout_supply.code_of("ff_cold_high")
    monkeypatch.setenv("SIGNOFF_CODE", "5")
    assert iout_supply.code_of("ff_cold_high") == 5
    monkeypatch.setenv("SIGNOFF_CODE", "32")
    with pytest.raises(SystemExit):
        iout_supply.code_of("tt")


def test_csv_known_answer():
    meta, columns = iout_supply.read_csv(CASES / "iout_supply.csv")
    assert meta["corner"] == "tt" and meta["code"] == "16" and meta["core"] == "extracted"
    assert columns["vdd_v"] == [1.08, 1.2, 1.32]
    assert columns["iout1_ua"] == [9.87, 10.0, 10.07]
    assert columns["iout2_ua"] == [9.88, 9.99, 10.06]


def test_csv_written_reads_back(tmp_path):
    meta = {"corner": "ff_hot", "code": 23, "core": "schematic", "commit": "abc1234", "command": "signoff sim"}
    iout_supply.write_csv(tmp_path / "a.csv", meta, [(1.08, 7.5, 7.6), (1.32, 7.7, 7.8)])
    found, columns = iout_supply.read_csv(tmp_path / "a.csv")
    assert found["code"] == "23" and found["corner"] == "ff_hot"
    assert columns["iout2_ua"] == [7.6, 7.8]


def test_csv_without_a_key_is_not_written(tmp_path):
    with pytest.raises(measures.MeasureError, match="commit"):
        iout_supply.write_csv(tmp_path / "a.csv", {"corner": "tt", "code": 16, "core": "x", "command": "y"}, [])


@pytest.mark.parametrize("change", [
    ("# commit = 06fcfb0\n", ""),
    ("vdd_v,iout1_ua,iout2_ua", "vdd_v,iout2_ua,iout1_ua"),
    ("1.2,10,9.99", "1.2,ten,9.99"),
    ("1.2,10,9.99", "1.2,10"),
    ("# code = 16", "# code 16"),
])
def test_garbled_csv_fails(tmp_path, change):
    path = tmp_path / "garbled.csv"
    path.write_text((CASES / "iout_supply.csv").read_text().replace(*change))
    with pytest.raises(measures.MeasureError):
        iout_supply.read_csv(path)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(measures.MeasureError):
        iout_supply.read_csv(tmp_path / "none.csv")


# ---- the calibration's raw file and deck copy ----

def test_raw_known_answer():
    raw = curves.read_raw(CASES / "calibration_short_raw.txt")
    assert curves.vector(raw, "time") == [0.0, 1e-6, 2e-6]
    assert curves.vector(raw, "v(vdd)") == [0.0, 0.6, 1.2]
    assert curves.vector(raw, "i(viout1)") == [0.0, 5e-6, 10e-6]
    with pytest.raises(curves.CurveError, match="no v\\(done\\)"):
        curves.vector(raw, "v(done)")


@pytest.mark.parametrize("change", [
    ("No. Points: 3", "No. Points: 4"),
    ("Flags: real", "Flags: complex"),
    ("\t1.200000000000000e+00\n\t1.000000000000000e-05", "\tx\n\t1.000000000000000e-05"),
    (" 1\t1.0", " 2\t1.0"),
    ("Values:", "Value:"),
])
def test_garbled_raw_fails(tmp_path, change):
    path = tmp_path / "garbled.raw"
    path.write_text((CASES / "calibration_short_raw.txt").read_text().replace(*change, 1))
    with pytest.raises(curves.CurveError):
        curves.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_raw(tmp_path / "none.raw")


def bits(code, high=1.2):
    return {f"b{bit}": [high * ((code >> bit) & 1)] for bit in range(5)}


def test_code_known_answer_and_bit_order():
    names = [f"v(b{bit})" for bit in range(4, -1, -1)]
    assert curves.code_trace(bits(0b10110), names, 0.6) == [22]
    assert curves.code_trace(bits(0b10110), names[::-1], 0.6) == [13]
    assert curves.code_trace(bits(0b10110, high=0.5), names, 0.6) == [0]


def test_code_of_a_missing_bit_fails():
    with pytest.raises(curves.CurveError):
        curves.code_trace(bits(3), [f"v(b{bit})" for bit in range(5, 0, -1)], 0.6)


DECK = "* title\nr1 a 0 1\n.save v(vdd) v(done)\n.control\ntran 10n 64u 0 20n\nlet x = 1\n.endc\n.end\n"


def test_deck_copy_saves_and_writes_after_the_transient():
    lines = curves.copy_deck(DECK, "/build/c.raw").split("\n")
    saved = lines[2].split()[1:]
    assert saved[:2] == ["v(vdd)", "v(done)"] and "v(xdut.ftrial4)" in saved and len(saved) == len(set(saved))
    assert lines[4:7] == ["tran 10n 64u 0 20n", "set filetype=ascii", f"write /build/c.raw {' '.join(curves.WRITTEN)}"]
    assert all(vector in saved for vector in curves.WRITTEN)


@pytest.mark.parametrize("deck", [DECK.replace(".save v(vdd) v(done)\n", ""), DECK.replace("let x", "tran 1n 1u\nlet x")])
def test_deck_without_one_save_and_one_transient_fails(deck):
    with pytest.raises(curves.CurveError):
        curves.copy_deck(deck, "/build/c.raw")


def test_keys_read_back_and_garbled_fail(tmp_path):
    meta = {"corner": "tt", "code": 16, "core": "extracted", "commit": "abc1234", "command": "signoff sim x"}
    curves.write_keys(tmp_path / "c.run", meta)
    assert curves.read_keys(tmp_path / "c.run")["code"] == "16"
    (tmp_path / "bad.run").write_text((tmp_path / "c.run").read_text().replace("# core = extracted\n", ""))
    with pytest.raises(curves.CurveError, match="core"):
        curves.read_keys(tmp_path / "bad.run")
    (tmp_path / "worse.run").write_text("corner tt\n")
    with pytest.raises(curves.CurveError):
        curves.read_keys(tmp_path / "worse.run")


def test_runs_of_one_plot_must_agree():
    tt = {"commit": "abc", "command": "c", "core": "extracted"}
    assert curves.one_run([tt, dict(tt)]) == tt
    with pytest.raises(curves.CurveError):
        curves.one_run([tt, tt | {"commit": "def"}])
    with pytest.raises(curves.CurveError):
        curves.one_run([tt, tt | {"core": "schematic"}])


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_iout_supply(tmp_path)


def test_folder_with_a_run_under_the_wrong_corner_fails(tmp_path):
    (tmp_path / "iout_supply" / "ss_cold").mkdir(parents=True)
    (tmp_path / "iout_supply" / "ss_cold" / "iout_supply.csv").write_text((CASES / "iout_supply.csv").read_text())
    with pytest.raises(curves.CurveError, match="names corner tt"):
        curves.read_iout_supply(tmp_path)


def test_last_rise_known_answer():
    assert curves.last_rise([0, 1, 2, 3, 4], [0, 1, 0, 0.5, 1], 0.6) == pytest.approx(3.2)
    assert curves.last_rise([0, 1, 2], [0, 0.4, 1], 0.6) == pytest.approx(1 + 0.2 / 0.6)


@pytest.mark.parametrize("values", [[0, 1, 0], [1, 1, 1], [0, 1]])
def test_last_rise_of_a_trace_that_never_rises_or_ends_low_fails(values):
    with pytest.raises(curves.CurveError):
        curves.last_rise([0, 1, 2], values, 0.6)


# ---- the range bench's run ----

RANGE_NAMES = curves.RANGE_FIGURES


def test_figures_known_answer():
    found = curves.read_figures(CASES / "range_command.log", RANGE_NAMES)
    assert found["done_us"] == 27.5 and found["code"] == 16
    assert found["iout1_high_ua"] == 32.5 and found["iout2_low_ua"] == 10.01
    assert found["settle_iout1_rise_us"] == 3.25 and found["settle_iout2_rise_us"] == math.inf


@pytest.mark.parametrize("change, message", [
    (("iout1_high_ua = 32.5\n", ""), "prints no iout1_high_ua"),
    (("done_us = 27.5", "done_us = 27,5"), "no number"),
    (("done_us = 27.5", "done_us = nan"), "not a number"),
    (("code = 16", "code: 16"), "prints no code"),
])
def test_garbled_figures_fail(tmp_path, change, message):
    path = tmp_path / "command.log"
    path.write_text((CASES / "range_command.log").read_text().replace(*change[:2]))
    with pytest.raises(curves.CurveError, match=message):
        curves.read_figures(path, RANGE_NAMES)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_figures(tmp_path / "command.log", RANGE_NAMES)


TIMES = [0, 5e-6, 10e-6, 50e-6]
FIRST = [0, 4e-6, 10e-6, 32e-6]


def test_same_outputs_known_answer_in_both_orders():
    # 5 % apart on the ramp, before start, and 0.05 % and 0.03 % after it
    second = [1e-12, 4.2e-6, 10.005e-6, 32.0096e-6]
    assert curves.same_outputs(TIMES, FIRST, second, 10e-6) == pytest.approx(5e-4, rel=1e-3)
    assert curves.same_outputs(TIMES, second, FIRST, 10e-6) == pytest.approx(5e-4, rel=2e-3)


def test_same_outputs_takes_the_worst_point_wherever_it_lies():
    # 0.05 % then 0.08 %, and 0.08 % then 0.05 %
    assert curves.same_outputs(TIMES, FIRST, [0, 0, 10.005e-6, 32.0256e-6], 10e-6) == pytest.approx(8e-4, rel=1e-3)
    assert curves.same_outputs(TIMES, FIRST, [0, 0, 10.008e-6, 32.016e-6], 10e-6) == pytest.approx(8e-4, rel=1e-3)


@pytest.mark.parametrize("second, message", [
    ([0, 4e-6, 10.02e-6, 32e-6], "differ by 0.200 %"),
    ([0, 4e-6, 9.98e-6, 32e-6], "differ by 0.200 %"),
    ([0, 4e-6, -10e-6, -32e-6], "no current"),
    ([0, 4e-6, 10e-6, math.nan], "not finite"),
    ([0, 4e-6, 10e-6], "times for"),
])
def test_outputs_that_differ_or_are_garbled_fail(second, message):
    with pytest.raises(curves.CurveError, match=message):
        curves.same_outputs(TIMES, FIRST, second, 10e-6)


def test_outputs_that_carry_no_current_fail_with_either_sign():
    negative = [-value for value in FIRST]
    with pytest.raises(curves.CurveError, match="no current"):
        curves.same_outputs(TIMES, negative, negative, 10e-6)


def test_same_outputs_with_nothing_after_start_fails():
    with pytest.raises(curves.CurveError, match="no sample"):
        curves.same_outputs(TIMES, FIRST, FIRST, 60e-6)


def range_run(tmp_path, corners=("tt", "ss_cold"), core="* core, extracted by Magic\n"):
    """A run folder as 'signoff sim ... range --out' leaves it, from the typed cases, with its keys."""
    for corner in corners:
        folder = tmp_path / "spec" / "range" / corner
        folder.mkdir(parents=True)
        for out in (1, 2):
            (folder / f"range_iout{out}.txt").write_text((CASES / f"range_iout{out}_wrdata.txt").read_text())
        (folder / "command.log").write_text((CASES / "range_command.log").read_text())
        (folder / "cells.spice").write_text(f"* The cells\n{core}.subckt core vdd\n")
    meta = {"corners": ",".join(sorted(corners)), "core": "extracted", "commit": "abc1234", "command": curves.RANGE}
    curves.write_keys(tmp_path / "range.run", meta, curves.RANGE_KEYS)
    return tmp_path


def test_range_run_known_answer(tmp_path):
    meta, found = curves.read_range(range_run(tmp_path))
    assert meta["commit"] == "abc1234" and meta["core"] == "extracted"
    assert list(found) == ["ss_cold", "tt"]
    time, first, second, figures = found["tt"]
    assert time[-1] == pytest.approx(90e-6)
    assert first[3] == pytest.approx(32.5e-6) and second[-1] == pytest.approx(32.51e-6)
    assert figures["settle_iout1_fall_us"] == 2.5


def test_range_keys_written_from_the_run(tmp_path, monkeypatch):
    run = range_run(tmp_path)
    (run / "range.run").unlink()
    monkeypatch.setattr(curves.iout_supply, "commit", lambda: "def5678")
    curves.range_run(run)
    meta = curves.read_keys(run / "range.run", curves.RANGE_KEYS)
    assert meta == {"corners": "ss_cold,tt", "core": "extracted", "commit": "def5678", "command": curves.RANGE}


def test_range_keys_of_corners_with_two_core_views_fail(tmp_path, monkeypatch):
    run = range_run(tmp_path)
    (run / "spec" / "range" / "tt" / "cells.spice").write_text("* The cells\n* core\n.subckt core vdd\n")
    monkeypatch.setattr(curves.iout_supply, "commit", lambda: "def5678")
    with pytest.raises(curves.CurveError, match="differ in the core's view"):
        curves.range_run(run)


def test_range_run_without_runs_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="no spec/range"):
        curves.range_run(tmp_path)


def garble(run, corner, name, text):
    (run / "spec" / "range" / corner / name).write_text(text)


@pytest.mark.parametrize("change, message", [
    (lambda run: garble(run, "tt", "range_iout2.txt",
                        (CASES / "range_iout1_wrdata.txt").read_text().replace("3.2500000000e-05 \n 6", "3.3000000000e-05 \n 6")),
     "differ by"),
    (lambda run: (run / "spec" / "range" / "tt" / "range_iout2.txt").unlink(), "range_iout2.txt is missing"),
    (lambda run: garble(run, "tt", "range_iout1.txt", "0 x\n"), "not two columns"),
    (lambda run: garble(run, "ss_cold", "range_iout2.txt",
                        (CASES / "range_iout2_wrdata.txt").read_text().replace("4.0000000000e-05", "4.1000000000e-05")),
     "different time points"),
    (lambda run: [garble(run, "tt", f"range_iout{out}.txt",
                         "".join((CASES / f"range_iout{out}_wrdata.txt").read_text().splitlines(True)[:-1]))
                  for out in (1, 2)], "ends at"),
    (lambda run: garble(run, "tt", "cells.spice", "* core\n"), "core is not extracted"),
    (lambda run: garble(run, "tt", "command.log", "done_us = 27.5\n"), "prints no"),
    (lambda run: (run / "range.run").write_text("# corners = tt\n"), "no core"),
    (lambda run: (run / "range.run").unlink(), "range.run"),
])
def test_garbled_range_run_fails(tmp_path, change, message):
    run = range_run(tmp_path)
    change(run)
    with pytest.raises(curves.CurveError, match=message):
        curves.read_range(run)


def test_range_keys_naming_other_corners_fail(tmp_path):
    run = range_run(tmp_path)
    meta = curves.read_keys(run / "range.run", curves.RANGE_KEYS) | {"corners": "tt,ss_cold,ff_hot"}
    curves.write_keys(run / "range.run", meta, curves.RANGE_KEYS)
    with pytest.raises(curves.CurveError, match="its keys name"):
        curves.read_range(run)


@pytest.mark.parametrize("argv", [[], ["range"], ["range-run"], ["range-run", "a", "b"], ["ranges", "a", "b"]])
def test_steps_with_the_wrong_arguments_stop(argv):
    with pytest.raises(SystemExit):
        curves.main(argv)
