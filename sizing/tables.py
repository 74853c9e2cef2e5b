#!/usr/bin/env python3

import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing"
OUT = ROOT / "build" / "sizing"

# name, process, supply (V), temperature (C)
CORNERS = [
    ("tt", "tt", 0.30, 27),
    ("ss_cold", "ss", 0.27, 0),
    ("ff_hot", "ff", 0.33, 70),
]

DEVICES = {
    "n": ("sky130_fd_pr__nfet_01v8_lvt", [0.5, 1, 2, 4, 8]),
    "p": ("sky130_fd_pr__pfet_01v8_lvt", [0.35, 0.5, 1, 2, 4]),
}
L_MIN = {"n": 0.15, "p": 0.35}

VDS = 0.15
FBB = 0.15
W_TABLE = 10
W_BINNING = [1, 2, 4, 10]
VGS_BINNING = 0.15
DENSITIES = [0.1, 0.3, 1, 3]
DENSITY_KEY = 0.3

# the sweep runs past both ends of 0 to 0.3 V because the short pfets pass
# more than 0.1 nA/um at zero gate drive, and the long devices at ss_cold need
# up to 0.52 V (pfet, L = 4 um) to reach 3 nA/um
VGS_START = -0.4
VGS_STOP = 0.6
VGS_STEP = 0.001

# reference pmos at ss_cold: 0.27 V supply less 75 mV of drain headroom
VSG_REF_MAX = 0.195

PARAMS = ["id", "gm", "gmbs", "gds"]
POINT_COLUMNS = ["block", "device", "type", "w_um", "l_um", "nf", "id_na", "fbb_v", "vds_v"]


def fail(message):
    sys.exit(f"tables.py: error: {message}")


def device_name(kind):
    return DEVICES[kind][0].removeprefix("sky130_fd_pr__")


def diffusion(w, nf):
    # inner diffusions are shared between fingers, as in the kit's own symbols
    finger = w / nf
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    return {
        "ad": drains * finger * 0.29,
        "as": sources * finger * 0.29,
        "pd": 2 * drains * (finger + 0.29),
        "ps": 2 * sources * (finger + 0.29),
    }


def vector(inst, param):
    model = DEVICES[inst["type"]][0]
    return f"@m.{inst['name']}.m{model}[{param}]"


def netlist(inst):
    name, kind = inst["name"], inst["type"]
    sign = 1 if kind == "n" else -1
    gate = "g" if kind == "n" else "gp"
    geometry = diffusion(inst["w"], inst["nf"])
    node = name.removeprefix("x")
    return "\n".join([
        f"vd{node} d{node} 0 {sign * inst['vds']:g}",
        f"vb{node} b{node} 0 {sign * inst['fbb']:g}",
        f"{name} d{node} {gate} 0 b{node} {DEVICES[kind][0]}"
        f" w={inst['w']:g} l={inst['l']:g} nf={inst['nf']}"
        + "".join(f" {key}={value:.6g}" for key, value in geometry.items()),
    ])


def instance(role, kind, w, l, nf, fbb, vds, **extra):
    return dict(role=role, type=kind, w=w, l=l, nf=nf, fbb=fbb, vds=vds, **extra)


