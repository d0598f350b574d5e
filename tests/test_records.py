# ------------------------------------------------------------------
# test_records.py  the model records' high-range readers and frozen code
# ------------------------------------------------------------------
import csv
import json

import pytest

from conftest import ROOT, load_module as load


records = load("records", ROOT / "model" / "records.py")
ParameterError = records.annex_gm.ParameterError

# Mn1's gm at code c: (90 + c) uS, so gm R_ext / 2 at 20 kOhm is 0.9 + c / 100
TABLE = [{"gm1": (90 + code) * 1e-6, "ids1": 5e-6} for code in range(32)]


def params_file(tmp_path, table=TABLE, **more):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps({"corner": "tt", "check_hi": table, **more}))
    return path


def test_high_gm1_known_answer(tmp_path):
    gm1 = records.high_gm1(params_file(tmp_path))
    assert len(gm1) == 32 and gm1[0] == pytest.approx(90e-6) and gm1[31] == pytest.approx(121e-6)


@pytest.mark.parametrize("table, message", [
    (TABLE[:31], "not a table of 32"),
    ({"gm1": 1e-4}, "not a table of 32"),
    (TABLE[:5] + [{"ids1": 5e-6}] + TABLE[6:], "code 5 = None"),
    (TABLE[:5] + [{"gm1": "1e-4"}] + TABLE[6:], "code 5"),
    (TABLE[:5] + [{"gm1": -1e-4}] + TABLE[6:], "code 5"),
    (TABLE[:5] + [{"gm1": float("nan")}] + TABLE[6:], "code 5"),
    (TABLE[:5] + [{"gm1": True}] + TABLE[6:], "code 5"),
])
def test_garbled_high_gm1_fails(tmp_path, table, message):
    with pytest.raises(ParameterError, match=message):
        records.high_gm1(params_file(tmp_path, table))


