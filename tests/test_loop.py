import math

import numpy as np
import pytest

from cenra.loop import downward_crossings


def test_integrator_crosses_at_its_unity_gain_frequency_with_90_degrees():
    freq = np.logspace(0, 5, 201)
    crossings = downward_crossings(freq, 1000 / (1j * freq))
    assert len(crossings) == 1
    ugf, pm = crossings[0]
    assert ugf == pytest.approx(1000, rel=1e-6)
    assert pm == pytest.approx(90, abs=1e-6)


def test_two_pole_loop_margin():
    # 1 kHz crossing of an integrator with a second pole at 1 kHz: 45 degrees
    freq = np.logspace(0, 5, 2001)
    gain = 1000 * math.sqrt(2) / (1j * freq * (1 + 1j * freq / 1000))
    (ugf, pm), = downward_crossings(freq, gain)
    assert ugf == pytest.approx(1000, rel=1e-3)
    assert pm == pytest.approx(45, abs=0.1)


def test_loop_below_one_has_no_crossing():
    freq = np.logspace(0, 5, 51)
    assert downward_crossings(freq, 0.5 / (1 + 1j * freq)) == []
