import math

import numpy as np
import pytest

from hulref import measure

PERIOD = 1e-5


def sine_signal(level, amplitude, periods, points_per_period=2000):
    t = np.linspace(0, periods * PERIOD, int(periods * points_per_period) + 1)
    return t, level + amplitude * np.sin(2 * np.pi * t / PERIOD)


def square_signal(high, low, duty, periods):
    """Square wave high for the first duty share of each period, edges 1e-9 period wide."""
    edge = 1e-9 * PERIOD
    times, values = [], []
    for k in range(periods):
        begin = k * PERIOD
        fall = begin + duty * PERIOD
        times += [begin + edge, fall, fall + edge, begin + PERIOD]
        values += [high, high, low, low]
    return np.array([0.0] + times), np.array([low] + values)


# chopped_average

def test_average_of_sine_is_its_level():
    t, v = sine_signal(1.2, 0.01, 10.3)
    assert measure.chopped_average(t, v, PERIOD, 0.37 * PERIOD) == pytest.approx(1.2, abs=1e-7)


def test_average_of_ramp_uses_whole_periods_from_start():
    t = np.linspace(0, 10.5, 211)
    v = 2.0 + 0.5 * t
    # Window is 0.25 to 10.25, ten whole periods
    assert measure.chopped_average(t, v, 1.0, 0.25) == pytest.approx(2.0 + 0.5 * 5.25, rel=1e-12)
    assert measure.chopped_average(t, v, 1.0, 0.25, periods=3) == pytest.approx(2.0 + 0.5 * 1.75, rel=1e-12)


def test_average_of_unequal_duty_square():
    t, v = square_signal(1.21, 1.19, 0.25, 8)
    assert measure.chopped_average(t, v, PERIOD, 0.0, periods=8) == pytest.approx(1.195, abs=2e-6)
    t, v = square_signal(1.19, 1.21, 0.25, 8)
    assert measure.chopped_average(t, v, PERIOD, 0.0, periods=8) == pytest.approx(1.205, abs=2e-6)


def test_average_takes_whole_periods_that_fit():
    t = np.array([0.0, 1.0, 2.0, 2.9])
    v = np.array([0.0, 1.0, 0.0, 100.0])
    # Two whole periods end at 2.0, so the last sample is left out
    assert measure.chopped_average(t, v, 1.0, 0.0) == pytest.approx(0.5)


def test_average_window_end_on_last_sample():
    t = np.linspace(0, 3.0, 31)
    v = t.copy()
    assert measure.chopped_average(t, v, 1.0, 0.0) == pytest.approx(1.5)


@pytest.mark.parametrize("function", [measure.chopped_average, measure.ripple_pp])
def test_window_garbage_raises(function):
    t = np.linspace(0, 5.0, 51)
    v = np.ones_like(t)
    with pytest.raises(ValueError):
        function(t, v, 0.0, 0.0)
    with pytest.raises(ValueError):
        function(t, v, -1.0, 0.0)
    with pytest.raises(ValueError):
        function(t, v, 1.0, 4.5)
    with pytest.raises(ValueError):
        function(t, v, 1.0, -0.5)
    with pytest.raises(ValueError):
        function(t, v, 1.0, 0.0, periods=6)
    with pytest.raises(ValueError):
        function(t, v[:-1], 1.0, 0.0)
    with pytest.raises(ValueError):
        function(t[::-1], v, 1.0, 0.0)
    repeated = t.copy()
    repeated[3] = repeated[2]
    with pytest.raises(ValueError):
        function(repeated, v, 1.0, 0.0)
    for bad in (math.nan, math.inf):
        broken = v.copy()
        broken[7] = bad
        with pytest.raises(ValueError):
            function(t, broken, 1.0, 0.0)
    with pytest.raises(ValueError):
        function([], [], 1.0, 0.0)
    with pytest.raises(ValueError):
        function(None, v, 1.0, 0.0)
    with pytest.raises(ValueError):
        function(t, v, math.nan, 0.0)


# ripple_pp

