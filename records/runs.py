"""`signoff sim` runs for the records and the datasheet's curves, and what they read from them."""
import re
import subprocess
from pathlib import Path

from cenra import MeasurementError, model, thd, waveform

ROOT = Path(__file__).resolve().parent.parent

AMPLITUDE = re.compile(r"\bampl\s*=\s*([0-9.eE+-]+)")


class RecordError(Exception):
    pass


def simulate(config, benches, corner, samples, out, options=()):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--out", str(out)]
    command += ["--samples", str(samples), *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # a missed row exits 1 with its verdict printed, which the records keep; anything else fails
    missed = result.returncode == 1 and any(line.startswith("row ") for line in result.stdout.splitlines())
    if result.returncode != 0 and not missed:
        raise RecordError(f"{' '.join(command)} exited {result.returncode}: {result.stderr.strip()[-400:]}")
    return command, result.stdout


def thd_by_amplitude(spec, freq=100, start=0.02, periods=4):
    """THD in percent of each run of the thd bench under spec, by the amplitude its deck set."""
    points = {}
    for record in sorted((Path(spec) / "thd").glob("*/thd.dat")):
        match = AMPLITUDE.search((record.parent / "run.sp").read_text())
        if not match:
            raise RecordError(f"{record.parent}: no amplitude in the deck")
        time, value = waveform.read_columns(record, ["time", "v(out)"])
        points[float(match.group(1))] = thd.thd_percent(time, value, freq, start, periods)
    return points


def settled_thd(parameters, amplitude, freq):
    """The model's THD in %, or None where its fixed-point passes do not settle."""
    try:
        return model.thd_percent(parameters, amplitude, freq)
    except MeasurementError:
        return None
