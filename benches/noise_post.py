#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cenra import noise, post, waveform


def main():
    parser = post.Parser(description="Input-referred noise integrated over a band from noise.dat.")
    parser.add_argument("--from", dest="low", type=float, required=True, help="band start in Hz")
    parser.add_argument("--to", dest="high", type=float, required=True, help="band end in Hz")
    parser.add_argument("--file", default="noise.dat", help="wrdata file in SIGNOFF_DIR")
    parser.add_argument("--signal", default="inoise_spectrum", help="density vector in V/sqrt(Hz)")
    arguments = parser.parse_args()

    freq, density = waveform.read_columns(post.run_file(arguments.file), ["frequency", arguments.signal])
    rms = noise.integrated_rms(freq, density, arguments.low, arguments.high)

    post.figure("inoise_uvrms", 1e6 * rms)


post.run(main)
