#!/usr/bin/env python3
"""Datasheet curves: runs the benches at tt (and power at every corner), then draws doc/plots/*.png."""
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cenra import model, thd, waveform

BUILD = ROOT / "build" / "datasheet"
PLOTS = ROOT / "doc" / "plots"
CONFIG = "signoff/cenra.toml"
AMPLITUDES = (0.0125, 0.025, 0.05, 0.075, 0.1)
SIZE = (5.0, 3.2)


def simulate(name, benches, *options):
    out = BUILD / name
    command = ["signoff", "sim", CONFIG, *benches, "--samples", "0", "--out", str(out), *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1) or "row " not in result.stdout:
        sys.exit(f"{' '.join(command)} gave no rows; see {BUILD / name}.log")
    return out / "spec"


def one(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        sys.exit(f"{folder}: {len(found)} files match {pattern}")
    return found[0]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=90)
    plt.close(figure)


def loop_plot(spec):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    for level, label in (("0.1666667", "vdd/6"), ("0.5", "vdd/2"), ("0.8333333", "5vdd/6")):
        freq, magnitude, degrees = waveform.read_columns(
            one(spec / "openloop", f"tt/loop_{level}"), ["frequency", "loop_db", "loop_deg"])
        gain.semilogx(freq, magnitude, label=label)
        phase.semilogx(freq, degrees, label=label)
    gain.set_ylabel("loop gain (dB)")
    gain.axhline(0, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    gain.set_title("Open-loop gain and phase, extracted core, tt", fontsize=9)
    save(figure, "openloop.png")


def thd_plot(spec, parameters):
    points = []
    for record in sorted((spec / "thd").glob("*/thd.dat")):
        deck = (record.parent / "run.sp").read_text()
        match = re.search(r"\bampl\s*=\s*([0-9.eE+-]+)", deck)
        if not match:
            sys.exit(f"{record.parent}: no amplitude in the deck")
        time, value = waveform.read_columns(record, ["time", "v(out)"])
        points.append((float(match.group(1)), thd.thd_percent(time, value, 100, 0.02, 4)))
    if len(points) != len(AMPLITUDES):
        sys.exit(f"{len(points)} transistor THD points, not {len(AMPLITUDES)}")
    amplitudes = np.linspace(0.01, 0.12, 23)
    curve = [model.thd_percent(parameters, amplitude, 100) for amplitude in amplitudes]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogy(2e3 * amplitudes, curve, label="model")
    axes.semilogy([2e3 * a for a, _ in sorted(points)], [t for _, t in sorted(points)], "o", label="transistors, extracted")
    axes.axhline(1.0, color="grey", linewidth=0.5)
    axes.set_xlabel("amplitude (mV peak-to-peak)")
    axes.set_ylabel("THD at 100 Hz (%)")
    axes.legend(fontsize=7)
    axes.set_title("THD against amplitude, tt", fontsize=9)
    save(figure, "thd.png")


def noise_plot(spec, parameters):
    freq, density = waveform.read_columns(one(spec / "noise", "tt/noise.dat"), ["frequency", "inoise_spectrum"])
    middle = min(parameters.levels, key=lambda level: abs(level.vout_v - parameters.vdd_v / 2))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(freq, 1e6 * density, label="transistors, extracted")
    axes.loglog(freq, 1e6 * model.input_noise_density(parameters, middle, freq), "--", label="model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (uV/sqrt(Hz))")
    axes.legend(fontsize=7)
    axes.set_title("Input-referred noise, electrode included, tt", fontsize=9)
    save(figure, "noise.png")


def wake_plot(spec):
    time, out = waveform.read_columns(one(spec / "wake", "tt/wake.dat"), ["time", "v(out)"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e3 * time, 1e3 * out)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("out (mV)")
    axes.set_title("Power-down and release, wake bench, tt", fontsize=9)
    save(figure, "wake.png")


def power_plot(folders):
    corners, values = [], []
    for corner, spec in folders.items():
        with open(spec / "values.csv") as handle:
            rows = [row for row in csv.DictReader(handle) if row["row"] == "power"]
        if len(rows) != 1:
            sys.exit(f"{spec}: no power figure")
        corners.append(corner)
        values.append(float(rows[0]["value"]))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(corners, values)
    axes.axhline(140, color="grey", linewidth=0.5)
    axes.set_ylabel("power (nW)")
    axes.set_title("Power by corner, extracted core (limit 140 nW at tt)", fontsize=9)
    save(figure, "power.png")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    tt = simulate("tt", ["openloop", "noise", "wake", "model"], "--corner", "tt")
    sweep = simulate("thd", ["thd"], "--corner", "tt", "--at", "ampl=" + ",".join(map(str, AMPLITUDES)))
    power = {corner: simulate(f"power_{corner}", ["power"], "--corner", corner) for corner in ("ss_cold", "tt", "ff_hot")}
    parameters = model.read_parameters(one(tt / "model", "tt/model_parameters.json"))
    loop_plot(tt)
    thd_plot(sweep, parameters)
    noise_plot(tt, parameters)
    wake_plot(tt)
    power_plot(power)


main()
