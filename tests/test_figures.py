import math

import pytest

from benchlib import figures


def raw(**changes):
    values = {"raw_vdd": 1.2, "raw_gm1": 50e-6, "raw_ids2": 5e-6, "raw_v_rtop": 0.1, "raw_t_done": 40e-6,
              "raw_t_release": 14e-6, "raw_v_release": 1.2, "raw_iout1": 10e-6, "raw_iout2": 10e-6, "raw_idd": -32e-6,
              "raw_code4": 1.2, "raw_code3": 0.0, "raw_code2": 0.0, "raw_code1": 1.2, "raw_code0": 0.0}
    return values | changes


def calibrate(**changes):
    return figures.calibration(raw(**changes), ramp_end=10e-6, t_stop=64e-6)


def test_known_answer():
    found = calibrate()
    assert found["gmr_err_pct"] == pytest.approx(0, abs=1e-9)
    assert found["r_trim_kohm"] == pytest.approx(20)
    assert found["trim_abs_err_pct"] == pytest.approx(0, abs=1e-9)
    assert found["done_us"] == pytest.approx(30)
    assert found["code"] == 0b10010
    assert found["idd_ua"] == pytest.approx(12)
    assert found["iout_dev_pct"] == pytest.approx(0, abs=1e-9)
    assert found["release_vdd_v"] == pytest.approx(1.2)


def test_factor_of_two_in_gm_and_resistance():
    assert calibrate(raw_gm1=100e-6)["gmr_err_pct"] == pytest.approx(100)
    assert calibrate(raw_gm1=25e-6)["gmr_abs_err_pct"] == pytest.approx(50)
    assert calibrate(raw_v_rtop=0.2)["trim_abs_err_pct"] == pytest.approx(100)


def test_sign_of_the_error_is_kept():
    assert calibrate(raw_gm1=48e-6)["gmr_err_pct"] == pytest.approx(-4)
    assert calibrate(raw_gm1=48e-6)["gmr_abs_err_pct"] == pytest.approx(4)


def test_worse_output_in_both_orders():
    assert calibrate(raw_iout1=9e-6, raw_iout2=12e-6)["iout_dev_pct"] == pytest.approx(20)
    assert calibrate(raw_iout1=12e-6, raw_iout2=9e-6)["iout_dev_pct"] == pytest.approx(20)


def test_output_current_of_the_wrong_sign_fails_the_row():
    assert calibrate(raw_iout1=-10e-6)["iout_dev_pct"] == pytest.approx(200)


def test_supply_current_excludes_the_outputs_and_keeps_its_sign():
    assert calibrate(raw_idd=-42e-6)["idd_ua"] == pytest.approx(22)
    assert calibrate(raw_idd=32e-6)["idd_ua"] < 0


def test_done_never_rising_reads_as_the_whole_run():
    found = calibrate(raw_t_done=-1)
    assert found["done_seen"] == 0
    assert found["done_us"] == pytest.approx(54)


def test_code_msb_first():
    levels = {f"raw_code{bit}": 0.0 for bit in range(5)}
    assert calibrate(**levels | {"raw_code4": 1.2})["code"] == 16
    assert calibrate(**levels | {"raw_code0": 1.2})["code"] == 1


@pytest.mark.parametrize("name", ["raw_gm1", "raw_vdd", "raw_code2", "raw_t_done", "raw_idd"])
def test_missing_value_fails(name):
    values = raw()
    del values[name]
    with pytest.raises(figures.FigureError, match=name):
        figures.calibration(values, 10e-6, 64e-6)


@pytest.mark.parametrize("change", [{"raw_gm1": math.nan}, {"raw_iout1": math.inf}, {"raw_code3": 0.6}, {"raw_ids2": 0.0}])
def test_garbled_value_fails(change):
    with pytest.raises(figures.FigureError):
        calibrate(**change)
