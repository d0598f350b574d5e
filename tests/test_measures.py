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


# ---- trim strings ----

def ladder(base=16000.0, lsb=260.0):
    return [base + lsb * code for code in range(32)]


def test_trim_figures_of_a_perfect_ladder():
    found = measures.trim_figures(ladder(), ladder(16000.0 - 130.0))
    assert found["lsb_ohm"] == pytest.approx(260)
    assert found["step_min_lsb"] == pytest.approx(1)
    assert found["step_max_lsb"] == pytest.approx(1)
    assert found["rep_offset_lsb"] == pytest.approx(0.5)
    assert found["span_lo_pct"] == pytest.approx(-20)
    assert found["span_hi_pct"] == pytest.approx(100 * (16000 + 31 * 260) / 20000 - 100)
    assert found["reach_pct"] == pytest.approx(20)
    assert found["r16_ohm"] == pytest.approx(16000 + 16 * 260)


def test_a_double_step_reads_two_lsb_in_either_string():
    main = ladder()
    main[20:] = [value + 260 for value in main[20:]]
    assert measures.trim_figures(main, ladder())["step_max_lsb"] == pytest.approx(2 * 31 / 32)
    assert measures.trim_figures(ladder(), main)["step_max_lsb"] == pytest.approx(2 * 31 / 32)


def test_a_missing_step_reads_zero_in_either_string():
    main = ladder()
    main[10:] = [value - 260 for value in main[10:]]
    assert measures.trim_figures(main, ladder())["step_min_lsb"] == pytest.approx(0)
    assert measures.trim_figures(ladder(), main)["step_min_lsb"] == pytest.approx(0)


def test_reach_is_the_nearer_end():
    low_heavy = measures.trim_figures(ladder(19000.0), ladder(19000.0))
    assert low_heavy["reach_pct"] == pytest.approx(5)


@pytest.mark.parametrize("main, replica", [(ladder()[:31], ladder()), (ladder(), [float("nan")] * 32),
                                           (ladder()[::-1], ladder())])
def test_a_short_garbled_or_falling_string_fails(main, replica):
    with pytest.raises(measures.MeasureError):
        measures.trim_figures(main, replica)


# ---- settling ----

def test_settle_time_is_the_last_time_outside_the_band():
    times = [0, 1, 2, 3, 4, 5]
    assert measures.settle_time(times, [0, 5, 9, 11, 10, 10], 0.02) == 3
    assert measures.settle_time(times, [0, 5, 9, 9.9, 10.1, 10], 0.02) == 2


def test_settle_time_of_a_falling_value():
    assert measures.settle_time([0, 1, 2, 3], [20, 12, 10.1, 10], 0.02) == 1


@pytest.mark.parametrize("times, values", [([0, 1], [1]), ([0, 0], [1, 1]), ([0, 1], [1, 0]), ([0, 1], [float("nan"), 1])])
def test_settle_time_of_garbled_samples_fails(times, values):
    with pytest.raises(measures.MeasureError):
        measures.settle_time(times, values, 0.02)


