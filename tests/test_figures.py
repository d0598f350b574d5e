import math

import pytest

from benchlib import figures


def raw(**changes):
    values = {"raw_vdd": 1.2, "raw_gm1": 50e-6, "raw_ids1": 5e-6, "raw_ids2": 5e-6, "raw_gml": 100e-6, "raw_v_rtop": 0.1,
              "raw_t_done": 40e-6,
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


@pytest.mark.parametrize("name", ["raw_gm1", "raw_vdd", "raw_code2", "raw_t_done", "raw_idd", "raw_ids1", "raw_gml"])
def test_missing_value_fails(name):
    values = raw()
    del values[name]
    with pytest.raises(figures.FigureError, match=name):
        figures.calibration(values, 10e-6, 64e-6)


@pytest.mark.parametrize("change", [{"raw_gm1": math.nan}, {"raw_iout1": math.inf}, {"raw_code3": 0.6}, {"raw_ids2": 0.0}])
def test_garbled_value_fails(change):
    with pytest.raises(figures.FigureError):
        calibrate(**change)


def test_radio_device_and_mirror_ratio_known_answer():
    found = calibrate()
    assert found["client_err_pct"] == pytest.approx(0, abs=1e-9)
    assert found["ratio_abs_err_pct"] == pytest.approx(0, abs=1e-9)
    assert calibrate(raw_gml=50e-6)["client_err_pct"] == pytest.approx(-50)
    assert calibrate(raw_gml=200e-6)["client_abs_err_pct"] == pytest.approx(100)
    # outputs equal to I(Mn1) (a mirror of one unit, not two) read 50 % off
    assert calibrate(raw_iout1=5e-6, raw_iout2=5e-6)["ratio_abs_err_pct"] == pytest.approx(50)


def test_mirror_ratio_takes_the_worse_output_in_both_orders():
    assert calibrate(raw_iout1=9.9e-6, raw_iout2=10.2e-6)["ratio_abs_err_pct"] == pytest.approx(2)
    assert calibrate(raw_iout1=10.2e-6, raw_iout2=9.9e-6)["ratio_abs_err_pct"] == pytest.approx(2)


def raw_high(**changes):
    values = {"raw_gm1_hi": 100e-6, "raw_ids1_hi": 16e-6, "raw_ids2_hi": 16e-6, "raw_gml_hi": 200e-6, "raw_v_rtop_hi": 0.16,
              "raw_iout1_hi": 32e-6, "raw_iout2_hi": 32e-6, "raw_idd_hi": -120e-6}
    return values | changes


def test_high_range_known_answer():
    found = figures.high_range(raw_high())
    assert found["gmr_hi_err_pct"] == pytest.approx(0, abs=1e-9)
    assert found["client_hi_err_pct"] == pytest.approx(0, abs=1e-9)
    assert found["r_trim_hi_kohm"] == pytest.approx(10)
    assert found["trim_hi_abs_err_pct"] == pytest.approx(0, abs=1e-9)
    assert found["idd_hi_ua"] == pytest.approx(56)
    assert found["ratio_hi_abs_err_pct"] == pytest.approx(0, abs=1e-9)


def test_high_range_against_the_low_range_target():
    # gm = 1 / R_ext (the low range's target) reads 50 % low in the high range, and twice it 100 % high
    assert figures.high_range(raw_high(raw_gm1_hi=50e-6))["gmr_hi_err_pct"] == pytest.approx(-50)
    assert figures.high_range(raw_high(raw_gm1_hi=200e-6))["gmr_hi_abs_err_pct"] == pytest.approx(100)
    # the resistor left at R_ext (range switch open) reads 100 % off R_ext / 2
    assert figures.high_range(raw_high(raw_v_rtop_hi=0.32))["trim_hi_abs_err_pct"] == pytest.approx(100)
    assert figures.high_range(raw_high(raw_gml_hi=100e-6))["client_hi_err_pct"] == pytest.approx(-50)


def test_high_range_ratio_in_both_orders():
    assert figures.high_range(raw_high(raw_iout1_hi=31e-6, raw_iout2_hi=33.6e-6))["ratio_hi_abs_err_pct"] == pytest.approx(5)
    assert figures.high_range(raw_high(raw_iout1_hi=33.6e-6, raw_iout2_hi=31e-6))["ratio_hi_abs_err_pct"] == pytest.approx(5)


@pytest.mark.parametrize("name", ["raw_gm1_hi", "raw_ids1_hi", "raw_gml_hi", "raw_v_rtop_hi", "raw_idd_hi"])
def test_high_range_missing_value_fails(name):
    values = raw_high()
    del values[name]
    with pytest.raises(figures.FigureError, match=name):
        figures.high_range(values)


@pytest.mark.parametrize("change", [{"raw_gm1_hi": math.nan}, {"raw_iout2_hi": math.inf}, {"raw_ids1_hi": 0.0}])
def test_high_range_garbled_value_fails(change):
    with pytest.raises(figures.FigureError):
        figures.high_range(raw_high(**change))
