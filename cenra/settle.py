import numpy as np

from cenra import MeasurementError


def settling_time(time, value, start, final, band, window):
    """Time from start until value stays within band of final, up to start + window.

    The result is the last crossing out of the band, interpolated between samples. A record
    that does not reach start + window, or that is still outside the band at its end, fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the record holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")
    if not band > 0:
        raise MeasurementError(f"band {band} is not positive")
    stop = start + window
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the record ({time[0]:.6g} to {time[-1]:.6g} s) does not cover {start:.6g} to {stop:.6g} s")

    inside = (time >= start) & (time <= stop)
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