def test_columns_are_read(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 0.000000e+00  1.0e-06\n 1.0e-09  2.0e-06\n")
    assert measures.read_columns(path) == ([0.0, 1e-9], [1e-6, 2e-6])


@pytest.mark.parametrize("content", ["", "0 x\n", "0\n"])
def test_garbled_or_empty_columns_fail(tmp_path, content):
    path = tmp_path / "data.txt"
    path.write_text(content)
    with pytest.raises(measures.MeasureError):
        measures.read_columns(path)


def test_missing_columns_fail(tmp_path):
    with pytest.raises(measures.MeasureError):
        measures.read_columns(tmp_path / "none.txt")


# ---- output disturbance ----

def pulse_at(spikes, level=10e-6, step=0.1e-6, end=60e-6):
    """Samples of a current at level with spikes {time: value}, every step."""
    times = [k * step for k in range(round(end / step) + 1)]
    values = [level] * len(times)
    for moment, value in spikes.items():
        values[round(moment / step)] = value
    return times, values


def test_a_spike_at_the_on_edge_reads_its_size():
    times, values = pulse_at({21e-6: 12e-6})
    found = measures.disturbance(times, values, 20e-6, 46e-6, 5e-6)
    assert found["edge_pct"] == pytest.approx(20)
    assert found["shift_pct"] == pytest.approx(0)


def test_a_dip_at_the_off_edge_reads_its_size():
    times, values = pulse_at({47e-6: 5e-6})
    assert measures.disturbance(times, values, 20e-6, 46e-6, 5e-6)["edge_pct"] == pytest.approx(50)


def test_the_larger_of_two_edges_in_either_order():
    first = measures.disturbance(*pulse_at({21e-6: 11e-6, 47e-6: 13e-6}), 20e-6, 46e-6, 5e-6)
    second = measures.disturbance(*pulse_at({21e-6: 13e-6, 47e-6: 11e-6}), 20e-6, 46e-6, 5e-6)
    assert first["edge_pct"] == second["edge_pct"] == pytest.approx(30)


def test_a_spike_outside_the_windows_is_not_counted():
    times, values = pulse_at({30e-6: 20e-6})
    assert measures.disturbance(times, values, 20e-6, 46e-6, 5e-6)["edge_pct"] == pytest.approx(0)


def test_a_settled_shift_with_the_legs_on():
    times, values = pulse_at({})
    values = [v * (1.01 if 20e-6 <= t < 46e-6 else 1) for t, v in zip(times, values)]
    found = measures.disturbance(times, values, 20e-6, 46e-6, 5e-6)
    assert found["shift_pct"] == pytest.approx(1)


@pytest.mark.parametrize("end", [48e-6, 60e-6])
def test_a_run_too_short_or_a_garbled_one_fails(end):
    times, values = pulse_at({}, end=end)
    if end > 50e-6:
        values[3] = float("nan")
    with pytest.raises(measures.MeasureError):
        measures.disturbance(times, values, 20e-6, 46e-6, 5e-6)


def step_response(tau, start=10e-6, end=30e-6, before=10e-6, after=20e-6, points=2001):
    times = [end * k / (points - 1) for k in range(points)]
    values = [before if time < start else after + (before - after) * math.exp(-(time - start) / tau) for time in times]
    return times, values


def test_settle_after_known_answer():
    # a first-order step from 10 to 20 settles within 2 % of 20 after tau ln(0.5 / 0.02) = 3.22 tau
    times, values = step_response(1e-6)
    assert measures.settle_after(times, values, 10e-6, 30e-6) == pytest.approx(3.22e-6, abs=0.03e-6)
    times, values = step_response(2e-6)
    assert measures.settle_after(times, values, 10e-6, 30e-6) == pytest.approx(6.44e-6, abs=0.03e-6)


def test_settle_after_falling_step_and_tolerance():
    times, values = step_response(1e-6, before=20e-6, after=10e-6)
    # from 20 down to 10: within 2 % of 10 after tau ln(10 / 0.2)
    assert measures.settle_after(times, values, 10e-6, 30e-6) == pytest.approx(math.log(50) * 1e-6, abs=0.03e-6)
    assert measures.settle_after(times, values, 10e-6, 30e-6, tolerance=0.04) == pytest.approx(math.log(25) * 1e-6, abs=0.03e-6)


def test_settle_after_a_value_still_moving_is_not_settled():
    times, values = step_response(10e-6)
    assert measures.settle_after(times, values, 10e-6, 30e-6) == math.inf


def test_settle_after_a_short_spike_at_the_end_is_no_movement():
    times, values = step_response(1e-6)
    values = list(values)
    values[-50] *= 1.01   # a 1 % spike of one sample, 0.25 us before the end
    assert measures.settle_after(times, values, 10e-6, 30e-6) == pytest.approx(3.22e-6, abs=0.03e-6)


def test_settle_after_no_change_reads_zero():
    times = [k * 1e-7 for k in range(302)]
    assert measures.settle_after(times, [5.0] * 302, 10e-6, 30e-6) == 0


@pytest.mark.parametrize("change, end", [(10e-6, 40e-6), (-1e-6, 30e-6), (29e-6, 30e-6)])
def test_settle_after_outside_the_run_fails(change, end):
    times, values = step_response(1e-6)
    with pytest.raises(measures.MeasureError):
        measures.settle_after(times, values, change, end)


def test_settle_after_garbled_input_fails():
    times, values = step_response(1e-6)
    with pytest.raises(measures.MeasureError):
        measures.settle_after(times, values[:-1], 10e-6, 30e-6)
    with pytest.raises(measures.MeasureError):
        measures.settle_after(times, values[:-1] + [math.nan], 10e-6, 30e-6)


def test_level_changes_counts_crossings_inside_the_window():
    times = [float(k) for k in range(10)]
    levels = [0, 0, 1.2, 1.2, 0, 0, 0, 1.2, 1.2, 1.2]
    assert measures.level_changes(times, levels, 0.6, 0, 9) == 3
    assert measures.level_changes(times, levels, 0.6, 3, 9) == 2
    assert measures.level_changes(times, levels, 0.6, 5, 9) == 1
    assert measures.level_changes(times, [1.2] * 10, 0.6, 0, 9) == 0


def test_level_changes_bad_input_fails():
    with pytest.raises(measures.MeasureError):
        measures.level_changes([0.0, 1.0], [0.0], 0.6, 0, 1)
    with pytest.raises(measures.MeasureError):
        measures.level_changes([0.0, 1.0], [0.0, 1.2], 0.6, 0, 2)


def test_half_error_known_answer_and_worst_code():
    low = [16e3 + 270 * code for code in range(32)]
    assert measures.half_error_pct(low, [value / 2 for value in low]) == pytest.approx(0, abs=1e-9)
    # the copy string left out (range switch open) reads 100 %; both strings' full value in parallel with
    # a third reads 33 %
    assert measures.half_error_pct(low, low) == pytest.approx(100)
    assert measures.half_error_pct(low, [value / 3 for value in low]) == pytest.approx(100 / 3)
    high = [value / 2 for value in low]
    high[5] *= 1.004
    high[20] *= 0.998
    assert measures.half_error_pct(low, high) == pytest.approx(0.4)
    assert measures.half_error_pct(high, low) > 100


def test_half_error_bad_input_fails():
    with pytest.raises(measures.MeasureError):
        measures.half_error_pct([1.0, 2.0], [0.5])
    with pytest.raises(measures.MeasureError):
        measures.half_error_pct([1.0, 2.0], [0.5, -1.0])
    with pytest.raises(measures.MeasureError):
        measures.half_error_pct([], [])
