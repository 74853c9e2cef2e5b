#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from cenra import post, thd, waveform


def main():
    parser = post.Parser(description="THD of the transient that the thd bench writes to thd.dat.")
    parser.add_argument("--freq", type=float, required=True, help="sine frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--periods", type=int, required=True, help="whole periods in the window")
    parser.add_argument("--harmonics", type=int, default=10, help="highest harmonic order")
    parser.add_argument("--file", default="thd.dat", help="wrdata file in SIGNOFF_DIR")
    parser.add_argument("--signal", default="v(out)", help="vector to analyse")
    arguments = parser.parse_args()

    time, value = waveform.read_columns(post.run_file(arguments.file), ["time", arguments.signal])
    amplitudes = thd.harmonic_amplitudes(
        time, value, arguments.freq, arguments.start, arguments.periods, arguments.harmonics)

    post.figure("thd_pct", thd.distortion_percent(amplitudes))
    post.figure("thd_fund_mv", 1e3 * amplitudes[1])
    post.figure("thd_largest_order", 2 + int(np.argmax(amplitudes[2:])))


post.run(main)
