#!/usr/bin/env python3
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "spice" / "cenra_ota.spice"
BUILD = ROOT / "build" / "layout"
TOP = "cenra_ota"
SUPPLY, GROUND = "vdd", "vss"   # the deep n-wells tie to the first, the substrate to the second

# common-centroid pairs, drawn as dummy A B B A dummy with every finger alike
PAIRS = [("xin_xmp1p", "xin_xmp1m"), ("xin_xmn1p", "xin_xmn1m")]

# inner nets that benches and the level above reach by name, matched on the name inside their own
# subcircuit (tail finds xin_tail); ports and driven wells are labelled too
PROBED = ["o1p", "o1m", "o2p", "o2m", "cm2", "cmfb", "cmb", "fb", "vssc", "vbo", "tail"]

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "polyres": (66, 13), "urpm": (79, 20), "rpm": (86, 20),
}
LABEL = 5

MOS = {
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "lvtn"),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", "lvtn"),
    "sky130_fd_pr__nfet_01v8": ("n", None),
    "sky130_fd_pr__pfet_01v8": ("p", None),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", "hvtp"),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = re.compile(r"sky130_fd_pr__res_(x?high)_po(_\dp\d\d)?$")

SLOT = 1.4          # pitch of the met3 risers in one row; the other row is offset by half
STRAP = 0.6         # pitch of the met2 straps in a block
TRACK = 1.0         # pitch of the channel tracks, wide because coupling between stage outputs costs phase margin
SD = 0.30           # source and drain width between gates
FINGER_MAX = 8.0    # wider fingers are split so that every diffusion stays near a tap
TRUNK = 1.0         # pitch of the met3 trunks between bands
BAND_GAP = 4 * SLOT
ASPECT = 3.0


# netlist

def number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[tgkmunpf])?\w*", text.strip("{}'\""))
    if not match:
        sys.exit(f"cannot read the value {text}")
    return float(match[1]) * scale.get(match[2], 1)


def microns(text):
    value = number(text)
    return value * 1e6 if value < 1e-3 else value


def read_spice(path, subcircuits):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            read_spice(path.parent / words[1].strip("\"'"), subcircuits)
        elif keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = subcircuits[words[1].lower()] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[1].append([word.lower() for word in words])
    return subcircuits


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict
    line: str


def flatten(subcircuits, name, nets, prefix, devices, dropped, leaves):
    ports, body = subcircuits[name]
    local = dict(zip(ports, nets))

    def net(node):
        if node in local:
            return local[node]
        leaves[prefix + node] = node
        return node if node == "0" else prefix + node

    for words in body:
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if words[0][0] != "x":
            dropped.append(prefix + words[0])
            continue
        model = nodes.pop()
        wired = [net(node) for node in nodes]
        if model in subcircuits:
            flatten(subcircuits, model, wired, prefix + words[0] + "_", devices, dropped, leaves)
        elif model.startswith("sky130_fd_pr__"):
            text = " ".join([prefix + words[0], *wired, model, *(f"{key}={value}" for key, value in params.items())])
            devices.append(Device(prefix + words[0], model, wired, params, text))
        else:
            sys.exit(f"{prefix + words[0]}: no subcircuit {model}")


def read_core():
    subcircuits = read_spice(SOURCE, {})
    ports = subcircuits[TOP][0]
    devices, dropped, leaves = [], [], {}
    flatten(subcircuits, TOP, ports, "", devices, dropped, leaves)
    used = {node for device in devices for node in device.nodes}
    wells = {device.nodes[3] for device in devices if device.model in MOS} - {SUPPLY, GROUND}
    probed = {net for net in used if leaves.get(net) in PROBED}
    for name in sorted(set(PROBED) - {leaves[net] for net in probed}):
        print(f"note: no net {name} in the netlist to label")
    return ports, devices, dropped, set(ports) | wells | probed


def write_schematic(ports, devices, path):
    lines = [f"* {TOP}: the kit devices of spice/cenra_ota.spice, flattened by layout/cenra_ota.py", "",
             f".subckt {TOP} {' '.join(ports)}", *(device.line for device in devices), f".ends {TOP}", ""]
    path.write_text("\n".join(lines))


# drawing

