"""Error and noise model of the closed buffer.

The buffer is three gain stages closed at unity gain. Each stage is its transconductance
over its output conductance, taken from operating points of the transistors at a few
output levels. Distortion is the closed-loop tracking error, the output over the loop gain
at the signal frequency, with the loop gain evaluated at the instantaneous level and at the
input pair's current, which the vbi replica loop holds only as fast as it can follow.
"""

import json
import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.integrate import quad
from scipy.interpolate import CubicSpline

from cenra import MeasurementError

BOLTZMANN = 1.380649e-23   # J/K
CHARGE = 1.602176634e-19   # C


@dataclass(frozen=True)
class Level:
    """Small-signal figures of the closed buffer with its output held at one level."""
    vout_v: float
    gm1_s: float              # body transconductance of one input side, pmos and nmos
    go1_s: float              # conductance at o1, one side
    gm2_s: float              # gain-stage transconductance, one side
    go2_s: float              # conductance at o2, one side
    gm3_s: float              # output-stage body transconductance from the o2 difference
    go3_s: float              # conductance at out
    input_current_a: float    # drawn from the electrode at this level
    dc_error_v: float         # electrode level less the output, held at this level
    vbi_v: float              # the pair's gate, where the replica loop holds it at this level


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd_v: float
    temp_c: float
    source_ohm: float         # electrode resistance in series with in
    c3_f: float               # out to o1p
    c1_f: float               # o1p to o2p, in series with the nulling resistor
    cm_residual_s: float      # first-stage common-mode transconductance left by the cmfb copy, one side
    cm_loop_gain: float       # first-stage common-mode loop through cmfb, at DC
    tail3_s: float            # output conductance of the output stage's current cap
    mirror3_s: float          # transconductance of the output stage's nmos mirror
    bias_loop_hz: float       # unity-gain frequency of the vbi replica loop, 0 where it has no gain
    vbi_sink_a: float         # the class-A sink that pulls vbi down
    vbi_node_f: float         # capacitance on vbi with the replica's drain held
    pair_nut_v: float         # gate voltage for e-fold of the pair current, its tail's feedback included
    current1_a: float         # one input side, pmos
    current2_a: float         # one gain-stage side
    offset1_a: float          # current offset sigma of the input pair, one side against the other
    offset2_a: float          # current offset sigma of the gain stage
    offset3_a: float          # current offset sigma of the output pair
    noise_white_a2hz: float   # drain current noise of one input side, pmos and nmos, white part
    noise_flicker_a2: float   # the same, 1/f part: density times frequency
    levels: tuple


def stage_gain(gm, go):
    return gm / go


def open_loop_gain(level):
    """Three-stage gain product at one level."""
    return (stage_gain(level.gm1_s, level.go1_s)
            * stage_gain(level.gm2_s, level.go2_s)
            * stage_gain(level.gm3_s, level.go3_s))


def unity_gain_hz(level, c3, c1):
    """C3 sets the crossing while the third stage has gain. Near a rail the third stage
    falls below unity and C1 across the gain stage loads o1 by C1 over the third stage's gain."""
    third = stage_gain(level.gm3_s, level.go3_s)
    return level.gm1_s / (2 * math.pi * (c3 + c1 / third))


def loop_gain(level, c3, c1, freq):
    """Complex loop gain at freq: the DC gain product rolled off by one dominant pole."""
    dc = open_loop_gain(level)
    pole = unity_gain_hz(level, c3, c1) / dc
    return dc / (1 + 1j * freq / pole)


def cmrr(level, cm_residual, cm_loop_gain, tail3, mirror3):
    """Pseudo-differential input with its common-mode copy and loop.

    A common-mode input moves both input sides by gm1, and the cmfb copy, whose bodies are on
    the input too, moves the loads' gates by nearly as much: what is left, cm_residual, reaches
    o1 and o2 as the differential signal does, divided by one plus the common-mode loop gain.
    The output pair turns what reaches o2 into output by its tail conductance over twice its
    mirror's transconductance.
    """
    if cm_residual == 0:
        raise MeasurementError("the cmfb copy leaves no common-mode transconductance, so the CMRR is not finite")
    first = (level.gm1_s / abs(cm_residual)) * (1 + cm_loop_gain)
    third = stage_gain(level.gm3_s, level.go3_s)
    output_cm = tail3 / (2 * mirror3)
    return first * third / output_cm


def offset_variance(stages):
    """Input-referred offset variance (V^2) from each stage's current offset.

    stages is a list of (current offset sigma in A, transconductance in S, gain in V/V) from the
    input on. A stage's current offset is referred to the input through its own
    transconductance and the gain of every stage before it.
    """
    variance, gain_before = 0.0, 1.0
    for sigma, gm, gain in stages:
        if not (gm > 0 and gain > 0 and sigma >= 0):
            raise MeasurementError(f"stage with offset {sigma}, gm {gm} and gain {gain}")
        variance += (sigma / (gm * gain_before)) ** 2
        gain_before *= gain
    return variance