def test_ripple_of_square_is_twice_amplitude():
    t, v = square_signal(1.21, 1.19, 0.5, 6)
    assert measure.ripple_pp(t, v, PERIOD, 0.1 * PERIOD) == pytest.approx(0.02, rel=1e-9)


def test_ripple_interpolates_window_ends():
    t = np.linspace(0, 10.0, 11)
    rising = 1.0 + 0.1 * t
    assert measure.ripple_pp(t, rising, 1.0, 0.25, periods=3) == pytest.approx(0.3, rel=1e-9)
    falling = 1.0 - 0.1 * t
    assert measure.ripple_pp(t, falling, 1.0, 0.25, periods=3) == pytest.approx(0.3, rel=1e-9)


def test_ripple_ignores_spike_outside_window():
    t = np.linspace(0, 4.0, 41)
    v = np.full_like(t, 1.2)
    v[35] = 5.0
    assert measure.ripple_pp(t, v, 1.0, 0.0, periods=3) == pytest.approx(0.0, abs=1e-12)
    v[5] = 0.2
    assert measure.ripple_pp(t, v, 1.0, 0.0, periods=3) == pytest.approx(1.0)


# moving_average

def test_moving_average_of_ramp_lags_half_period():
    t = np.linspace(0, 10.0, 1001)
    v = 3.0 - 0.2 * t
    times, averages = measure.moving_average(t, v, 2.0)
    assert times[0] == pytest.approx(2.0)
    assert times[-1] == pytest.approx(10.0)
    assert np.allclose(averages, 3.0 - 0.2 * (times - 1.0), atol=1e-12)


def test_moving_average_removes_ripple():
    t, v = sine_signal(1.2, 0.05, 5)
    times, averages = measure.moving_average(t, v, PERIOD)
    assert np.allclose(averages, 1.2, atol=1e-7)


def test_moving_average_short_data_raises():
    t = np.linspace(0, 0.5, 6)
    with pytest.raises(ValueError):
        measure.moving_average(t, np.ones_like(t), 1.0)


# settling_time

TAU = 1e-5


def exponential(final, periods_total, start_time=0.0, ripple=0.0):
    t = np.linspace(0, periods_total * PERIOD, periods_total * 400 + 1)
    v = final * (1 - np.exp(-(t - start_time).clip(0) / TAU))
    return t, v + ripple * np.sin(2 * np.pi * t / PERIOD)


def expected_settle(tol):
    # One-period average of F(1 - exp(-t/tau)) reaches F(1 - tol) here
    return TAU * math.log(TAU / PERIOD * (math.exp(PERIOD / TAU) - 1) / tol)


def test_settling_of_exponential_with_ripple():
    t, v = exponential(1.2, 20, ripple=0.012)
    settle = measure.settling_time(t, v, 1.2, 0.001, 0.0, PERIOD)
    assert settle == pytest.approx(expected_settle(0.001), rel=2e-3)
    # Without the moving average the ripple would never be inside the band
    assert expected_settle(0.001) > 1.07 * TAU * math.log(1000)


def test_settling_counts_from_start():
    t, v = exponential(2.4, 20)
    settle = measure.settling_time(t, v, 2.4, 0.001, 2e-5, PERIOD)
    assert settle == pytest.approx(expected_settle(0.001) - 2e-5, rel=3e-3)


def test_settling_from_above():
    t, v = exponential(1.2, 20)
    falling = 2.4 - v
    settle = measure.settling_time(t, falling, 1.2, 0.001, 0.0, PERIOD)
    assert settle == pytest.approx(expected_settle(0.001), rel=2e-3)


def test_not_settled_returns_none():
    t, v = exponential(1.2, 5)
    assert measure.settling_time(t, v, 1.2, 0.001, 0.0, PERIOD) is None


def test_late_excursion_moves_settle_instant():
    t = np.linspace(0, 10.0, 1001)
    v = np.full_like(t, 1.2)
    v[(t > 5.0) & (t < 5.5)] = 1.5
    settle = measure.settling_time(t, v, 1.2, 0.001, 0.0, 1.0)
    # The one-period average is back in band once the bump is a full period behind
    assert settle == pytest.approx(6.5, abs=0.02)
    v[-3:] = 1.3
    assert measure.settling_time(t, v, 1.2, 0.001, 0.0, 1.0) is None