class Shapes:
    def __init__(self):
        self.boxes = []
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """An array of square cuts centred in a box."""
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - (columns - 1) * pitch / 2
        bottom = (y0 + y1) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                self.cut(layer, left + i * pitch, bottom + j * pitch, size)

    def text(self, layer, x, y, words):
        self.texts.append((layer, x, y, words))

    def add(self, other, dx=0.0, dy=0.0, flip=False):
        sign = -1 if flip else 1
        for layer, x0, y0, x1, y1 in other.boxes:
            self.box(layer, x0 + dx, sign * y0 + dy, x1 + dx, sign * y1 + dy)
        for layer, x, y, words in other.texts:
            self.text(layer, x + dx, sign * y + dy, words)


def contact_column(shapes, x, y0, y1):
    """licon, li and mcon up a source or drain."""
    shapes.cuts("licon", 0.17, 0.34, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
    shapes.box("li", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    shapes.cuts("mcon", 0.17, 0.36, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)


def via_up(shapes, x, y):
    shapes.cut("via1", x, y, 0.15)
    shapes.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def tie(shapes, x, y, strap):
    """A ring's own met1 from its corner up to its strap."""
    shapes.cut("mcon", x, y, 0.17)
    shapes.box("met1", x - 0.13, y - 0.15, x + 0.13, strap)
    via_up(shapes, x, strap)


def ring(shapes, x0, y0, x1, y1, width, implant):
    """A tap ring around the box given; returns the centre of its top left corner."""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for side in sides:
        shapes.box("tap", *side)
        shapes.box("li", *side)
    for left, bottom, right, top in sides[:2]:
        shapes.cuts("licon", 0.17, 0.51, left + 0.12, bottom, right - 0.12, top)
    for left, bottom, right, top in sides[2:]:
        shapes.cuts("licon", 0.17, 0.51, left, bottom + 0.2, right, top - 0.2)
    shapes.box(implant, x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y0 + 0.15)
    shapes.box(implant, x0 - width - 0.125, y1 - 0.15, x1 + width + 0.125, y1 + width + 0.125)
    shapes.box(implant, x0 - width - 0.125, y0 + 0.15, x0 + 0.15, y1 - 0.15)
    shapes.box(implant, x1 - 0.15, y0 + 0.15, x1 + width + 0.125, y1 - 0.15)
    return x0 - width / 2, y1 + width / 2


@dataclass
class Unit:
    """One transistor as drawn: nf fingers of one width, and a dummy finger at either end if asked."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    finger: float
    length: float
    fingers: int
    dummies: tuple = (False, False)

    @property
    def nets(self):
        return list(dict.fromkeys([self.source, self.drain, self.gate]))

    @property
    def width(self):
        drawn = 0.95 + (self.fingers + sum(self.dummies)) * (SD + self.length) + SD + 0.4
        return SLOT * max(math.ceil(drawn / SLOT - 1e-9), len(self.nets))

    def split(self, fingers):
        return replace(self, finger=self.finger * self.fingers / fingers, fingers=fingers)


def units_of(device):
    drain, gate, source, body = device.nodes[:4]
    width, length = microns(device.params["w"]), microns(device.params["l"])
    fingers = int(number(device.params.get("nf", "1")))
    copies = int(number(device.params.get("m", "1")))
    fingers = max(fingers, math.ceil(width / FINGER_MAX))
    return [Unit(device.name, device.model, drain, gate, source, body, width / fingers, length, fingers) for _ in range(copies)]


def gate_pad(shapes, x, y):
    shapes.cut("licon", x, y, 0.17)
    shapes.cut("npc", x, y, 0.37)
    shapes.cut("li", x, y, 0.33)


def mos_unit(shapes, unit, x, rows, risers):
    """One transistor with its straps; diffusion from y = 0 up. A dummy finger has its gate on the source."""
    height, pitch = unit.finger, SD + unit.length
    first, last = unit.dummies[0], unit.dummies[0] + unit.fingers
    count = last + unit.dummies[1]
    pad_left = not unit.dummies[0]
    left = x + (0.95 if pad_left else 0.5)
    right = left + count * pitch + SD
    pad = height + 0.375
    shapes.box("diff", left, 0, right, height)
    strap = {net: rows[n] for n, net in enumerate(unit.nets)}
    for n in range(count + 1):
        centre = left + n * pitch + SD / 2
        net = unit.drain if first <= n <= last and (n - first) % 2 else unit.source
        contact_column(shapes, centre, 0, height)
        shapes.box("met1", centre - 0.13, 0.0, centre + 0.13, strap[net])
        via_up(shapes, centre, strap[net])
    for n in range(count):
        start = left + SD + n * pitch
        shapes.box("poly", start, -0.13, start + unit.length, height + 0.55)
        if not first <= n < last:
            middle, outer = start + unit.length / 2, start - SD / 2 if n < first else start + unit.length + SD / 2
            half = max(unit.length / 2, 0.165)
            shapes.box("poly", middle - half, height + 0.2, middle + half, height + 0.55)
            gate_pad(shapes, middle, pad)
            shapes.box("li", outer - 0.085, 0, outer + 0.085, height + 0.54)
            shapes.box("li", min(outer, middle) - 0.085, height + 0.21, max(outer, middle) + 0.085, height + 0.54)
    gate_x = x + 0.5 if pad_left else right + 0.45
    strap_from = left + SD + first * pitch
    strap_to = strap_from + unit.fingers * pitch - SD
    shapes.box("poly", min(gate_x - 0.165, strap_from), height + 0.2, max(gate_x + 0.165, strap_to), height + 0.55)
    gate_pad(shapes, gate_x, pad)
    shapes.cut("mcon", gate_x, pad, 0.17)
    shapes.box("met1", gate_x - 0.13, pad - 0.15, gate_x + 0.13, strap[unit.gate])
    via_up(shapes, gate_x, strap[unit.gate])
    for n, net in enumerate(unit.nets):
        shapes.box("met2", x + 0.1, strap[net] - 0.2, x + unit.width - 0.1, strap[net] + 0.2)
        riser = x + (n + 0.5) * SLOT
        shapes.cut("via2", riser, strap[net], 0.2)
        risers.append((net, riser, strap[net]))


@dataclass
class Block:
    kind: str                 # nwell, dnwell, substrate or mim: what sets its distance to the next block
    width: float
    top: float                # y of the edge that faces the channel
    shapes: Shapes
    risers: list = field(default_factory=list)   # (net, x, y) where a met3 riser to the channel starts

    @property
    def depth(self):
        return self.top - min(box[2] for box in self.shapes.boxes)


def mos_block(units, body):
    """Transistors of one kind and one body in a row inside their own well or ring."""
    polarity, threshold = MOS[units[0].model]
    isolated = polarity == "n" and body != GROUND
    margin = 2 * SLOT if isolated else SLOT
    tallest = max(unit.finger for unit in units)
    inner = tallest + 1.1
    wells_top = inner + 0.29 + (2.4 if isolated else 0.2)
    rows = [wells_top + 0.6 + n * STRAP for n in range(5)]
    shapes, risers = Shapes(), []
    x = margin
    for unit in units:
        mos_unit(shapes, unit, x, rows, risers)
        x += unit.width
    width = x + margin
    left, right = margin - 0.3, x + 0.3

    implant, tap_implant = ("psdm", "nsdm") if polarity == "p" else ("nsdm", "psdm")
    shapes.box(implant, left + 0.15, -0.45, right - 0.15, inner - 0.15)
    if threshold:
        shapes.box(threshold, left + 0.2, -0.35, right - 0.2, inner - 0.2)
    tie(shapes, *ring(shapes, left, -0.6, right, inner, 0.29, tap_implant), rows[3])
    strap_rows = [3]
    if polarity == "p":
        shapes.box("nwell", left - 0.49, -1.09, right + 0.49, inner + 0.49)
    if isolated:
        outer = (left - 2.29, -2.89, right + 2.29, inner + 2.29)
        shapes.box("nwell", outer[0], outer[1], outer[0] + 1.6, outer[3])
        shapes.box("nwell", outer[2] - 1.6, outer[1], outer[2], outer[3])
        shapes.box("nwell", outer[0], outer[1], outer[2], outer[1] + 1.6)
        shapes.box("nwell", outer[0], outer[3] - 1.6, outer[2], outer[3])
        shapes.box("dnwell", outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)
        tie(shapes, *ring(shapes, outer[0] + 0.94, outer[1] + 0.94, outer[2] - 0.94, outer[3] - 0.94, 0.29, "nsdm"), rows[4])
        strap_rows.append(4)
    for row, net, riser in zip(strap_rows, [body, SUPPLY], [SLOT / 2 + SLOT * isolated, SLOT / 2]):
        shapes.box("met2", 0.1, rows[row] - 0.2, width - 0.1, rows[row] + 0.2)
        shapes.cut("via2", riser, rows[row], 0.2)
        risers.append((net, riser, rows[row]))
    kind = "dnwell" if isolated else "nwell" if polarity == "p" else "substrate"
    return Block(kind, width, rows[strap_rows[-1]] + 0.5, shapes, risers)


def mim_block(device):
    """A MIM capacitor: met3 bottom plate, capm, met4 top plate, both plates brought up on met3."""
    top, bottom = device.nodes[:2]
    width, length = microns(device.params["w"]), microns(device.params["l"])
    if min(width, length) < 3:
        sys.exit(f"{device.name}: a MIM capacitor under 3 um a side has no room for its risers")
    shapes, left = Shapes(), 2 * SLOT
    shapes.box("capm", left, 0, left + width, length)
    shapes.box("met3", left - 0.2, -0.2, left + width + 0.2, length + 0.2)
    shapes.box("met4", left + 0.2, 0.2, left + width - 0.2, length - 0.2)
    shapes.cuts("via3", 0.2, 1.0, left + 0.4, 0.4, left + width - 0.4, length - 0.4)
    block_top = length + 2.4
    plate, stub = 2.5 * SLOT, 3.5 * SLOT
    shapes.box("met3", plate - 0.17, length, plate + 0.17, block_top)
    shapes.box("met4", stub - 0.3, length - 0.5, stub + 0.3, length + 2.1)
    shapes.cut("via3", stub, length + 1.8, 0.2)
    shapes.box("met3", stub - 0.17, length + 1.55, stub + 0.17, block_top)
    block_width = SLOT * math.ceil((width + 2 * left) / SLOT)
    return Block("mim", block_width, block_top, shapes, [(bottom, plate, block_top), (top, stub, block_top)])


def resistor_block(device):
    """A high_po or xhigh_po resistor cut into an even number of equal segments in series."""
    ends = device.nodes[:2]
    kind, fixed = RESISTOR.match(device.model).groups()
    width = float(fixed[1:].replace("p", ".")) if fixed else microns(device.params["w"])
    length = microns(device.params["l"])
    segments = 2 * math.ceil(length / 20)
    piece, pitch, head = length / segments, width + 0.48, 2.0
    shapes, left = Shapes(), 2 * SLOT
    inner = piece + head + 0.56
    rows = [inner + 0.29 + 0.6 + n * STRAP for n in range(3)]
    for n in range(segments):
        x0 = left + n * pitch
        shapes.box("poly", x0, -head - 0.08, x0 + width, piece + head + 0.08)
        shapes.box("polyres", x0, 0, x0 + width, piece)
        shapes.box("npc", x0 - 0.095, -head - 0.175, x0 + width + 0.095, piece + head + 0.175)
        for y0 in (-head, piece):
            shapes.box("licon", x0 + width / 2 - 0.095, y0, x0 + width / 2 + 0.095, y0 + head)
            shapes.box("li", x0, y0 - 0.08, x0 + width, y0 + head + 0.08)
        if n % 2 == 0:
            shapes.box("li", x0, -head - 0.08, x0 + pitch + width, -head + 1.0)
        elif n + 1 < segments:
            shapes.box("li", x0, piece + head - 1.0, x0 + pitch + width, piece + head + 0.08)
    right = left + (segments - 1) * pitch + width
    implant = "urpm" if kind == "xhigh" else "rpm"
    shapes.box(implant, left - 0.46, -head - 0.28, right + 0.46, piece + head + 0.28)
    shapes.box("psdm", left - 0.48, -inner, right + 0.48, inner)
    corner = ring(shapes, left - 0.48, -inner, right + 0.48, inner, 0.29, "psdm")
    block_width = SLOT * math.ceil((right + 0.77 + left) / SLOT)

    risers, slot = [], 1
    for row, (centre, net) in enumerate(zip([left + width / 2, right - width / 2], ends)):
        shapes.cuts("mcon", 0.17, 0.36, centre - 0.085, piece + 0.06, centre + 0.085, piece + head - 0.06)
        shapes.box("met1", centre - 0.13, piece, centre + 0.13, rows[row])
        via_up(shapes, centre, rows[row])
        slot = max(math.floor(centre / SLOT), slot + 1)
        riser = (slot + 0.5) * SLOT
        shapes.box("met2", min(riser, centre) - 0.3, rows[row] - 0.2, max(riser, centre) + 0.3, rows[row] + 0.2)
        shapes.cut("via2", riser, rows[row], 0.2)
        risers.append((net, riser, rows[row]))
    tie(shapes, *corner, rows[2])
    shapes.box("met2", 0.1, rows[2] - 0.2, block_width - 0.1, rows[2] + 0.2)
    shapes.cut("via2", SLOT / 2, rows[2], 0.2)
    risers.append((GROUND, SLOT / 2, rows[2]))
    return Block("substrate", block_width, rows[2] + 0.5, shapes, risers)


# floorplan

def chunks(units, span):
    """Units in runs that fit one well of at most span. A unit is kept whole unless it alone is too long,
    and then cut by fingers into equal parts."""
    isolated = MOS[units[0].model][0] == "n" and units[0].body != GROUND
    room = span - 2 * (2 * SLOT if isolated else SLOT)
    runs, run, left = [], [], room
    for unit in units:
        parts = 1
        while replace(unit, fingers=math.ceil(unit.fingers / parts)).width > room:
            parts += 1
            if parts > unit.fingers:
                sys.exit(f"{unit.name}: one finger does not fit in a row of {span:.0f} um")
        for n in range(parts):
            part = replace(unit, fingers=unit.fingers * (n + 1) // parts - unit.fingers * n // parts)
            if part.width > left:
                runs.append(run)
                run, left = [], room
            run.append(part)
            left -= part.width
    return [run for run in runs + [run] if run]


def blocks_of(devices, span):
    """Lists of blocks that stay together: a pair's three wells, or one well, capacitor or resistor."""
    named = {device.name: device for device in devices}
    paired, items = set(), []
    for first, second in PAIRS:
        if first not in named or second not in named:
            print(f"note: pair {first}, {second} is not in the netlist; drawn as ordinary devices")
            continue
        a, b = units_of(named[first])[0], units_of(named[second])[0]
        fingers = 4 * math.ceil(a.fingers / 4)
        if a.source != b.source or (a.model, a.finger, a.length, a.fingers) != (b.model, b.finger, b.length, b.fingers):
            sys.exit(f"pair {first}, {second}: the two differ in size, kind or source")
        a, b = a.split(fingers), b.split(fingers)
        halves = replace(a, fingers=fingers // 2, dummies=(True, False)), replace(a, fingers=fingers // 2, dummies=(False, True))
        items.append([mos_block([halves[0]], a.body), mos_block([b], b.body), mos_block([halves[1]], a.body)])
        paired |= {first, second}

    groups = {}
    for device in devices:
        if device.name in paired:
            continue
        if device.model in MOS:
            groups.setdefault((device.model, device.nodes[3]), []).extend(units_of(device))
        elif device.model == MIM:
            copies = int(number(device.params.get("mf", "1"))) * int(number(device.params.get("m", "1")))
            items += [[mim_block(device)] for _ in range(copies)]
        elif RESISTOR.match(device.model):
            items.append([resistor_block(device)])
        else:
            sys.exit(f"{device.name}: no drawing for {device.model}")
    items += [[mos_block(run, body)] for (_, body), units in groups.items() for run in chunks(units, span)]
    return items


def gap(left, right):
    if "dnwell" in (left.kind, right.kind):
        return 4 * SLOT if left.kind == right.kind else 3 * SLOT
    return SLOT


def length(row):
    return sum(block.width for block in row) + sum(gap(a, b) for a, b in zip(row, row[1:]))


def depth(item):
    return max(block.depth for block in item)


def arranged(row):
    """Blocks of a row in order, deep n-wells side by side."""
    order = ["nwell", "substrate", "dnwell", "mim"]
    return [block for item in sorted(row, key=lambda item: order.index(item[0].kind)) for block in item]


def rows_of(items, span):
    """First fit, deepest items first, so that each row holds blocks of like depth."""
    rows = []
    for item in sorted(items, key=lambda item: (-depth(item), -length(item))):
        for row in rows:
            if length(arranged(row + [item])) <= span:
                row.append(item)
                break
        else:
            rows.append([item])
    rows.sort(key=lambda row: -max(depth(item) for item in row))
    return [arranged(row) for row in rows]


def tracks_of(spans):
    """Left-edge packing of the channel: {net: track}."""
    tracks, ends = {}, []
    for net, (start, stop) in sorted(spans.items(), key=lambda item: item[1]):
        for n, end in enumerate(ends):
            if start > end + 1.0:
                tracks[net], ends[n] = n, stop
                break
        else:
            tracks[net] = len(ends)
            ends.append(stop)
    return tracks


def draw(ports, labelled, rows):
    """Bands of two rows facing a channel, stacked. Nets that leave a band, and the ports, run up met3 trunks at either side."""
    bands = [rows[n:n + 2] for n in range(0, len(rows), 2)]
    placed = []
    for level, band in enumerate(bands):
        for row, offset in zip(band, (0.0, SLOT / 2)):
            x = SLOT + offset
            for n, block in enumerate(row):
                if n:
                    x += gap(row[n - 1], block)
                placed.append((block, x, level, row is not band[0]))
                x += block.width

    risers = [(net, x + rx, ry - block.top, level, flipped)
              for block, x, level, flipped in placed for net, rx, ry in block.risers]
    reach, where = {}, {}
    for net, x, _, level, _ in risers:
        reach.setdefault(net, set()).add(level)
        where.setdefault(net, []).append(x)
    right = max(x + block.width for block, x, _, _ in placed)
    trunk, sides = {}, [0, 0]
    for net in reach:
        if net in ports or len(reach[net]) > 1:
            side = sum(where[net]) / len(where[net]) > right / 2
            sides[side] += 1
            trunk[net] = right + TRUNK * sides[side] if side else -TRUNK * sides[side]

    cell, base, track_ys = Shapes(), 0.0, {}
    for level, band in enumerate(bands):
        spans = {}
        for net, x, _, home, _ in risers:
            if home == level:
                anchor = trunk.get(net, x)
                low, high = spans.get(net, (anchor, anchor))
                spans[net] = (min(low, x), max(high, x))
        tracks = tracks_of(spans)
        channel = (max(tracks.values()) + 2) * TRACK
        bottom = base + max(block.depth for block in band[0])
        top = bottom + channel

        for block, x, home, flipped in placed:
            if home == level:
                cell.add(block.shapes, x, top + block.top if flipped else bottom - block.top, flipped)
        for net, (start, stop) in spans.items():
            y = bottom + (tracks[net] + 1) * TRACK
            track_ys.setdefault(net, []).append(y)
            cell.box("met2", start - 0.3, y - 0.15, stop + 0.3, y + 0.15)
            if net in labelled and len(track_ys[net]) == 1:
                cell.text("met2", start, y, net)
        for net, x, y, home, flipped in risers:
            if home == level:
                start, end = top - y if flipped else bottom + y, bottom + (tracks[net] + 1) * TRACK
                cell.box("met3", x - 0.17, min(start, end) - 0.165, x + 0.17, max(start, end) + 0.165)
                cell.cut("via2", x, end, 0.2)
        base = top + (max(block.depth for block in band[1]) if len(band) > 1 else 0.0) + BAND_GAP

    for net, x in trunk.items():
        if len(track_ys[net]) > 1:
            cell.box("met3", x - 0.17, min(track_ys[net]) - 0.165, x + 0.17, max(track_ys[net]) + 0.165)
            for y in track_ys[net]:
                cell.cut("via2", x, y, 0.2)
    return cell


def extent(cell):
    x0, y0 = min(box[1] for box in cell.boxes), min(box[2] for box in cell.boxes)
    x1, y1 = max(box[3] for box in cell.boxes), max(box[4] for box in cell.boxes)
    return x1 - x0, y1 - y0


def floorplan(ports, labelled, devices):
    """Tries row lengths over a range and keeps the cell of least area within ASPECT, or else the squarest."""
    total = sum(length(item) for item in blocks_of(devices, math.inf))
    shortest, best = max(total / 30, 40.0), None
    for step in range(40):
        span = shortest * (total / shortest) ** (step / 39)
        cell = draw(ports, labelled, rows_of(blocks_of(devices, span), span))
        width, height = extent(cell)
        aspect = max(width / height, height / width)
        score = (aspect > ASPECT, aspect if aspect > ASPECT else width * height)
        if best is None or score < best[0]:
            best = score, cell
    return best[1]


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)

    def grid(value):
        return round(value / 0.005) * 0.005

    for name, x0, y0, x1, y1 in cell.boxes:
        layer, datatype = LAYERS[name]
        top.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), layer=layer, datatype=datatype))
    for name, x, y, words in cell.texts:
        top.add(gdstk.Label(words, (grid(x), grid(y)), layer=LAYERS[name][0], texttype=LABEL))
    library.write_gds(path)
    return top.bounding_box()


def main():
    ports, devices, dropped, labelled = read_core()
    BUILD.mkdir(parents=True, exist_ok=True)
    write_schematic(ports, devices, BUILD / f"{TOP}.spice")
    box = write_gds(floorplan(ports, labelled, devices), BUILD / f"{TOP}.gds")
    (width, height) = box[1][0] - box[0][0], box[1][1] - box[0][1]
    print(f"{TOP}: {len(devices)} kit devices drawn, {len(dropped)} ideal elements left out "
          f"({' '.join(dropped)}); {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