def test_missing_or_unreadable_high_gm1_fails(tmp_path):
    with pytest.raises(ParameterError, match="check_hi"):
        records.high_gm1(params_file(tmp_path, None))
    with pytest.raises(ParameterError):
        records.high_gm1(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{check_hi: [")
    with pytest.raises(ParameterError, match="no JSON"):
        records.high_gm1(tmp_path / "bad.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(ParameterError, match="no JSON table"):
        records.high_gm1(tmp_path / "list.json")


def test_high_error_known_answer_and_sign():
    gm1 = [record["gm1"] for record in TABLE]
    assert records.high_error_pct(gm1, 15, 20e3) == pytest.approx(5.0)     # 105 uS x 10 kOhm
    assert records.high_error_pct(gm1, 5, 20e3) == pytest.approx(-5.0)     # 95 uS x 10 kOhm
    assert records.high_error_pct(gm1, 10, 40e3) == pytest.approx(100.0)


@pytest.mark.parametrize("code", [-1, 32])
def test_high_error_off_the_codes_fails(code):
    with pytest.raises(ParameterError):
        records.high_error_pct([1e-4] * 32, code, 20e3)


def test_high_error_of_a_short_table_fails():
    with pytest.raises(ParameterError):
        records.high_error_pct([1e-4] * 31, 3, 20e3)


def test_temperature_curve_holds_the_27c_codes(tmp_path, monkeypatch):
    """The model at the model's 27 C code and the transistors at the search's 27 C code, at every temperature,
    whatever code a run at another temperature found."""
    def run(temp, search_code):
        gm1 = [(90 + code + temp / 10) * 1e-6 for code in range(32)]
        return ({"high": {"k": 5.0}, "temp_c": temp, "r_ext": 20e3, "transistor": {"code": search_code},
                 "gm1_hi": gm1}, None)

    found = {}
    for corner in records.CORNERS:
        found |= {(corner, -40.0): run(-40.0, 9), (corner, 27.0): run(27.0, 12), (corner, 85.0): run(85.0, 20)}
    monkeypatch.setattr(records.annex_gm, "calibration", lambda params: {"code": 14 if params["temp_c"] == 27 else 3})
    monkeypatch.setattr(records.annex_gm, "high_range",
                        lambda high, temp_c, code, r_ext: {"gmr_hi_err_pct": code + temp_c / 100})
    monkeypatch.setattr(records, "figure", lambda *words: (Dummy(), Dummy()))
    monkeypatch.setattr(records, "save", lambda *anything: None)
    records.gmr_temp_hi(tmp_path, found)
    with open(tmp_path / "gmr_temp_hi.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 9
    tt = [row for row in rows if row["corner"] == "tt"]
    assert [row["temp_c"] for row in tt] == ["-40.0", "27.0", "85.0"]
    assert {row["model_code"] for row in rows} == {"14"} and {row["code"] for row in rows} == {"12"}
    assert [float(row["model_gmr_hi_err_pct"]) for row in tt] == pytest.approx([13.6, 14.27, 14.85])
    # gm R_ext / 2 - 1 at code 12: 0.9 + 0.12 + temp / 1000
    assert [float(row["gmr_hi_err_pct"]) for row in tt] == pytest.approx([-2.0, 4.7, 10.5])


def test_temperature_curve_without_a_high_range_fails(tmp_path):
    found = {(corner, temp): ({"temp_c": temp, "transistor": {"code": 12}}, None)
             for corner in records.CORNERS for temp in (-40.0, 27.0, 85.0)}
    with pytest.raises(ParameterError, match="no high range"):
        records.gmr_temp_hi(tmp_path, found)


class Dummy:
    """Stands for a figure and its axis: every call passes."""

    def __getattr__(self, name):
        return lambda *args, **kwargs: None


# ---- sweeps with a run missing ----

def test_sweep_without_a_run_is_named(tmp_path, monkeypatch):
    for name, corner, vdd in (("a", "tt", 1.2), ("b", "ss_cold", 1.08), ("c", "ff_hot", 1.32)):
        (tmp_path / "supply" / "spec" / "model" / name).mkdir(parents=True)
        (tmp_path / "supply" / "spec" / "model" / name / "model_params.json").write_text(
            json.dumps({"corner": corner, "vdd": vdd}))
    monkeypatch.setattr(records.annex_gm, "load", lambda path: json.loads(open(path).read())
                        | {"transistor": {}, "noise_sim": {}})
    found, missing = records.runs(tmp_path, "supply")
    assert sorted(found) == [("ff_hot", 1.32), ("ss_cold", 1.08), ("tt", 1.2)]
    assert len(missing) == 6 and ("tt", 1.08) in missing and ("tt", 1.2) not in missing
    assert records.gaps("supply", [("tt", 1.08)]) == "no run at tt, 1.08 V"
    assert records.gaps("rext", [("ss_cold", 16000.0), ("tt", 24000.0)]) == \
        "no run at ss_cold, 16 kOhm; no run at tt, 24 kOhm"
    assert records.gaps("temp", []) == ""


def test_sweep_without_any_run_stops(tmp_path):
    with pytest.raises(SystemExit, match="holds no run"):
        records.runs(tmp_path, "temp")


def test_temperature_curve_leaves_out_a_missing_run_and_a_corner_without_27c(tmp_path, monkeypatch):
    def run(temp):
        return ({"high": {"k": 5.0}, "temp_c": temp, "r_ext": 20e3, "transistor": {"code": 12},
                 "gm1_hi": [(90 + code) * 1e-6 for code in range(32)]}, None)

    found = {("tt", -40.0): run(-40.0), ("tt", 27.0): run(27.0), ("ss_cold", -40.0): run(-40.0),
             ("ss_cold", 85.0): run(85.0), ("ff_hot", 27.0): run(27.0), ("ff_hot", 85.0): run(85.0)}
    monkeypatch.setattr(records.annex_gm, "calibration", lambda params: {"code": 14})
    monkeypatch.setattr(records.annex_gm, "high_range", lambda high, temp_c, code, r_ext: {"gmr_hi_err_pct": 1.0})
    monkeypatch.setattr(records, "figure", lambda *words: (Dummy(), Dummy()))
    notes = []
    monkeypatch.setattr(records, "save", lambda fig, axis, path, note="": notes.append(note))
    records.gmr_temp_hi(tmp_path, found, [("tt", 85.0), ("ss_cold", 27.0), ("ff_hot", -40.0)])
    with open(tmp_path / "gmr_temp_hi.csv") as handle:
        rows = [(row["corner"], row["temp_c"]) for row in csv.DictReader(handle)]
    assert rows == [("tt", "-40.0"), ("tt", "27.0"), ("ff_hot", "27.0"), ("ff_hot", "85.0")]
    assert notes == ["no run at tt, 85 C; no run at ss_cold, 27 C; no run at ff_hot, -40 C"]
