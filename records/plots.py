#!/usr/bin/env python3
"""Datasheet curves: runs the benches at tt (and power at every corner), then draws doc/plots/*.png."""
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cenra import model, waveform
from records.runs import RecordError, settled_thd, simulate, thd_by_amplitude

BUILD = ROOT / "build" / "datasheet"
PLOTS = ROOT / "doc" / "plots"
CONFIG = "signoff/cenra.toml"
AMPLITUDES = (0.0125, 0.025, 0.05, 0.075, 0.1)
SIZE = (5.0, 3.2)


def run(name, benches, corner, options=()):
    out = BUILD / name
    _, stdout = simulate(CONFIG, benches, corner, 0, out, options)
    (BUILD / f"{name}.log").write_text(stdout)
    return out / "spec"


def one(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        sys.exit(f"{folder}: {len(found)} files match {pattern}")
    return found[0]


def finish(axes, name, xlabel, ylabel, title, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    if legend:
        axes.legend(fontsize=7)
    axes.figure.tight_layout()
    axes.figure.savefig(PLOTS / name, dpi=90)
    plt.close(axes.figure)


def loop_plot(spec):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    for level, label in (("0.1666667", "vdd/6"), ("0.5", "vdd/2"), ("0.8333333", "5vdd/6")):
        freq, magnitude, degrees = waveform.read_columns(
            one(spec / "openloop", f"tt/loop_{level}"), ["frequency", "loop_db", "loop_deg"])
        gain.semilogx(freq, magnitude, label=label)
        phase.semilogx(freq, degrees, label=label)
    gain.set_ylabel("loop gain (dB)")
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.legend(fontsize=7)
    gain.set_title("Open-loop gain and phase, extracted core, tt", fontsize=9)
    finish(phase, "openloop.png", "frequency (Hz)", "phase (deg)", "", legend=False)


def thd_plot(spec, parameters):
    points = sorted(thd_by_amplitude(spec).items())
    if len(points) != len(AMPLITUDES):
        sys.exit(f"{len(points)} transistor THD points, not {len(AMPLITUDES)}")
    amplitudes = np.linspace(0.01, 0.12, 23)
    # where the model does not settle it gives no figure, and the curve has a gap
    curve = [settled_thd(parameters, amplitude, 100) for amplitude in amplitudes]
    curve = [np.nan if value is None else value for value in curve]
    if np.all(np.isnan(curve)):
        sys.exit("the model settles at no amplitude")
    _, axes = plt.subplots(figsize=SIZE)
    axes.semilogy(2e3 * amplitudes, curve, label="model")
    axes.semilogy([2e3 * a for a, _ in points], [t for _, t in points], "o", label="transistors, extracted")
    axes.axhline(1.0, color="grey", linewidth=0.5)
    finish(axes, "thd.png", "amplitude (mV peak-to-peak)", "THD at 100 Hz (%)", "THD against amplitude, tt")


def noise_plot(spec, parameters):
    freq, density = waveform.read_columns(one(spec / "noise", "tt/noise.dat"), ["frequency", "inoise_spectrum"])
    middle = min(parameters.levels, key=lambda level: abs(level.vout_v - parameters.vdd_v / 2))
    _, axes = plt.subplots(figsize=SIZE)
    axes.loglog(freq, 1e6 * density, label="transistors, extracted")
    axes.loglog(freq, 1e6 * model.input_noise_density(parameters, middle, freq), "--", label="model")
    finish(axes, "noise.png", "frequency (Hz)", "input noise (uV/sqrt(Hz))",
           "Input-referred noise, electrode included, tt")


def wake_plot(spec):
    time, out = waveform.read_columns(one(spec / "wake", "tt/wake.dat"), ["time", "v(out)"])
    _, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e3 * time, 1e3 * out)
    finish(axes, "wake.png", "time (ms)", "out (mV)", "Power-down and release, wake bench, tt", legend=False)


def power_plot(folders):
    corners, values = [], []
    for corner, spec in folders.items():
        with open(spec / "values.csv") as handle:
            rows = [row for row in csv.DictReader(handle) if row["row"] == "power"]
        if len(rows) != 1:
            sys.exit(f"{spec}: no power figure")
        corners.append(corner)
        values.append(float(rows[0]["value"]))
    _, axes = plt.subplots(figsize=SIZE)
    axes.bar(corners, values)
    axes.axhline(140, color="grey", linewidth=0.5)
    finish(axes, "power.png", "", "power (nW)", "Power by corner, extracted core (limit 140 nW at tt)", legend=False)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        tt = run("tt", ["openloop", "noise", "wake", "model"], "tt")
        sweep = run("thd", ["thd"], "tt", ["--at", "ampl=" + ",".join(map(str, AMPLITUDES))])
        power = {corner: run(f"power_{corner}", ["power"], corner) for corner in ("ss_cold", "tt", "ff_hot")}
        parameters = model.read_parameters(one(tt / "model", "tt/model_parameters.json"))
        loop_plot(tt)
        thd_plot(sweep, parameters)
    except RecordError as error:
        sys.exit(str(error))
    noise_plot(tt, parameters)
    wake_plot(tt)
    power_plot(power)


main()
