#!/usr/bin/env python3
"""Model bench: block simulations give the model its parameters, then model and transistors side by side."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from cenra import MeasurementError, model, noise, post, stages, thd, waveform
from cenra.loop import downward_crossings
from cenra.stages import net

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# output levels as fractions of vdd, from one electrode level each
LEVELS = (1 / 12, 1 / 6, 1 / 3, 1 / 2, 2 / 3, 5 / 6, 11 / 12)
SOURCE_OHM = 100e3
THD_FREQ, THD_START, THD_PERIODS = 100.0, 0.02, 4
MISMATCH_COPIES = 32

# representative devices of each matched pair, as the schematics give them
MATCHED = {
    "input_pmos": ("spice/cenra_input_stage.spice", "xmp1p"),
    "input_nmos": ("spice/cenra_input_stage.spice", "xmn1p"),
    "gain_nmos": ("spice/cenra_gain_stage.spice", "xmn2p"),
    "gain_load": ("spice/cenra_gain_stage.spice", "xmp2p"),
    "output_pmos": ("spice/cenra_output_stage.spice", "xmp3o"),
    "output_mirror": ("spice/cenra_output_stage.spice", "xmn3o"),
}
COMPENSATION = "spice/cenra_compensation.spice"


class Environment:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.iref = float(os.environ.get("SIGNOFF_IREF", "10e-9"))
        except (KeyError, ValueError) as error:
            raise MeasurementError(f"signoff environment incomplete: {error}") from error


def buffer_subckt():
    """cenra_buffer without its includes: the cells come from signoff's netlist."""
    text = (ROOT / "spice" / "cenra_buffer.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def closed_buffer(env, source):
    return f"""
.include {env.header}
.include {env.netlist}
{buffer_subckt()}

vdd vdd 0 {env.vdd}
vpd pd 0 0

* reference sink, a kit nmos mirror
vaux aux 0 {env.vdd}
iref_in aux nref {env.iref}
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

{source}
rsrc src in {SOURCE_OHM:g}
xbuf vdd 0 in out pd iref cenra_buffer
cload out 0 20p
"""


def ngspice(env, name, deck):
    path = env.folder / f"{name}.sp"
    path.write_text(deck)
    (env.folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=env.folder, capture_output=True, text=True)
    (env.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"^(error|.*\berror\b.*|.*timestep too small.*|.*singular matrix.*)$",
                       result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit status {result.returncode}"
        raise MeasurementError(f"ngspice {name}: {reason}")
    return result.stdout


def tagged(text, tag):
    """Lines printed as 'tag word word ...' by echo, split into words."""
    return [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]


def schematic_device(path, name):
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            return words[5], params
    raise MeasurementError(f"{path}: no device {name}")


def compensation_capacitance(env):
    """C3 and C1 as the kit gives them at this corner, from an ac run of the drawn sizes."""
    lines = [f".include {env.header}"]
    for name in ("xc3", "xc1"):
        found = [line.split() for line in (ROOT / COMPENSATION).read_text().splitlines()
                 if line.startswith(name) and "cap_mim" in line]
        if not found:
            raise MeasurementError(f"{COMPENSATION}: no capacitor {name}")
        lines.append(f"v{name} top_{name} 0 dc 0 ac 1")
        lines += [f"{words[0]}_copy top_{name} 0 {' '.join(words[3:])}" for words in found]
    lines += [".control", "ac lin 1 1k 1k", "let cap3 = mag(i(vxc3)) / (2 * pi * 1000)",
              "let cap1 = mag(i(vxc1)) / (2 * pi * 1000)", 'echo "cap $&cap3 $&cap1"', ".endc", ".end"]
    text = ngspice(env, "capacitance", "* cenra model: compensation capacitors\n" + "\n".join(lines) + "\n")
    rows = tagged(text, "cap")
    if len(rows) != 1:
        raise MeasurementError("capacitor currents not printed")
    return [float(word) for word in rows[0]]


# selections on the expanded listing of the closed buffer

def select(devices, rule):
    chosen = [device for device in devices if rule(device)]
    if not chosen:
        raise MeasurementError("a selection of the model bench found no device")
    return chosen


def selections(devices):
    def touching(node):
        return lambda d: net(d.drain) == node or net(d.source) == node

    return {
        # the core's inp is the buffer's in
        "input_p": select(devices, lambda d: net(d.body) in ("inp", "in") and touching("o1p")(d)),
        "node_o1p": select(devices, touching("o1p")),
        "gain_p": select(devices, lambda d: d.polarity == "n" and net(d.gate) == "o1p"),
        "node_o2p": select(devices, touching("o2p")),
        "output_o2p": select(devices, lambda d: d.polarity == "p" and net(d.body) == "o2p"),
        "output_o2m": select(devices, lambda d: d.polarity == "p" and net(d.body) == "o2m"),
        "node_out": select(devices, touching("out")),
        "tail3": select(devices, lambda d: d.polarity == "p" and net(d.gate) == "vbg" and touching("xout_top")(d)),
        # the extraction names drain and source per finger, so a diode or a load is found by
        # the node it touches, not by its drain label
        "mirror3": select(devices, lambda d: d.polarity == "n" and net(d.gate) == "dio" and touching("dio")(d)),
        "error_amp": select(devices, lambda d: d.polarity == "p" and net(d.body) == "cm2" and net(d.drain) == "cmfb"),
        "node_cmfb": select(devices, touching("cmfb")),
        "cmfb_diode": select(devices, lambda d: net(d.gate) == "cmfb" and touching("cmfb")(d)),
        # the copy of one input side that feeds the diode, its body on the input
        "cmfb_copy": select(devices, lambda d: d.polarity == "p" and net(d.gate) == "vbi" and touching("cmfb")(d)),
        "load_p": select(devices, lambda d: d.polarity == "n" and net(d.gate) == "cmfb" and touching("o1p")(d)),
        # the input pair's current cap, on the shared tail
        "pair_cap": select(devices, lambda d: d.polarity == "p" and net(d.gate) == "vbg" and touching("xin_tail")(d)),
        # the replica loop's class-A sink on vbi
        "vbi_sink": select(devices, lambda d: d.polarity == "n" and net(d.gate) == "sink_bias" and touching("vbi_drive")(d)),
        "first_p": select(devices, stages.GROUPS["first_p"]),
        "gain": select(devices, stages.GROUPS["gain"]),
        "output": select(devices, stages.GROUPS["output"]),
    }


def conductance(values, devices):
    """Small-signal conductance that the devices put on a node: their output conductance.

    The extraction names source and drain per finger, so a device's role on the node is not
    known from the listing; a pseudoresistor near zero volts is all conductance anyway.
    """
    return sum(values[device.name][2] for device in devices)


def level_figures(values, chosen, vout, vin, vsrc, vbi):
    total = lambda group, key: sum(abs(values[d.name][key]) for d in chosen[group])
    gm3 = (total("output_o2p", 1) + total("output_o2m", 1)) / 2
    return model.Level(
        vout_v=vout,
        gm1_s=total("input_p", 1),
        go1_s=conductance(values, chosen["node_o1p"]),
        gm2_s=total("gain_p", 0),
        go2_s=conductance(values, chosen["node_o2p"]),
        gm3_s=gm3,
        go3_s=conductance(values, chosen["node_out"]),
        input_current_a=(vsrc - vin) / SOURCE_OHM,
        dc_error_v=vsrc - vout,
        vbi_v=vbi,
    )


def device_lines(names):
    lines = []
    for name in names:
        lines += [f"let p_gm = @{name}[gm]", f"let p_gmbs = @{name}[gmbs]",
                  f"let p_gds = @{name}[gds]", f"let p_id = @{name}[id]",
                  f'echo "device {name} $&p_gm $&p_gmbs $&p_gds $&p_id"']
    return "\n".join(lines)


def read_devices(rows):
    values = {}
    for words in rows:
        if len(words) != 5:
            raise MeasurementError(f"unparsed device line: {' '.join(words)}")
        values[words[0]] = tuple(float(word) for word in words[1:])
    return values


def block_device(kind, name, path, instance, terminals):
    model_name, params = schematic_device(path, instance)
    sizes = " ".join(f"{key}={value}" for key, value in params.items())
    drain, gate, source, body = terminals
    return f"x{kind}{name} {drain} {gate} {source} {body} {model_name} {sizes}"


def replica_loop(env):
    """The vbi replica loop at mid-supply: its unity-gain frequency, by voltage and current
    injection at the strap between its driver and vbi, and the capacitance on vbi with the
    replica's drain held, which is what the class-A sink discharges when the loop runs at its
    limit."""
    vdd = env.vdd
    injection = """
iv_vbi xbuf.vbi xbuf.xbias.vbi_drive dc 0 ac 0
ii_vbi 0 xbuf.xbias.vbi_drive dc 0 ac 0
"""
    steps = """
.control
let strap = @r.xbuf.xbias.rstrap_vbi[resistance]
set strap = "$&strap"
alter @iv_vbi[acmag] = 1
ac dec 40 1 100k
let tv = -v(xbuf.xbias.vbi_drive)/(v(xbuf.xbias.vbi_drive) - $strap)
set vplot = $curplot
alter @iv_vbi[acmag] = 0
alter @ii_vbi[acmag] = 1
ac dec 40 1 100k
let forward = (v(xbuf.xbias.vbi_drive) - v(xbuf.vbi))/$strap
let ti = (1 - forward)/forward
let tvv = {$vplot}.tv
let gain = (tvv*ti - 1)/(tvv + ti + 2)
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata replica_loop.dat gain_re gain_im
.endc
.end
"""
    deck = closed_buffer(env, f"vsrc src 0 dc {vdd / 2}") + injection + steps
    ngspice(env, "replica_loop", "* cenra model: the vbi replica loop\n" + deck)
    freq, real, imaginary = waveform.read_columns(env.folder / "replica_loop.dat", ["frequency", "gain_re", "gain_im"])
    gain = real + 1j * imaginary
    crossings = downward_crossings(freq, gain)
    if abs(gain[0]) < 1:
        # a loop without gain does not hold the pair: at ff_hot vbi sits low and the pair
        # runs on its current cap, so its current does not follow vbi
        loop_hz = 0.0
    elif not crossings:
        raise MeasurementError("the replica loop's gain does not fall through one below 100 kHz")
    else:
        loop_hz = float(crossings[0][0])

    # 1 F holds the replica's drain for ac and leaves the operating point alone
    held = """
chold xbuf.xbias.rep_drain 0 1
iprobe 0 xbuf.vbi dc 0 ac 1
.control
ac lin 1 10k 10k
let node_f = 1/(2*pi*1e4*mag(v(xbuf.vbi)))
echo "node $&node_f"
.endc
.end
"""
    deck = closed_buffer(env, f"vsrc src 0 dc {vdd / 2}") + held
    rows = tagged(ngspice(env, "vbi_node", "* cenra model: capacitance on vbi\n" + deck), "node")
    if len(rows) != 1 or len(rows[0]) != 1:
        raise MeasurementError("vbi capacitance not printed")
    return loop_hz, float(rows[0][0])


def main():
    env = Environment()
    vdd = env.vdd

    c3, c1 = compensation_capacitance(env)

    # operating point and listing of the closed buffer at mid-supply
    first = closed_buffer(env, f"vsrc src 0 dc {vdd / 2} ac 1") + """
.control
op
listing e > listing.txt
.endc
.end
"""
    ngspice(env, "listing", "* cenra model: listing of the closed buffer\n" + first)
    devices = stages.read_listing((env.folder / "listing.txt").read_text())
    chosen = selections(devices)
    names = sorted({d.name for group in chosen.values() for d in group})
    representative = {
        "input_pmos": chosen["input_p"][0], "gain_nmos": chosen["gain_p"][0],
        "output_pmos": chosen["output_o2m"][0], "output_mirror": chosen["mirror3"][0],
    }
    loads = [d for d in chosen["node_o1p"] if d.polarity == "n" and net(d.gate) == "cmfb"]
    gain_loads = [d for d in chosen["node_o2p"] if d.polarity == "p" and net(d.gate) == "vbg"]
    if not loads or not gain_loads:
        raise MeasurementError("no load device found on o1p or o2p")
    representative["input_nmos"], representative["gain_load"] = loads[0], gain_loads[0]

    # small-signal figures at each output level, then the transistor noise at mid-supply
    steps = []
    for fraction in LEVELS:
        steps += [f"alter vsrc dc = {fraction * vdd}", "op",
                  f'echo "level {fraction * vdd} $&v(out) $&v(in) $&v(src) $&v(xbuf.vbi)"', device_lines(names)]
    nodes = sorted({n for d in representative.values() for n in (d.drain, d.gate, d.source, d.body)} - {"0"})
    steps += [f"alter vsrc dc = {vdd / 2}", "op"]
    steps += [f'echo "node {node} $&v({node})"' for node in nodes]
    steps += ["noise v(out) vsrc dec 50 5 2k", "setplot previous", "set wr_singlescale", "set wr_vecnames",
              "wrdata transistor_noise.dat inoise_spectrum"]
    second = closed_buffer(env, f"vsrc src 0 dc {vdd / 2} ac 1") + ".control\n" + "\n".join(steps) + "\n.endc\n.end\n"
    text = ngspice(env, "levels", "* cenra model: operating points at seven output levels\n" + second)

    level_rows = tagged(text, "level")
    device_rows = tagged(text, "device")
    if len(level_rows) != len(LEVELS) or len(device_rows) != len(LEVELS) * len(names):
        raise MeasurementError(f"{len(level_rows)} levels and {len(device_rows)} device lines printed")
    levels, mid_values = [], None
    for number, (row, fraction) in enumerate(zip(level_rows, LEVELS)):
        if len(row) != 5:
            raise MeasurementError(f"unparsed level line: {' '.join(row)}")
        _, vout, vin, vsrc, vbi = (float(word) for word in row)
        values = read_devices(device_rows[number * len(names):(number + 1) * len(names)])
        levels.append(level_figures(values, chosen, vout, vin, vsrc, vbi))
        if fraction == 1 / 2:
            mid_values, mid = values, levels[-1]
    voltage = {words[0]: float(words[1]) for words in tagged(text, "node")}
    if set(voltage) != set(nodes):
        raise MeasurementError("node voltages at mid-supply missing")

    # drain noise of one input side and the current spread of every matched device, each
    # device alone at its mid-supply terminal voltages
    def bias(device):
        # the extraction names drain and source per finger: take the drain as the one that
        # an nmos sees higher and a pmos lower
        d, g, s, b = (voltage.get(n, 0.0) for n in (device.drain, device.gate, device.source, device.body))
        if (d < s) == (device.polarity == "n"):
            d, s = s, d
        return d, g, s, b

    block = [f".include {env.header}"]
    for kind in ("input_pmos", "input_nmos"):
        d, g, s, b = bias(representative[kind])
        path, instance = MATCHED[kind]
        block += [f"vd_{kind} d_{kind} 0 {d}", f"vg_{kind} g_{kind} 0 dc {g} ac 1", f"vs_{kind} s_{kind} 0 {s}",
                  f"vb_{kind} b_{kind} 0 {b}",
                  f"vsense_{kind} d_{kind} dd_{kind} 0",
                  f"hsense_{kind} sense_{kind} 0 vsense_{kind} 1e9",
                  block_device(kind, "", path, instance, (f"dd_{kind}", f"g_{kind}", f"s_{kind}", f"b_{kind}"))]
    block += [".control", "noise v(sense_input_pmos) vg_input_pmos lin 2 10 10k", "setplot previous",
              "let n_low = onoise_spectrum[0]", "let n_high = onoise_spectrum[1]",
              'echo "pnoise $&n_low $&n_high"', "setplot const",
              "noise v(sense_input_nmos) vg_input_nmos lin 2 10 10k", "setplot previous",
              "let n_low = onoise_spectrum[0]", "let n_high = onoise_spectrum[1]",
              'echo "nnoise $&n_low $&n_high"', ".endc", ".end"]
    text = ngspice(env, "device_noise", "* cenra model: drain noise of the input devices\n" + "\n".join(block) + "\n")
    spectra = [tagged(text, "pnoise"), tagged(text, "nnoise")]
    if any(len(rows) != 1 or len(rows[0]) != 2 for rows in spectra):
        raise MeasurementError("device noise not printed")
    # onoise is volts per root hertz across 1 Gohm per ampere: 1e9 A^-1 V
    low, high = (sum((float(rows[0][k]) / 1e9) ** 2 for rows in spectra) for k in (0, 1))
    flicker = (low - high) / (1 / 10 - 1 / 10e3)
    white = high - flicker / 10e3

    header = env.header.read_text().replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    (env.folder / "mismatch_header.spice").write_text(header)
    block = [".include mismatch_header.spice"]
    for kind, device in representative.items():
        d, g, s, b = bias(device)
        path, instance = MATCHED[kind]
        block += [f"vd_{kind} d_{kind} 0 {d}", f"vg_{kind} g_{kind} 0 {g}", f"vs_{kind} s_{kind} 0 {s}",
                  f"vb_{kind} b_{kind} 0 {b}"]
        for copy in range(MISMATCH_COPIES):
            block += [f"vm_{kind}_{copy} d_{kind} dm_{kind}_{copy} 0",
                      block_device(kind, f"_{copy}", path, instance, (f"dm_{kind}_{copy}", f"g_{kind}", f"s_{kind}", f"b_{kind}"))]
    block += [".control", "op"]
    block += [f'echo "copy {kind} $&i(vm_{kind}_{copy})"' for kind in representative for copy in range(MISMATCH_COPIES)]
    block += [".endc", ".end"]
    text = ngspice(env, "mismatch", "* cenra model: current spread of the matched devices\n" + "\n".join(block) + "\n")
    spread = {}
    for kind in representative:
        currents = np.array([float(words[1]) for words in tagged(text, "copy") if words[0] == kind])
        if currents.size != MISMATCH_COPIES or not np.all(currents != 0):
            raise MeasurementError(f"{kind}: {currents.size} copies printed")
        spread[kind] = np.std(np.abs(currents), ddof=1) / np.mean(np.abs(currents))

    def pair_offset(first_kind, second_kind, current):
        # two sides, each a device and its load
        return np.sqrt(2 * (spread[first_kind] ** 2 + spread[second_kind] ** 2)) * current

    total = lambda group: sum(abs(mid_values[d.name][3]) for d in chosen[group])
    current1, current2 = total("first_p"), total("gain") / 2
    current3 = total("output") / 2
    gm_ea = sum(abs(mid_values[d.name][1]) for d in chosen["error_amp"])
    g_cmfb = conductance(mid_values, chosen["node_cmfb"]) + sum(abs(mid_values[d.name][0]) for d in chosen["cmfb_diode"])
    gm_load = sum(abs(mid_values[d.name][0]) for d in chosen["load_p"])
    cm_loop = (gm_ea / g_cmfb) * (gm_load / mid.go1_s) * model.stage_gain(mid.gm2_s, mid.go2_s)
    # a common-mode input moves an input side by gm1; the copy and the diode, bodies on the
    # input, move cmfb by their body transconductances over the node's conductance, and the
    # loads take that back through their gates
    gmb_copy = sum(abs(mid_values[d.name][1]) for group in ("cmfb_copy", "cmfb_diode") for d in chosen[group])
    cm_residual = mid.gm1_s - gm_load * gmb_copy / g_cmfb

    loop_hz, node_f = replica_loop(env)
    # the pair's current against its gate: id over gm, and the shared tail feeds back as a
    # source resistance, two sides on the cap's output conductance
    pair_id = sum(abs(mid_values[d.name][3]) for d in chosen["first_p"])
    pair_gm = sum(abs(mid_values[d.name][0]) for d in chosen["first_p"])
    pair_source = sum(abs(mid_values[d.name][0]) + abs(mid_values[d.name][1]) + mid_values[d.name][2]
                      for d in chosen["first_p"])
    tail = conductance(mid_values, chosen["pair_cap"])
    pair_nut = pair_id / pair_gm * (1 + 2 * pair_source / tail)

    parameters = model.Parameters(
        corner=env.corner, vdd_v=vdd, temp_c=env.temp, source_ohm=SOURCE_OHM,
        c3_f=c3, c1_f=c1,
        cm_residual_s=cm_residual, cm_loop_gain=cm_loop,
        bias_loop_hz=loop_hz, vbi_sink_a=sum(abs(mid_values[d.name][3]) for d in chosen["vbi_sink"]),
        vbi_node_f=node_f, pair_nut_v=pair_nut,
        tail3_s=sum(mid_values[d.name][2] for d in chosen["tail3"]),
        mirror3_s=sum(abs(mid_values[d.name][0]) for d in chosen["mirror3"]),
        current1_a=current1, current2_a=current2,
        offset1_a=pair_offset("input_pmos", "input_nmos", current1),
        offset2_a=pair_offset("gain_nmos", "gain_load", current2),
        offset3_a=pair_offset("output_pmos", "output_mirror", current3),
        noise_white_a2hz=white, noise_flicker_a2=flicker,
        levels=tuple(levels),
    )
    model.write_parameters(parameters, env.folder / "model_parameters.json")
    parameters = model.read_parameters(env.folder / "model_parameters.json")

    # the transistors' THD at 200 mV peak-to-peak, as the thd bench runs it
    amplitude = vdd / 3
    third = closed_buffer(env, f"vsrc src 0 dc {vdd / 2} sin({vdd / 2} {amplitude} {THD_FREQ:g})") + f"""
.control
tran 10u {THD_START + THD_PERIODS / THD_FREQ} 0 10u
set wr_singlescale
set wr_vecnames
wrdata transistor_thd.dat v(out)
.endc
.end
"""
    ngspice(env, "thd", "* cenra model: transistor thd at two-thirds of the supply\n" + third)
    time, value = waveform.read_columns(env.folder / "transistor_thd.dat", ["time", "v(out)"])
    transistor_thd = thd.thd_percent(time, value, THD_FREQ, THD_START, THD_PERIODS)
    freq, density = waveform.read_columns(env.folder / "transistor_noise.dat", ["frequency", "inoise_spectrum"])
    transistor_noise = noise.integrated_rms(freq, density, 10, 1000)

    # the model beside the transistors
    swing = [level for level in parameters.levels if vdd / 6 - 1e-6 <= level.vout_v <= 5 * vdd / 6 + 1e-6]
    try:
        model_thd = model.thd_percent(parameters, amplitude, THD_FREQ)
    except MeasurementError as error:
        # no THD figure, so the row comparing it is not measured and fails
        print(f"model THD not evaluated: {error}")
        model_thd = None
    post.figure("model_gain_db", min(20 * np.log10(model.open_loop_gain(level)) for level in swing))
    post.figure("model_gain_mid_db", 20 * np.log10(model.open_loop_gain(mid)))
    post.figure("model_ugf_hz", min(model.unity_gain_hz(level, parameters.c3_f, parameters.c1_f) for level in swing))
    post.figure("model_cmrr_db", 20 * np.log10(model.cmrr(mid, parameters.cm_residual_s, parameters.cm_loop_gain, parameters.tail3_s, parameters.mirror3_s)))
    post.figure("model_offset_uv", 1e6 * model.offset_sigma(parameters, mid))
    post.figure("model_noise_uvrms", 1e6 * model.integrated_noise(parameters, mid, 10, 1000))
    post.figure("transistor_noise_uvrms", 1e6 * transistor_noise)
    post.figure("transistor_thd_pct", transistor_thd)
    if model_thd is not None:
        post.figure("model_thd_pct", model_thd)
        post.figure("thd_error_db", abs(20 * np.log10(model_thd / transistor_thd)))


post.run(main)
