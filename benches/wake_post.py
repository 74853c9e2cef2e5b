#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cenra import MeasurementError, measures, pick, post, settle, waveform


def main():
    parser = post.Parser(description="Wake-up time of each power-down release against its own operating point.")
    parser.add_argument("--release", type=float, nargs="+", required=True, help="release times, s")
    parser.add_argument("--final", nargs="+", required=True, help="names of the operating points in run.log, V")
    parser.add_argument("--label", nargs="+", required=True, help="figure suffix for each release")
    parser.add_argument("--window", type=float, required=True, help="time after each release that the record covers, s")
    parser.add_argument("--band", type=float, default=1e-3, help="settling band, V")
    parser.add_argument("--file", default="wake.dat")
    parser.add_argument("--signal", default="v(out)")
    arguments = parser.parse_args()
    if not len(arguments.release) == len(arguments.final) == len(arguments.label):
        raise MeasurementError("give one operating point and one label for each release")

    time, value = waveform.read_columns(post.run_file(arguments.file), ["time", arguments.signal])
    finals = measures.read_measures(post.run_file("run.log"), arguments.final)

    times = []
    for release, final, label in zip(arguments.release, arguments.final, arguments.label):
        wake = settle.settling_time(time, value, release, finals[final], arguments.band, arguments.window)
        post.figure(f"wake_us_{label}", wake * 1e6)
        times.append(wake * 1e6)
    post.figure("wake_us", pick.worst(times, "max"))


post.run(main)
