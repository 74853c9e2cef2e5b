"""Device instances of each stage, found by their nets in ngspice's expanded listing.

The drawn core is extracted with its devices renumbered and its fingers split, so a bench
cannot name the devices of a stage. Their nets keep the schematic's names, and a stage is
the set of devices that meet its nets. A bench writes `listing e` to a file and asks for
each group's instance names, then sums their drain currents.
"""

import re
from dataclasses import dataclass

from cenra import MeasurementError

LINE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def polarity(self):
        kit = self.name.rsplit(".", 1)[-1]
        if "pfet" in kit:
            return "p"
        if "nfet" in kit:
            return "n"
        raise MeasurementError(f"{self.name}: neither an nfet nor a pfet")

    @property
    def path(self):
        return self.name.split(".")[1:-1]

    def touches(self, *nets):
        return net(self.drain) in nets or net(self.source) in nets


def net(name):
    """The net's own name, without the instance path above it."""
    return name.rsplit(".", 1)[-1].lower()


# first stage per side, gain stage, output stage, bias generator
GROUPS = {
    "first_p": lambda d: d.polarity == "p" and net(d.gate) == "vbi" and d.touches("o1p") and "xbias" not in d.path,
    "first_m": lambda d: d.polarity == "p" and net(d.gate) == "vbi" and d.touches("o1m") and "xbias" not in d.path,
    "gain": lambda d: d.polarity == "n" and net(d.gate) in ("o1p", "o1m"),
    "output": lambda d: d.polarity == "p" and net(d.body) in ("o2p", "o2m"),
    # the bias bench feeds the generator from its own supply source, vdd_bias
    "bias": lambda d: "xbias" in d.path and d.touches("vdd", "vdd_bias"),
}


def read_listing(text):
    devices = [Device(*match.groups()) for match in map(LINE.match, text.splitlines()) if match]
    if not devices:
        raise MeasurementError("the listing holds no MOSFET")
    return devices


def members(devices, group):
    if group not in GROUPS:
        raise MeasurementError(f"no stage group named {group}")
    chosen = [device.name for device in devices if GROUPS[group](device)]
    if not chosen:
        raise MeasurementError(f"no device belongs to the group {group}")
    return chosen
