#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cenra import MeasurementError, post, waveform


def margin(freq, gain):
    """Low-frequency gain in dB, and the unity-gain frequency and phase margin of the worst
    downward crossing, or None for both when the gain never reaches one."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    worst = None
    for index in range(1, len(freq)):
        if magnitude[index - 1] > 0 >= magnitude[index]:
            fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            ugf = freq[index - 1] * (freq[index] / freq[index - 1]) ** fraction
            crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            # phase wrapped into (-360, 0], so a crossing past -180 reads as a negative margin
            pm = 180 + crossing - 360 * np.ceil(crossing / 360)
            if worst is None or pm < worst[1]:
                worst = (ugf, pm)
    if worst is None:
        return magnitude[0], None, None
    return magnitude[0], worst[0], worst[1]


def main():
    parser = post.Parser(description="Phase margin of each bias regulation loop from its loop gain.")
    parser.add_argument("loops", nargs="+", help="loop names, one loop_NAME.dat each")
    arguments = parser.parse_args()

    margins = []
    for loop in arguments.loops:
        freq, real, imaginary = waveform.read_columns(
            post.run_file(f"loop_{loop}.dat"), ["frequency", "gain_re", "gain_im"])
        gain_db, ugf, pm = margin(freq, real + 1j * imaginary)
        post.figure(f"gain_{loop}_db", gain_db)
        # a loop whose gain stays below one has no crossover and no margin to print
        if pm is not None:
            post.figure(f"ugf_{loop}_hz", ugf)
            post.figure(f"pm_{loop}_deg", pm)
            margins.append(pm)
    if not margins:
        raise MeasurementError("no loop reaches a gain of one")
    post.figure("pm_deg", min(margins))


post.run(main)