def read_points():
    path = SIZING / "points.csv"
    if not path.exists():
        fail("sizing/points.csv is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
        header = rows[0].keys() if rows else []
    if list(header) != POINT_COLUMNS:
        fail(f"sizing/points.csv: header must be {','.join(POINT_COLUMNS)}")

    points = []
    for number, row in enumerate(rows, start=2):
        where = f"{path.name} line {number}"
        try:
            kind = row["type"].strip()
            w, l = float(row["w_um"]), float(row["l_um"])
            nf = int(row["nf"])
            current = float(row["id_na"])
            fbb, vds = float(row["fbb_v"]), float(row["vds_v"])
        except (TypeError, ValueError) as error:
            fail(f"{where}: {error}")
        if kind not in DEVICES:
            fail(f"{where}: type must be n or p")
        if min(w, l, current, vds) <= 0 or nf < 1 or fbb < 0:
            fail(f"{where}: W, L, nf, current and |VDS| must be positive, fbb not negative")
        if l < L_MIN[kind]:
            fail(f"{where}: L = {l:g} um is below {L_MIN[kind]:g} um")
        points.append(instance("point", kind, w, l, nf, fbb, vds,
                               block=row["block"], device=row["device"], current=current))
    if not points:
        fail("sizing/points.csv has no operating points")
    return points


def corner_instances(corner, points):
    insts = []
    for kind, (_, lengths) in DEVICES.items():
        for l in lengths:
            for fbb in (0.0, FBB):
                insts.append(instance("table", kind, W_TABLE, l, 1, fbb, VDS))
    if corner == "tt":
        for kind, (_, lengths) in DEVICES.items():
            for l in lengths:
                for w in W_BINNING:
                    insts.append(instance("binning", kind, w, l, 1, 0.0, VDS))
        insts.extend(points)
    for number, inst in enumerate(insts, start=1):
        inst["name"] = f"x{number}"
    return insts


def run_corner(corner, process, temp, insts, pdk_root):
    run_dir = OUT / "ngspice" / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("x*.txt"):
        old.unlink()

    saves, writes = [], []
    for inst in insts:
        vectors = " ".join(vector(inst, param) for param in PARAMS)
        saves.append(f"save {vectors}")
        writes.append(f"wrdata {inst['name']}.txt {vectors}")

    deck = (SIZING / "sweep.spice.in").read_text()
    for key, value in {
        "CORNER": corner,
        "PDK_ROOT": pdk_root,
        "PROCESS": process,
        "TEMP": f"{temp:g}",
        "DEVICES": "\n\n".join(netlist(inst) for inst in insts),
        "SAVES": "\n".join(saves),
        "VGS_START": f"{VGS_START:g}",
        "VGS_STOP": f"{VGS_STOP:g}",
        "VGS_STEP": f"{VGS_STEP:g}",
        "WRITES": "\n".join(writes),
    }.items():
        deck = deck.replace(f"@{key}@", value)
    (run_dir / "sweep.spice").write_text(deck)

    # start ngspice as signoff does for sky130, because hsa makes the model
    # bins follow W/nf instead of the total W of a multi-finger device
    (run_dir / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir))

    log_path = run_dir / "sweep.log"
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", "sweep.spice"], cwd=run_dir, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=600)
    except FileNotFoundError:
        fail("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        fail(f"ngspice timed out at {corner}, see {log_path}")
    log_text = log_path.read_text(errors="replace")
    errors = [line for line in log_text.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[-10:] or log_text.splitlines()[-10:])
        names = {inst["name"]: describe(inst) for inst in insts}
        culprits = sorted(set(re.findall(r"m\.(x\d+)\.", log_text)) & names.keys())
        if culprits:
            detail += "\ndevices named in the log: " + "; ".join(
                f"{name} = {names[name]}" for name in culprits)
        fail(f"ngspice failed at {corner} (exit {result.returncode}), see {log_path}\n{detail}")
    if "Compatibility modes selected: hs a" not in log_text:
        fail(f"ngspice at {corner} did not start in hsa mode, see {log_path}")

    points = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    for inst in insts:
        inst["data"] = read_sweep(run_dir / f"{inst['name']}.txt", inst, points, corner)


def read_sweep(path, inst, points, corner):
    label = f"{corner} {describe(inst)}"
    if not path.exists():
        fail(f"{label}: ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    expected = ["v-sweep"] + [vector(inst, param) for param in PARAMS]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        fail(f"{label}: unexpected columns in {path.name}: {' '.join(header)}")
    try:
        table = np.array([[float(value) for value in line.split()]
                          for line in lines[1:] if line.strip()])
    except ValueError as error:
        fail(f"{label}: {path.name} does not parse: {error}")
    if table.shape != (points, len(expected)) or not np.all(np.isfinite(table)):
        fail(f"{label}: {path.name} holds {table.shape}, expected {points} finite rows of {len(expected)}")

    # pmos currents come out with either sign, so magnitudes are used throughout
    vgs = table[:, 0]
    current, gm, gmbs, gds = (np.abs(table[:, column]) for column in range(1, 5))
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        fail(f"{label}: drain current does not rise steadily with |VGS|")
    return {
        "vgs": vgs,
        "id_na": current * 1e9,
        "id_w": current / inst["w"] * 1e9,
        "gm_id": gm / current,
        "gmb_id": gmbs / current,
        "gds_id": gds / current,
    }


def describe(inst):
    text = f"{device_name(inst['type'])} W={inst['w']:g} L={inst['l']:g}"
    if inst["nf"] > 1:
        text += f" nf={inst['nf']}"
    return text + f" fbb={inst['fbb']:g}"


def at_current(data, column, value, key, label):
    # interpolate in log current, which is close to linear in weak inversion
    unit = {"id_na": "nA", "id_w": "nA/um"}[key]
    x = np.log(data[key])
    target = math.log(value)
    if not x[0] <= target <= x[-1]:
        low, high = data[key][0], data[key][-1]
        fail(f"{label}: {value:g} {unit} is outside the swept range {low:.3g} to {high:.3g} {unit}")
    return float(np.interp(target, x, data[column]))


def write_tables(corner, insts):
    for kind in DEVICES:
        path = OUT / f"{corner}_{device_name(kind)}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["l_um", "fbb_v", "id_w_na_per_um", "vgs_v",
                             "gm_id_per_v", "gmb_id_per_v", "gds_id_per_v"])
            for inst in insts:
                if inst["role"] != "table" or inst["type"] != kind:
                    continue
                data = inst["data"]
                for row in range(len(data["vgs"])):
                    writer.writerow([f"{inst['l']:g}", f"{inst['fbb']:g}",
                                     f"{data['id_w'][row]:.5g}", f"{data['vgs'][row]:.3f}",
                                     f"{data['gm_id'][row]:.5g}", f"{data['gmb_id'][row]:.5g}",
                                     f"{data['gds_id'][row]:.5g}"])


