import math

import numpy as np
import pytest

from cenra import MeasurementError
from cenra.noise import integrated_rms
from cenra.waveform import read_columns

BOLTZMANN = 1.380649e-23


def decades(low, high, per_decade):
    count = round(per_decade * math.log10(high / low)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def test_white_density():
    freq = decades(1, 1e5, 50)
    density = np.full_like(freq, 20e-9)

    assert integrated_rms(freq, density, 10, 1000) == pytest.approx(20e-9 * math.sqrt(990), rel=1e-9)


def test_band_edges_between_points():
    freq = decades(3, 3e4, 7)
    assert not np.any(np.isclose(freq, 10) | np.isclose(freq, 1000))

    white = np.full_like(freq, 15e-9)
    assert integrated_rms(freq, white, 10, 1000) == pytest.approx(15e-9 * math.sqrt(990), rel=1e-9)

    # 1/f noise of 1e-14 V^2 at 1 Hz gives 1e-14 ln(100) over the band
    flicker = np.sqrt(1e-14 / freq)
    assert integrated_rms(freq, flicker, 10, 1000) == pytest.approx(math.sqrt(1e-14 * math.log(100)), rel=1e-9)


def test_only_the_band_counts():
    freq = decades(1, 1e5, 50)
    density = np.where((freq > 9.99) & (freq < 1000.01), 10e-9, 1e-6)

    assert integrated_rms(freq, density, 10, 1000) == pytest.approx(10e-9 * math.sqrt(990), rel=1e-9)


def test_resistor_divider_from_ngspice(cases):
    # two 10 kOhm resistors at 27 C: 4kT(5 kOhm) at the output over a gain of one half
    freq, density = read_columns(cases / "noise_resistor.dat", ["frequency", "inoise_spectrum"])
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 20e3 * 990)

    assert integrated_rms(freq, density, 10, 1000) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("first, last, low, high", [
    (20, 1000, 10, 1000),
    (10, 900, 10, 1000),
    (10, 1000, 5, 1000),
    (10, 1000, 10, 2000),
])
def test_band_not_covered_fails(first, last, low, high):
    freq = decades(first, last, 50)
    density = np.full_like(freq, 20e-9)

    with pytest.raises(MeasurementError, match="not the band"):
        integrated_rms(freq, density, low, high)


def test_nan_density_fails():
    freq = decades(10, 1000, 50)
    density = np.full_like(freq, 20e-9)
    density[40] = np.nan

    with pytest.raises(MeasurementError, match="NaN"):
        integrated_rms(freq, density, 10, 1000)


@pytest.mark.parametrize("bad", [0.0, -20e-9])
def test_density_not_positive_fails(bad):
    freq = decades(10, 1000, 50)
    density = np.full_like(freq, 20e-9)
    density[40] = bad

    with pytest.raises(MeasurementError, match="not positive"):
        integrated_rms(freq, density, 10, 1000)


def test_frequency_not_rising_fails():
    freq = np.concatenate((decades(10, 1000, 50), decades(10, 1000, 50)))

    with pytest.raises(MeasurementError, match="rising"):
        integrated_rms(freq, np.full_like(freq, 20e-9), 10, 1000)


def test_reversed_band_fails():
    freq = decades(10, 1000, 50)

    with pytest.raises(MeasurementError, match="band"):
        integrated_rms(freq, np.full_like(freq, 20e-9), 1000, 10)