def offset_sigma(parameters, level):
    stages = [
        (parameters.offset1_a, level.gm1_s, stage_gain(level.gm1_s, level.go1_s)),
        (parameters.offset2_a, level.gm2_s, stage_gain(level.gm2_s, level.go2_s)),
        (parameters.offset3_a, level.gm3_s, stage_gain(level.gm3_s, level.go3_s)),
    ]
    return math.sqrt(offset_variance(stages))


def input_noise_density(parameters, level, freq):
    """Input-referred noise density (V/sqrt(Hz)) at freq, both sides.

    An input side's drain noise refers through its body transconductance. The gain-stage
    nmos and its load each give 2qI, as every device in weak inversion does, and refer
    through the gain stage's transconductance and the first stage's gain.
    """
    freq = np.asarray(freq, dtype=float)
    first = (parameters.noise_white_a2hz + parameters.noise_flicker_a2 / freq) / level.gm1_s ** 2
    gain1 = stage_gain(level.gm1_s, level.go1_s)
    second = 2 * 2 * CHARGE * parameters.current2_a / (level.gm2_s * gain1) ** 2
    return np.sqrt(2 * (first + second))


def integrated_noise(parameters, level, low, high):
    """Input-referred noise in V rms from low to high."""
    power, _ = quad(lambda freq: float(input_noise_density(parameters, level, freq)) ** 2,
                    low, high, limit=200)
    return math.sqrt(power)


class Profile:
    """The level-dependent figures as cubic splines through the simulated levels."""

    def __init__(self, parameters):
        levels = parameters.levels
        if len(levels) < 4:
            raise MeasurementError(f"{len(levels)} levels, the distortion model needs four or more")
        self.parameters = parameters
        vout = [level.vout_v for level in levels]
        if not all(later > earlier for earlier, later in zip(vout, vout[1:])):
            raise MeasurementError("the output does not rise from level to level, so the buffer does not follow its input")
        unity = [unity_gain_hz(level, parameters.c3_f, parameters.c1_f) for level in levels]
        gain = [open_loop_gain(level) for level in levels]
        # logs of the crossing and the gain, which stay positive between levels
        self._unity = CubicSpline(vout, np.log(unity))
        self._gain = CubicSpline(vout, np.log(gain))
        self._dc_error = CubicSpline(vout, [level.dc_error_v for level in levels])
        self._vbi = CubicSpline(vout, [level.vbi_v for level in levels])

    def unity_hz(self, v):
        return np.exp(self._unity(v))

    def gain(self, v):
        return np.exp(self._gain(v))

    def dc_error(self, v):
        return self._dc_error(v)

    def vbi(self, v):
        return self._vbi(v)


def follow(target, step, bandwidth_hz, fall_rate, periods=3):
    """A first-order loop of crossing bandwidth_hz following a periodic target sampled every
    step seconds, which can fall no faster than fall_rate V/s. Returns the last period.

    The replica loop drives vbi up through its pull-up and down through a fixed class-A
    sink into the vbi node, so only the fall is limited.
    """
    target = np.asarray(target, dtype=float)
    # the target is a straight line between its samples, which a first-order loop follows
    # exactly; the fall of each step is then held to the sink's rate
    tau = 1 / (2 * math.pi * bandwidth_hz)
    decay = math.exp(-step / tau)
    state = float(target[-1])
    trace = np.empty_like(target)
    for _ in range(periods):
        previous = float(target[-1])
        for index, goal in enumerate(target):
            lag = (goal - previous) / step * tau
            free = goal - lag + (state - previous + lag) * decay
            state = max(free, state - fall_rate * step)
            trace[index] = state
            previous = goal
    return trace


def pair_current_ratio(parameters, profile, vout, freq):
    """The input pair's current over its DC value along one period of the output vout.

    The pair's wells are the input, and vbi holds its current only as fast as the replica
    loop follows the level: a gate d above its DC place carries exp(-d / pair_nut_v) of the
    current, pair_nut_v being id over gm with the current cap's feedback on the shared tail.
    """
    if parameters.bias_loop_hz == 0:
        # the loop has no gain: the pair runs on its current cap, not on vbi
        return np.ones_like(vout)
    step = 1 / (freq * len(vout))
    target = profile.vbi(vout)
    gate = follow(target, step, parameters.bias_loop_hz, parameters.vbi_sink_a / parameters.vbi_node_f)
    return np.exp(-(gate - target) / parameters.pair_nut_v)


def tracking_error(profile, vout, slope, current_ratio=1.0):
    """Closed-loop error in V at output level vout rising at slope V/s.

    The loop is an integrator of crossing fu, so the error is the output's slope over
    2 pi fu, on top of the error that the buffer holds at that level in DC (its finite gain,
    its offset at that level and the electrode's drop of the well current). fu is gm1 over
    the compensation, and gm1 scales with the pair's current, current_ratio of its DC value.
    """
    return slope / (2 * math.pi * profile.unity_hz(vout) * current_ratio) + profile.dc_error(vout)


