import math

import numpy as np

from cenra import MeasurementError

# resampled points per period of the highest harmonic
SAMPLES_PER_HARMONIC_PERIOD = 128

# the record itself must resolve the highest harmonic, because linear interpolation of a coarse
# record adds distortion of its own
RECORD_POINTS_PER_HARMONIC_PERIOD = 20


def harmonic_amplitudes(time, value, freq, start, periods, harmonics=10):
    """Peak amplitudes by order (index 0 is the mean) over whole periods from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _check_arguments(time, value, freq, start, periods, harmonics)

    # uniform grid over exactly the window, its end excluded
    count = SAMPLES_PER_HARMONIC_PERIOD * harmonics * periods
    step = periods / freq / count
    instants = start + step * np.arange(count)
    _check_record(time, instants, step, freq, harmonics)
    samples = np.interp(instants, time, value)

    # whole periods on a uniform grid put every harmonic on its own bin, so there is no leakage
    # and no window function is needed
    spectrum = np.fft.rfft(samples) / count
    bins = periods * np.arange(harmonics + 1)
    amplitudes = 2 * np.abs(spectrum[bins])
    amplitudes[0] = spectrum[0].real
    return amplitudes


def distortion_percent(amplitudes):
    """THD in percent from harmonic_amplitudes: orders 2 and up over the fundamental."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamental = amplitudes[1]
    if not fundamental > 0:
        raise MeasurementError("no fundamental in the window, THD is undefined")
    return 100 * math.sqrt(np.sum(amplitudes[2:] ** 2)) / fundamental


def thd_percent(time, value, freq, start, periods, harmonics=10):
    """THD in percent of harmonics 2 to harmonics over whole periods from start."""
    return distortion_percent(harmonic_amplitudes(time, value, freq, start, periods, harmonics))


def _check_arguments(time, value, freq, start, periods, harmonics):
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value differ in shape ({time.shape} and {value.shape})")
    if time.size < 2:
        raise MeasurementError(f"{time.size} points in the record")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasurementError(f"frequency {freq} is not positive")
    if not math.isfinite(start):
        raise MeasurementError(f"start {start} is not finite")
    if periods != int(periods) or periods < 1:
        raise MeasurementError(f"periods {periods} is not a whole number of one or more")
    if harmonics != int(harmonics) or harmonics < 2:
        raise MeasurementError(f"harmonics {harmonics} is not a whole number of two or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("NaN or infinite value in the record")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasurementError(f"time runs backwards after point {backwards[0]} ({time[backwards[0]]:.9g} s)")


def _check_record(time, instants, step, freq, harmonics):
    # printed times carry nine digits, so allow a millionth of a step for rounding
    slack = 1e-6 * step
    if time[0] > instants[0] + slack:
        raise MeasurementError(f"record starts at {time[0]:.9g} s, after the window start {instants[0]:.9g} s")
    if time[-1] < instants[-1] - slack:
        stop = instants[-1] + step
        raise MeasurementError(f"record ends at {time[-1]:.9g} s, before the window end {stop:.9g} s")

    first = max(np.searchsorted(time, instants[0], side="right") - 1, 0)
    last = min(np.searchsorted(time, instants[-1], side="left"), time.size - 1)
    largest = np.max(np.diff(time[first:last + 1]), initial=0)
    allowed = 1 / (RECORD_POINTS_PER_HARMONIC_PERIOD * harmonics * freq)
    if largest > allowed:
        raise MeasurementError(
            f"record steps up to {largest:.3g} s in the window, at most {allowed:.3g} s resolves "
            f"harmonic {harmonics} (lower the transient's maximum step)")
