import math

import numpy as np

from cenra import MeasurementError

# wrdata prints nine digits, so a band edge may miss the first or last frequency by this much
EDGE_TOLERANCE = 1e-6


def integrated_rms(freq, density, low, high):
    """Integrate a noise density (V/sqrt(Hz)) squared from low to high and return volts rms.

    The density is taken as a power law between points, which is exact for white and 1/f noise
    and is how the band edges are interpolated.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    _check(freq, density, low, high)

    # band edges and the points between them
    inside = (freq > low) & (freq < high)
    edges = np.log([low, high])
    log_freq = np.log(freq)
    log_power = 2 * np.log(density)
    edge_power = np.exp(np.interp(edges, log_freq, log_power))
    points = np.concatenate(([low], freq[inside], [high]))
    power = np.concatenate(([edge_power[0]], density[inside] ** 2, [edge_power[1]]))

    # exact integral of S1 * (f / f1) ** slope over each segment
    ratio = np.log(points[1:] / points[:-1])
    slope = np.log(power[1:] / power[:-1]) / ratio
    exponent = (slope + 1) * ratio
    growth = np.ones_like(exponent)
    curved = np.abs(exponent) > 1e-12
    growth[curved] = np.expm1(exponent[curved]) / exponent[curved]
    total = np.sum(power[:-1] * points[:-1] * ratio * growth)

    if not (math.isfinite(total) and total > 0):
        raise MeasurementError(f"integrated noise power is {total}")
    return math.sqrt(total)


def _check(freq, density, low, high):
    if freq.ndim != 1 or freq.shape != density.shape:
        raise MeasurementError(f"frequency and density differ in shape ({freq.shape} and {density.shape})")
    if freq.size < 2:
        raise MeasurementError(f"{freq.size} points in the noise spectrum")
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise MeasurementError(f"band {low} to {high} Hz is not a positive, rising band")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(density)):
        raise MeasurementError("NaN or infinite value in the noise spectrum")
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise MeasurementError("frequencies are not positive and rising")

    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"spectrum covers {freq[0]:.6g} to {freq[-1]:.6g} Hz, not the band {low:.6g} to {high:.6g} Hz")

    # every point that the band uses, including those just outside its edges
    first = max(np.searchsorted(freq, low, side="right") - 1, 0)
    last = min(np.searchsorted(freq, high, side="left"), freq.size - 1)
    used = density[first:last + 1]
    if np.any(used <= 0):
        bad = first + np.flatnonzero(used <= 0)[0]
        raise MeasurementError(f"density is {density[bad]:.6g} at {freq[bad]:.6g} Hz, not positive")