def distortion(parameters, amplitude, freq, harmonics=10, iterations=6):
    """Harmonic amplitudes (V, index 0 the mean) of the output for a sine of amplitude V peak
    at freq about mid-supply.

    The output is the input less the tracking error, which is evaluated at the output's own
    level and slope and with the pair current that the replica loop gives along the period,
    so a few fixed-point passes settle it.
    """
    if not (amplitude > 0 and freq > 0):
        raise MeasurementError(f"amplitude {amplitude} V and frequency {freq} Hz must be positive")
    profile = Profile(parameters)
    middle = parameters.vdd_v / 2
    count = 64 * harmonics
    phase = 2 * math.pi * np.arange(count) / count
    vin = middle + amplitude * np.sin(phase)
    vout = vin.copy()
    with np.errstate(all="ignore"):
        for _ in range(iterations):
            slope = np.gradient(np.concatenate((vout[-2:], vout, vout[:2])), 1 / (freq * count))[2:-2]
            ratio = pair_current_ratio(parameters, profile, vout, freq)
            previous, vout = vout, vin - tracking_error(profile, vout, slope, ratio)
    # a last pass that still moves the output by a hundredth of the amplitude has not
    # settled: the error is then no longer small beside the signal, and the model says nothing
    change = np.max(np.abs(vout - previous))
    if not (np.all(np.isfinite(vout)) and change <= 0.01 * amplitude):
        raise MeasurementError(f"the model does not settle at {amplitude * 1e3:.1f} mV and {freq:g} Hz: "
                               "its tracking error is not small beside the signal")
    spectrum = np.fft.rfft(vout) / count
    amplitudes = 2 * np.abs(spectrum[: harmonics + 1])
    amplitudes[0] = spectrum[0].real
    return amplitudes


def thd_percent(parameters, amplitude, freq, harmonics=10):
    amplitudes = distortion(parameters, amplitude, freq, harmonics)
    return 100 * math.sqrt(np.sum(amplitudes[2:] ** 2)) / amplitudes[1]


# parameter file

UNITS = {"_v": "V", "_c": "C", "_ohm": "ohm", "_f": "F", "_s": "S", "_a": "A", "_hz": "Hz",
         "_a2hz": "A^2/Hz", "_a2": "A^2"}


def unit_of(name):
    for suffix, unit in UNITS.items():
        if name.endswith(suffix):
            return unit
    return ""


def _number(name, entry):
    if not isinstance(entry, dict) or set(entry) != {"value", "unit"}:
        raise MeasurementError(f"parameter {name} is not a value with its unit")
    value, unit = entry["value"], entry["unit"]
    if unit != unit_of(name):
        raise MeasurementError(f"parameter {name} is in {unit!r}, not {unit_of(name)!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"parameter {name} is {value!r}, not a finite number")
    return float(value)


def _entry(value, name):
    return {"value": value, "unit": unit_of(name)}


def write_parameters(parameters, path):
    data = {}
    for field in fields(Parameters):
        value = getattr(parameters, field.name)
        if field.name == "levels":
            data["levels"] = [{f.name: _entry(getattr(level, f.name), f.name) for f in fields(Level)}
                              for level in value]
        elif field.name == "corner":
            data["corner"] = value
        else:
            data[field.name] = _entry(value, field.name)
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


def read_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise MeasurementError(f"no parameter file: {error}") from error
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not a parameter file ({error})") from error
    if not isinstance(data, dict):
        raise MeasurementError(f"{path}: not a parameter file")

    names = {field.name for field in fields(Parameters)}
    missing, extra = names - set(data), set(data) - names
    if missing or extra:
        raise MeasurementError(f"{path}: missing {sorted(missing)}, unknown {sorted(extra)}")
    if not isinstance(data["corner"], str):
        raise MeasurementError(f"{path}: corner is not a name")
    if not isinstance(data["levels"], list):
        raise MeasurementError(f"{path}: levels is not a list")

    level_names = [field.name for field in fields(Level)]
    levels = []
    for number, entry in enumerate(data["levels"]):
        if not isinstance(entry, dict) or set(entry) != set(level_names):
            raise MeasurementError(f"{path}: level {number} does not hold {level_names}")
        levels.append(Level(**{name: _number(name, entry[name]) for name in level_names}))

    values = {name: _number(name, data[name]) for name in names - {"corner", "levels"}}
    parameters = Parameters(corner=data["corner"], levels=tuple(levels), **values)
    for name in ("vbi_sink_a", "vbi_node_f", "pair_nut_v"):
        if not values[name] > 0:
            raise MeasurementError(f"{path}: {name} is not positive")
    if values["bias_loop_hz"] < 0:
        raise MeasurementError(f"{path}: bias_loop_hz is negative")
    for level in levels:
        for name in ("gm1_s", "go1_s", "gm2_s", "go2_s", "gm3_s", "go3_s"):
            if not getattr(level, name) > 0:
                raise MeasurementError(f"{path}: {name} at {level.vout_v} V is not positive")
    return parameters
