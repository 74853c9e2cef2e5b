#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cenra import MeasurementError, post, waveform
from cenra.loop import downward_crossings


def margin(freq, gain):
    """Low-frequency gain in dB, and the unity-gain frequency and phase margin of the worst
    downward crossing, or None for both when the gain never reaches one."""
    crossings = downward_crossings(freq, gain)
    low_db = 20 * np.log10(np.abs(gain[0]))
    if not crossings:
        return low_db, None, None
    ugf, pm = min(crossings, key=lambda crossing: crossing[1])
    return low_db, ugf, pm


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
