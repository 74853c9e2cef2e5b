import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def ngspice_time():
    """Time points like ngspice's: uneven steps up to largest, restarting small after breakpoints."""

    def make(stop, largest=10e-6, seed=1, begin=0.0):
        rng = np.random.default_rng(seed)
        count = int(2 * (stop - begin) / largest) + 100
        steps = rng.uniform(0.3, 1.0, count) * largest
        restarts = np.flatnonzero(rng.random(count) < 0.01)
        for restart in restarts:
            burst = largest * 0.01 * 2.0 ** np.arange(7)
            steps[restart:restart + burst.size] = burst[: count - restart]
        time = begin + np.concatenate(([0.0], np.cumsum(steps)))
        time = time[time < stop]
        return np.append(time, stop)

    return make


@pytest.fixture
def write_wrdata():
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""

    def write(path, names, columns):
        lines = ["".join(f" {name:<15}" for name in names)]
        for row in zip(*columns):
            lines.append("".join(f" {value:.8e} " for value in row))
        path.write_text("\n".join(lines) + "\n")
        return path

    return write


@pytest.fixture
def run_post(tmp_path):
    """Run a post script from the project root with SIGNOFF_DIR at tmp_path."""

    def run(script, *arguments, signoff_dir=tmp_path):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        command = [sys.executable, f"benches/{script}", *[str(argument) for argument in arguments]]
        return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)

    return run


@pytest.fixture
def figures():
    """The name = number lines of a post script, as a dictionary."""

    def parse(stdout):
        values = {}
        for line in stdout.splitlines():
            name, separator, value = line.partition(" = ")
            assert separator, f"not a figure line: {line!r}"
            values[name] = float(value)
        return values

    return parse
