import math

import pytest

from benchlib import measures

SUPPLIES = [1.08, 1.2, 1.32]


def test_change_known_answer():
    assert measures.change_pct([5.0e-6, 5.1e-6, 5.2e-6], SUPPLIES, 1.08, 1.32) == pytest.approx(4)


def test_change_in_both_orders():
    rising = measures.change_pct([5.0e-6, 5.1e-6, 5.5e-6], SUPPLIES, 1.08, 1.32)
    falling = measures.change_pct([5.5e-6, 5.1e-6, 5.0e-6], SUPPLIES, 1.08, 1.32)
    assert rising == falling == pytest.approx(10)


def test_change_needs_the_whole_supply_range():
    with pytest.raises(measures.MeasureError, match="supply ran"):
        measures.change_pct([5e-6, 5e-6, 5e-6], [0.0, 0.0, 0.0], 1.08, 1.32)


@pytest.mark.parametrize("currents", [[5e-6, math.nan, 5e-6], [5e-6, 0.0, 5e-6], [5e-6]])
def test_change_of_garbled_samples_fails(currents):
    with pytest.raises(measures.MeasureError):
        measures.change_pct(currents, SUPPLIES[: len(currents)], 1.08, 1.32)


def test_headroom_known_answer_and_device():
    assert measures.headroom_mv([("a", 0.40, 0.25), ("b", -0.30, -0.22)]) == (pytest.approx(80), "b")


def test_headroom_in_both_orders():
    assert measures.headroom_mv([("b", -0.30, -0.22), ("a", 0.40, 0.25)])[1] == "b"


def test_headroom_goes_negative_in_triode():
    assert measures.headroom_mv([("a", 0.10, 0.20)])[0] == pytest.approx(-100)


@pytest.mark.parametrize("devices", [[], [("a", math.nan, 0.2)]])
def test_headroom_of_garbled_input_fails(devices):
    with pytest.raises(measures.MeasureError):
        measures.headroom_mv(devices)


def test_drift_known_answer_and_both_orders():
    assert measures.drift_pct({-40: 1.02, 27: 1.0, 85: 0.95}) == pytest.approx(5)
    assert measures.drift_pct({-40: 0.95, 27: 1.0, 85: 1.02}) == pytest.approx(5)


def test_drift_of_a_factor_of_two():
    assert measures.drift_pct({27: 1.0, 85: 2.0}) == pytest.approx(100)


@pytest.mark.parametrize("values", [{-40: 1.0, 85: 1.0}, {27: 1.0}, {27: 1.0, 85: math.nan}, {27: 0.0, 85: 1.0}])
def test_drift_of_garbled_input_fails(values):
    with pytest.raises(measures.MeasureError):
        measures.drift_pct(values)
