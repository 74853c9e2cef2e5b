import numpy as np

from cenra import MeasurementError


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the record holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")
    return time, value


def _window(time, start, window):
    stop = start + window
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the record ({time[0]:.6g} to {time[-1]:.6g} s) does not cover {start:.6g} to {stop:.6g} s")
    return (time >= start) & (time <= stop)


def excursion(time, value, start, final, window):
    """Largest departure of value beyond the span from its level at start to final.

    A record that moves straight from its release level to final gives zero. A kick beyond final,
    or back past the release level, is returned with its sign. A record that does not cover the
    window fails.
    """
    time, value = _checked(time, value)
    inside = _window(time, start, window)
    level = float(np.interp(start, time, value))
    low, high = min(level, final), max(level, final)
    above = value[inside] - high
    below = value[inside] - low
    if above.max() <= 0 and below.min() >= 0:
        return 0.0
    if above.max() >= -below.min():
        return float(above.max())
    return float(below.min())


def value_at(time, value, at):
    """Value interpolated at time at, which the record must cover."""
    time, value = _checked(time, value)
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"the record ({time[0]:.6g} to {time[-1]:.6g} s) does not reach {at:.6g} s")
    return float(np.interp(at, time, value))


def settling_time(time, value, start, final, band, window):
    """Time from start until value stays within band of final, up to start + window.

    The result is the last crossing out of the band, interpolated between samples. A record
    that does not reach start + window, or that is still outside the band at its end, fails.
    """
    time, value = _checked(time, value)
    if not band > 0:
        raise MeasurementError(f"band {band} is not positive")
    stop = start + window
    inside = _window(time, start, window)
    t, v = time[inside], value[inside]
    error = np.abs(v - final) - band
    if error[-1] > 0:
        raise MeasurementError(f"still {error[-1] + band:.3g} from final at {stop:.6g} s, outside the band of {band:.3g}")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0

    # the crossing back into the band after the last sample outside it
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - start