def density_rows(corner, insts):
    rows = []
    for inst in insts:
        if inst["role"] != "table":
            continue
        label = f"{corner} {describe(inst)}"
        data = inst["data"]
        row = {"corner": corner, "type": inst["type"], "l": inst["l"], "fbb": inst["fbb"]}
        for key in ("gm_id", "gmb_id", "gds_id"):
            row[key] = at_current(data, key, DENSITY_KEY, "id_w", label)
        row["vgs"] = [at_current(data, "vgs", density, "id_w", label) for density in DENSITIES]
        rows.append(row)
    return rows


def binning_rows(insts):
    rows = []
    for inst in insts:
        if inst["role"] == "binning":
            density = np.interp(VGS_BINNING, inst["data"]["vgs"], inst["data"]["id_w"])
            rows.append({"type": inst["type"], "l": inst["l"], "w": inst["w"],
                         "id_w": float(density)})
    return rows


def point_rows(insts):
    rows = []
    for inst in insts:
        if inst["role"] != "point":
            continue
        label = f"point {inst['block']} {inst['device']}"
        data = inst["data"]
        row = dict(inst, id_w=inst["current"] / inst["w"])
        for key in ("vgs", "gm_id", "gmb_id", "gds_id"):
            row[key] = at_current(data, key, inst["current"], "id_na", label)
        rows.append(row)
    return rows


def write_density_csv(rows):
    with open(OUT / "vgs_at_density.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "l_um", "fbb_v"]
                        + [f"vgs_v_at_{density:g}_na_per_um" for density in DENSITIES])
        for row in rows:
            writer.writerow([row["corner"], device_name(row["type"]), f"{row['l']:g}",
                             f"{row['fbb']:g}"] + [f"{vgs:.4f}" for vgs in row["vgs"]])


