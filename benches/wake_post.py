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
    parser.add_argument("--held", default="v(xbuf.xota.cmfb)", help="node left free in power-down")
    parser.add_argument("--bias", nargs="*", default=["v(xbuf.vbg)", "v(xbuf.vbb)"], help="bias nodes to time")
    arguments = parser.parse_args()
    if not len(arguments.release) == len(arguments.final) == len(arguments.label):
        raise MeasurementError("give one operating point and one label for each release")

    names = ["time", arguments.signal, arguments.held, *arguments.bias]
    time, value, held, *bias = waveform.read_columns(post.run_file(arguments.file), names)
    finals = measures.read_measures(post.run_file("run.log"), arguments.final)

    times = []
    for release, final, label in zip(arguments.release, arguments.final, arguments.label):
        wake = settle.settling_time(time, value, release, finals[final], arguments.band, arguments.window)
        post.figure(f"wake_us_{label}", wake * 1e6)
        times.append(wake * 1e6)

        kick = settle.excursion(time, value, release, finals[final], arguments.window)
        post.figure(f"excursion_mv_{label}", kick * 1e3)

        # the free node against the level it settles to once running
        settled = settle.value_at(time, held, release + arguments.window)
        post.figure(f"held_step_mv_{label}", (settle.value_at(time, held, release) - settled) * 1e3)

        for name, record in zip(arguments.bias, bias):
            short = name.split(".")[-1].rstrip(")")
            level = settle.value_at(time, record, release + arguments.window)
            travel = settle.settling_time(time, record, release, level, arguments.band, arguments.window)
            post.figure(f"{short}_settle_us_{label}", travel * 1e6)
    post.figure("wake_us", pick.worst(times, "max"))


post.run(main)
