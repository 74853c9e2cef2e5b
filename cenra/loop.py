"""Unity-gain crossings of a loop gain given at a list of frequencies."""

import numpy as np


def downward_crossings(freq, gain):
    """Each frequency where the loop gain's magnitude falls through one, in rising order, with
    its phase margin, both interpolated between samples (the magnitude in dB and the phase
    against the log of frequency)."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in range(1, len(freq)):
        if magnitude[index - 1] > 0 >= magnitude[index]:
            fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            ugf = freq[index - 1] * (freq[index] / freq[index - 1]) ** fraction
            crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            # phase wrapped into (-360, 0], so a crossing past -180 reads as a negative margin
            found.append((ugf, 180 + crossing - 360 * np.ceil(crossing / 360)))
    return found
