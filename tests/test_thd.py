import math

import numpy as np
import pytest

from cenra import MeasurementError
from cenra.thd import harmonic_amplitudes, thd_percent

FREQ = 100.0
OMEGA = 2 * math.pi * FREQ


def sine(time, harmonics):
    """0.15 V plus a 100 mV fundamental and {order: (amplitude, phase)}."""
    value = 0.15 + 0.1 * np.sin(OMEGA * time + 0.3)
    for order, (amplitude, phase) in harmonics.items():
        value = value + amplitude * np.sin(order * OMEGA * time + phase)
    return value


def test_third_harmonic(ngspice_time):
    time = ngspice_time(0.06)
    value = sine(time, {3: (0.002, 0.7)})

    amplitudes = harmonic_amplitudes(time, value, FREQ, 0.02, 4)

    assert amplitudes[0] == pytest.approx(0.15, rel=1e-5)
    assert amplitudes[1] == pytest.approx(0.1, rel=1e-4)
    assert amplitudes[3] == pytest.approx(0.002, rel=1e-3)
    assert np.all(amplitudes[[2, 4, 5, 6, 7, 8, 9, 10]] < 1e-6)
    assert thd_percent(time, value, FREQ, 0.02, 4) == pytest.approx(2.0, rel=1e-4)


def test_orders_two_to_ten_only(ngspice_time):
    time = ngspice_time(0.06, seed=2)
    value = sine(time, {2: (0.001, 1.1), 3: (0.002, -0.4), 10: (0.0005, 2.0), 11: (0.005, 0.0)})

    expected = 100 * math.sqrt(0.001**2 + 0.002**2 + 0.0005**2) / 0.1
    assert thd_percent(time, value, FREQ, 0.02, 4) == pytest.approx(expected, rel=1e-4)


def test_settling_before_start_is_ignored(ngspice_time):
    time = ngspice_time(0.06, seed=3)
    value = sine(time, {3: (0.002, 0.7)})
    value = np.where(time < 0.018, np.clip(value, 0.1, 0.2), value)

    assert thd_percent(time, value, FREQ, 0.02, 4) == pytest.approx(2.0, rel=1e-4)


def test_window_need_not_start_on_a_zero_crossing(ngspice_time):
    time = ngspice_time(0.06, seed=4)
    value = sine(time, {3: (0.002, 0.7)})

    assert thd_percent(time, value, FREQ, 0.0213, 3) == pytest.approx(2.0, rel=1e-4)


def test_record_ending_early_fails(ngspice_time):
    time = ngspice_time(0.05)
    value = sine(time, {3: (0.002, 0.7)})

    with pytest.raises(MeasurementError, match="record ends at 0.05 s"):
        thd_percent(time, value, FREQ, 0.02, 4)


def test_record_end_tolerance_is_one_sample(ngspice_time):
    # the last resampled point sits 1 / (100 Hz * 1280) = 7.8 us before the window end
    short = ngspice_time(0.06 - 5e-6)
    assert thd_percent(short, sine(short, {3: (0.002, 0.7)}), FREQ, 0.02, 4) == pytest.approx(2.0, rel=1e-4)

    shorter = ngspice_time(0.06 - 12e-6)
    with pytest.raises(MeasurementError, match="record ends"):
        thd_percent(shorter, sine(shorter, {3: (0.002, 0.7)}), FREQ, 0.02, 4)


def test_record_starting_late_fails(ngspice_time):
    time = ngspice_time(0.06, begin=0.021)
    value = sine(time, {})

    with pytest.raises(MeasurementError, match="record starts"):
        thd_percent(time, value, FREQ, 0.02, 4)


def test_coarse_record_fails(ngspice_time):
    time = ngspice_time(0.06, largest=200e-6)
    value = sine(time, {})

    with pytest.raises(MeasurementError, match="maximum step"):
        thd_percent(time, value, FREQ, 0.02, 4)


def test_nan_fails(ngspice_time):
    time = ngspice_time(0.06)
    value = sine(time, {})
    value[time.size // 2] = np.nan

    with pytest.raises(MeasurementError, match="NaN"):
        thd_percent(time, value, FREQ, 0.02, 4)


def test_flat_output_fails(ngspice_time):
    time = ngspice_time(0.06)

    with pytest.raises(MeasurementError, match="no fundamental"):
        thd_percent(time, np.full_like(time, 0.15), FREQ, 0.02, 4)


def test_time_running_backwards_fails(ngspice_time):
    time = ngspice_time(0.06)
    twice = np.concatenate((time, time))

    with pytest.raises(MeasurementError, match="backwards"):
        thd_percent(twice, sine(twice, {}), FREQ, 0.02, 4)


def test_fractional_periods_fail(ngspice_time):
    time = ngspice_time(0.06)

    with pytest.raises(MeasurementError, match="whole number"):
        thd_percent(time, sine(time, {}), FREQ, 0.02, 3.5)