def test_settled_before_start_is_zero():
    t = np.linspace(0, 10.0, 101)
    v = np.full_like(t, 1.2)
    assert measure.settling_time(t, v, 1.2, 0.001, 4.0, 1.0) == 0.0


def test_settling_garbage_raises():
    t, v = exponential(1.2, 20)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, 1.2, 0.001, 0.0, 0.0)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, 1.2, 0.0, 0.0, PERIOD)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, math.nan, 0.001, 0.0, PERIOD)
    with pytest.raises(ValueError):
        measure.settling_time(t, v[:-2], 1.2, 0.001, 0.0, PERIOD)
    broken = v.copy()
    broken[50] = math.nan
    with pytest.raises(ValueError):
        measure.settling_time(t, broken, 1.2, 0.001, 0.0, PERIOD)
    with pytest.raises(ValueError):
        measure.settling_time(t[::-1], v, 1.2, 0.001, 0.0, PERIOD)


# box_tc_ppm

def test_box_tc_known_value():
    temps = [-40, 27, 85]
    values = [1.2, 1.201, 1.1995]
    expected = 0.0015 / (np.mean(values) * 125) * 1e6
    assert expected == pytest.approx(10.0, rel=0.01)
    assert measure.box_tc_ppm(temps, values) == pytest.approx(expected, rel=1e-12)
    assert measure.box_tc_ppm(temps[::-1], values[::-1]) == pytest.approx(expected, rel=1e-12)
    assert measure.box_tc_ppm(temps, values[::-1]) == pytest.approx(expected, rel=1e-12)


def test_box_tc_uses_temperature_span():
    assert measure.box_tc_ppm([0, 50], [1.0, 1.001]) == pytest.approx(0.001 / 1.0005 / 50 * 1e6, rel=1e-9)
    assert measure.box_tc_ppm([0, 100, 50], [1.0, 1.001, 1.0005]) == pytest.approx(
        0.001 / 1.0005 / 100 * 1e6, rel=1e-9
    )


def test_box_tc_garbage_raises():
    with pytest.raises(ValueError):
        measure.box_tc_ppm([27, 27], [1.2, 1.21])
    with pytest.raises(ValueError):
        measure.box_tc_ppm([27], [1.2])
    with pytest.raises(ValueError):
        measure.box_tc_ppm([], [])
    with pytest.raises(ValueError):
        measure.box_tc_ppm([0, 50], [1.2])
    with pytest.raises(ValueError):
        measure.box_tc_ppm([0, 50], [1.2, math.nan])
    with pytest.raises(ValueError):
        measure.box_tc_ppm(None, [1.2, 1.3])
    with pytest.raises(ValueError):
        measure.box_tc_ppm([0, 50], ["1.2", "x"])


# worst_abs_error_pct

def test_worst_error_picks_largest_either_side():
    assert measure.worst_abs_error_pct([1.19, 1.203], 1.2) == pytest.approx(0.8333333, rel=1e-6)
    assert measure.worst_abs_error_pct([1.203, 1.19], 1.2) == pytest.approx(0.8333333, rel=1e-6)
    assert measure.worst_abs_error_pct([1.21, 1.197], 1.2) == pytest.approx(0.8333333, rel=1e-6)
    assert measure.worst_abs_error_pct([1.197, 1.21], 1.2) == pytest.approx(0.8333333, rel=1e-6)
    assert measure.worst_abs_error_pct([2.412], 2.4) == pytest.approx(0.5, rel=1e-9)


def test_worst_error_garbage_raises():
    with pytest.raises(ValueError):
        measure.worst_abs_error_pct([], 1.2)
    with pytest.raises(ValueError):
        measure.worst_abs_error_pct([1.2, math.inf], 1.2)
    with pytest.raises(ValueError):
        measure.worst_abs_error_pct([1.2], 0.0)
    with pytest.raises(ValueError):
        measure.worst_abs_error_pct(None, 1.2)
