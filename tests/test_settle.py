import numpy as np
import pytest

from cenra import MeasurementError
from cenra.settle import excursion, settling_time, value_at


def step(time, start, final, size, tau):
    """A first-order approach to final from final - size, starting at start."""
    value = np.full_like(time, final - size)
    after = time >= start
    value[after] = final - size * np.exp(-(time[after] - start) / tau)
    return value


def test_first_order_step(ngspice_time):
    time = ngspice_time(4e-3, largest=2e-6)
    value = step(time, 1e-3, 0.25, 0.1, 100e-6)

    # 0.1 V to within 1 mV takes ln(100) time constants
    assert settling_time(time, value, 1e-3, 0.25, 1e-3, 3e-3) == pytest.approx(100e-6 * np.log(100), rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_falling_and_rising_steps_agree(ngspice_time, sign):
    time = ngspice_time(4e-3, largest=2e-6)
    value = step(time, 1e-3, 0.15, sign * 0.1, 200e-6)

    assert settling_time(time, value, 1e-3, 0.15, 1e-3, 3e-3) == pytest.approx(200e-6 * np.log(100), rel=2e-3)


def test_last_excursion_counts(ngspice_time):
    time = ngspice_time(4e-3, largest=2e-6)
    value = step(time, 1e-3, 0.25, 0.1, 50e-6)
    # a late 3 mV glitch between 2.0 and 2.1 ms must set the figure, not the first entry
    value[(time > 2.0e-3) & (time < 2.1e-3)] += 3e-3

    assert settling_time(time, value, 1e-3, 0.25, 1e-3, 3e-3) == pytest.approx(1.1e-3, abs=5e-6)


def test_final_against_its_own_level(ngspice_time):
    time = ngspice_time(4e-3, largest=2e-6)
    value = step(time, 1e-3, 0.25, 0.1, 100e-6) + 2e-3

    # 2 mV away from the given final at the end is a failure, not a quick settle
    with pytest.raises(MeasurementError, match="still"):
        settling_time(time, value, 1e-3, 0.25, 1e-3, 3e-3)


def test_already_inside_is_zero(ngspice_time):
    time = ngspice_time(4e-3, largest=2e-6)
    value = np.full_like(time, 0.2502)

    assert settling_time(time, value, 1e-3, 0.25, 1e-3, 3e-3) == 0.0


def test_truncated_record_fails(ngspice_time):
    time = ngspice_time(3e-3, largest=2e-6)
    value = step(time, 1e-3, 0.25, 0.1, 100e-6)

    with pytest.raises(MeasurementError, match="does not cover"):
        settling_time(time, value, 1e-3, 0.25, 1e-3, 3e-3)


def test_nan_fails(ngspice_time):
    time = ngspice_time(4e-3, largest=2e-6)
    value = step(time, 1e-3, 0.25, 0.1, 100e-6)
    value[10] = np.nan

    with pytest.raises(MeasurementError, match="not a number"):
        settling_time(time, value, 1e-3, 0.25, 1e-3, 3e-3)


def test_excursion_of_a_clean_step_is_zero(ngspice_time):
    time = ngspice_time(4e-3, largest=2e-6)
    value = step(time, 1e-3, 0.25, 0.1, 100e-6)

    assert excursion(time, value, 1e-3, 0.25, 3e-3) == 0.0


@pytest.mark.parametrize("first, second", [(4e-3, -7e-3), (-7e-3, 4e-3)])
def test_excursion_picks_the_larger_kick_in_either_order(ngspice_time, first, second):
    time = ngspice_time(4e-3, largest=2e-6)
    value = np.full_like(time, 0.15)
    value[(time > 1.5e-3) & (time < 1.6e-3)] += first
    value[(time > 2.5e-3) & (time < 2.6e-3)] += second

    assert excursion(time, value, 1e-3, 0.15, 3e-3) == pytest.approx(-7e-3)


def test_excursion_counts_overshoot_past_final(ngspice_time):
    time = ngspice_time(4e-3, largest=2e-6)
    value = step(time, 1e-3, 0.25, 0.1, 100e-6)
    value[(time > 1.5e-3) & (time < 1.6e-3)] = 0.255

    assert excursion(time, value, 1e-3, 0.25, 3e-3) == pytest.approx(5e-3)


def test_excursion_counts_a_kick_back_past_the_release_level(ngspice_time):
    time = ngspice_time(4e-3, largest=2e-6)
    value = step(time, 1e-3, 0.25, 0.1, 100e-6)
    value[(time > 1.5e-3) & (time < 1.6e-3)] = 0.14

    # released at 0.15 V towards 0.25 V, a dip to 0.14 V is 10 mV outside the path
    assert excursion(time, value, 1e-3, 0.25, 3e-3) == pytest.approx(-10e-3, abs=5e-4)


def test_excursion_ignores_what_lies_before_the_release(ngspice_time):
    time = ngspice_time(4e-3, largest=2e-6)
    value = np.full_like(time, 0.15)
    value[time < 0.9e-3] = 0.0

    assert excursion(time, value, 1e-3, 0.15, 3e-3) == 0.0


def test_excursion_of_a_truncated_record_fails(ngspice_time):
    time = ngspice_time(3e-3, largest=2e-6)
    value = np.full_like(time, 0.15)

    with pytest.raises(MeasurementError, match="does not cover"):
        excursion(time, value, 1e-3, 0.15, 3e-3)


def test_value_at_interpolates():
    assert value_at([0.0, 1.0, 2.0], [0.0, 0.2, 0.6], 1.5) == pytest.approx(0.4)


def test_value_at_outside_fails():
    with pytest.raises(MeasurementError, match="does not reach"):
        value_at([0.0, 1.0], [0.0, 0.2], 1.5)