def write_binning_csv(rows):
    with open(OUT / "binning_tt.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "l_um", "w_um", "id_w_na_per_um_at_vgs_0.15"])
        for row in rows:
            writer.writerow([device_name(row["type"]), f"{row['l']:g}", f"{row['w']:g}",
                             f"{row['id_w']:.4g}"])


def summary_text(density, binning, points, timings):
    lines = [
        "Cenra sizing tables (ngspice, W = 10 um per device, |VDS| = 0.15 V at every corner)",
        "",
        "VGS is the gate drive in the on direction (VSG for the pfet). A negative value",
        "means that the device passes that density with its gate driven past the source.",
        "",
    ]
    for corner, process, supply, temp in CORNERS:
        lines += [
            f"{corner}: process {process}, {supply:.2f} V, {temp} C "
            f"(ngspice run {timings[corner]:.1f} s)",
            f"  gm/ID, gmb/ID and gds/ID in 1/V at {DENSITY_KEY:g} nA/um, VGS in V against nA/um",
            "  device          L um  fbb V  gm/ID  gmb/ID  gds/ID"
            + "".join(f"  @{d:g}".rjust(8) for d in DENSITIES),
        ]
        for row in density:
            if row["corner"] != corner:
                continue
            lines.append(
                f"  {device_name(row['type']):<14}{row['l']:>6g}{row['fbb']:>7.2f}"
                f"{row['gm_id']:>7.2f}{row['gmb_id']:>8.2f}{row['gds_id']:>8.3f}"
                + "".join(f"{vgs:>8.3f}" for vgs in row["vgs"]))
        lines.append("")

    lines += [
        f"Reference pmos at ss_cold, VSG in V against density (at most {VSG_REF_MAX:.3f} V):",
        "  L um  fbb V" + "".join(f"  @{d:g}".rjust(8) for d in DENSITIES) + "  meets it at",
    ]
    for row in density:
        if row["corner"] != "ss_cold" or row["type"] != "p":
            continue
        passing = [f"{d:g}" for d, vgs in zip(DENSITIES, row["vgs"]) if vgs <= VSG_REF_MAX]
        lines.append(f"  {row['l']:>4g}{row['fbb']:>7.2f}"
                     + "".join(f"{vgs:>8.3f}" for vgs in row["vgs"])
                     + "  " + (", ".join(passing) + " nA/um" if passing else "none"))
    lines.append("")

    lines.append(f"ID/W in nA/um at |VGS| = {VGS_BINNING:g} V, tt, body at source, against W:")
    lines.append("  device          L um" + "".join(f"  W={w:g}".rjust(9) for w in W_BINNING))
    for kind, (_, lengths) in DEVICES.items():
        for l in lengths:
            values = {row["w"]: row["id_w"] for row in binning
                      if row["type"] == kind and row["l"] == l}
            lines.append(f"  {device_name(kind):<14}{l:>6g}"
                         + "".join(f"{values[w]:>9.3g}" for w in W_BINNING))
    lines.append("")

    lines.append("Operating points at tt (own geometry, see sizing/operating_points.md):")
    for row in points:
        lines.append(f"  {row['block']} {row['device']}: |VGS| {row['vgs']:.3f} V, "
                     f"gm/ID {row['gm_id']:.2f}, gmb/ID {row['gmb_id']:.2f}, "
                     f"gds/ID {row['gds_id']:.3f} 1/V")
    return "\n".join(lines) + "\n"


def operating_points_md(points):
    lines = [
        "Generated by `sizing/tables.py` from `sizing/points.csv`. Do not edit by hand.",
        "",
        "# Operating points",
        "",
        "Every point is simulated at tt (process tt, 0.30 V, 27 C) as its own device, with its",
        "own W, L, nf, body bias and |VDS|, in the same ngspice run as the tt tables. The gate",
        "is swept and the figures are interpolated at the listed drain current, so the width",
        "binning of the models is included. Forward body bias (FBB) is given as a magnitude:",
        "the body is placed above the source of an NMOS and below the source of a PMOS.",
        "",
        "| block | device | type | W (um) | L (um) | nf | ID (nA) | FBB (V) | \\|VDS\\| (V) "
        "| ID/W (nA/um) | \\|VGS\\| (V) | gm/ID (1/V) | gmb/ID (1/V) | gds/ID (1/V) |",
        "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for row in points:
        lines.append(
            f"| {row['block']} | {row['device']} | {row['type']} | {row['w']:g} | {row['l']:g} "
            f"| {row['nf']} | {row['current']:g} | {row['fbb']:.2f} | {row['vds']:.2f} "
            f"| {row['id_w']:.3g} | {row['vgs']:.3f} | {row['gm_id']:.2f} "
            f"| {row['gmb_id']:.2f} | {row['gds_id']:.3f} |")
    return "\n".join(lines) + "\n"


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        fail(f"{library} is missing")
    OUT.mkdir(parents=True, exist_ok=True)
    for old in [*OUT.glob("*.csv"), OUT / "summary.txt"]:
        old.unlink(missing_ok=True)
    points = read_points()

    # corners run one after another, each .lib load is slow and memory heavy
    density, binning, point_results, timings = [], [], [], {}
    for corner, process, _, temp in CORNERS:
        start = time.monotonic()
        insts = corner_instances(corner, points)
        run_corner(corner, process, temp, insts, pdk_root)
        timings[corner] = time.monotonic() - start
        print(f"{corner}: {len(insts)} devices in {timings[corner]:.1f} s")

        write_tables(corner, insts)
        density += density_rows(corner, insts)
        if corner == "tt":
            binning = binning_rows(insts)
            point_results = point_rows(insts)

    write_density_csv(density)
    write_binning_csv(binning)
    (OUT / "summary.txt").write_text(summary_text(density, binning, point_results, timings))
    (SIZING / "operating_points.md").write_text(operating_points_md(point_results))
    print(f"tables written to {OUT.relative_to(ROOT)}, operating points to sizing/operating_points.md")


if __name__ == "__main__":
    main()
