#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# CONSTANTS
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
DEFAULT_OUT = Path(__file__).resolve().parent.parent / "build" / "sizing"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
PARALLEL_RUNS = 2

CORNERS = {"tt_27": ("tt", 27), "ss_85": ("ss", 85)}
LENGTHS = (0.15, 0.5)  # um
WIDTH = 10.0  # um, total
FINGERS = 5
DIFFUSION = 0.29  # um, contacted source or drain
VDS = 0.6
VSB = {"nfet": (0.0, -0.2), "pfet": (0.0,)}
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.2, 0.01

RES_WIDTHS = (0.35, 1.41)  # um
RES_LENGTHS = (2.0, 5.0, 10.0, 20.0)  # um
MIM_SIZES = ((5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (10.0, 30.0))  # um
PROBE_FREQUENCY = 1e6

COLUMNS = ("vgs", "id_per_um", "gm_id", "gm", "gds", "cgg", "ft", "vth", "vdsat")
SAVED = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth", "vdsat", "capbd")


# HELPERS
def junctions(width, fingers):
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return {
        "ad": drains * finger * DIFFUSION,
        "pd": 2 * drains * (finger + DIFFUSION),
        "as": sources * finger * DIFFUSION,
        "ps": 2 * sources * (finger + DIFFUSION),
    }


def table_name(device, length, vsb, corner):
    return f"{device}_l{length:g}_vsb{vsb:g}_{corner}"


def run_ngspice(deck_path):
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck_path.with_suffix(".log").write_text(log)
    failed = result.returncode != 0 or not result.stdout.strip()
    if failed or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        sys.exit(f"ngspice failed on {deck_path} (exit {result.returncode}), see its .log")
    return result.stdout


def write_deck(out, name, body):
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    path = out / f"{name}.spice"
    path.write_text(body)
    return path


# MOS SWEEP
def sweep_mos(out, device, corner):
    section, temperature = CORNERS[corner]
    sign = 1 if device == "nfet" else -1
    geometry = " ".join(f"{key}={value:.4g}" for key, value in junctions(WIDTH, FINGERS).items())
    model = f"sky130_fd_pr__{device}_01v8"

    lines = [f"* {device} gm/ID sweep {corner}", f".lib {LIBRARY} {section}", f".temp {temperature}",
             f"vd d 0 {sign * VDS}", f"vg g 0 {sign * VGS_START}"]
    cases = []
    for length in LENGTHS:
        for vsb in VSB[device]:
            index = len(cases) + 1
            body = f"b{index}"
            lines.append(f"vb{index} {body} 0 {-sign * vsb + 0.0:g}")
            lines.append(f"x{index} d g 0 {body} {model} w={WIDTH:g} l={length:g} nf={FINGERS} {geometry}")
            cases.append((index, length, vsb))
            (out / f"{table_name(device, length, vsb, corner)}.dat").unlink(missing_ok=True)

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    vectors = {index: [f"@m.x{index}.m{model}[{key}]" for key in SAVED] for index, _, _ in cases}
    lines.append("save " + " ".join(v for group in vectors.values() for v in group))
    lines.append(f"dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}")
    for index, length, vsb in cases:
        lines.append(f"wrdata {table_name(device, length, vsb, corner)}.dat " + " ".join(vectors[index]))
    lines += [".endc", ".end", ""]

    run_ngspice(write_deck(out, f"{device}_{corner}", "\n".join(lines)))

    expected_rows = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    written = []
    for _, length, vsb in cases:
        name = table_name(device, length, vsb, corner)
        data_path = out / f"{name}.dat"
        if not data_path.exists():
            sys.exit(f"ngspice wrote no data for {name}")
        data = np.loadtxt(data_path, skiprows=1, ndmin=2)
        if data.shape[0] != expected_rows:
            sys.exit(f"{name}: {data.shape[0]} rows, expected {expected_rows}")
        written.append(write_table(out, name, data))
    return written


def write_table(out, name, data):
    vgs = np.abs(data[:, 0])
    saved = {key: data[:, i + 1] for i, key in enumerate(SAVED)}
    current = np.abs(saved["id"])
    gm = np.abs(saved["gm"])

    # Instance cgg is intrinsic only, so the overlap terms are added back in.
    cgg = saved["cgg"] + saved["cgso"] + saved["cgdo"] + saved["cgbo"]

    columns = {
        "vgs": vgs,
        "id_per_um": current / WIDTH,
        "gm_id": gm / current,
        "gm": gm,
        "gds": saved["gds"],
        "cgg": cgg,
        "ft": gm / (2 * math.pi * cgg),
        "vth": np.abs(saved["vth"]),
        "vdsat": np.abs(saved["vdsat"]),
    }
    with open(out / f"{name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(*(columns[key] for key in COLUMNS)):
            writer.writerow(f"{value:.6g}" for value in row)
    junction = np.median(saved["capbd"]) / WIDTH
    return f"{name}.csv  Cdb {junction * 1e15:.3f} fF/um of W"


# KIT SWEEP
def sweep_kit(out):
    lines = ["* res_high_po and cap_mim_m3_1 at tt", f".lib {LIBRARY} tt", ".temp 27"]
    resistors = []
    for width in RES_WIDTHS:
        for length in RES_LENGTHS:
            index = len(resistors) + 1
            lines.append(f"vr{index} r{index} 0 1")
            lines.append(f"xr{index} r{index} 0 0 sky130_fd_pr__res_high_po w={width:g} l={length:g}")
            resistors.append((index, width, length))
    for index, (width, length) in enumerate(MIM_SIZES, 1):
        lines.append(f"vc{index} c{index} 0 0 ac 1")
        lines.append(f"xc{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")

    lines += [".control", "op"]
    lines += [f"print -1/i(vr{index})" for index, _, _ in resistors]
    lines.append(f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}")
    lines += [f"print -imag(i(vc{index}))/(2*pi*{PROBE_FREQUENCY:g})" for index in range(1, len(MIM_SIZES) + 1)]
    lines += [".endc", ".end", ""]

    log = run_ngspice(write_deck(out, "kit_tt_27", "\n".join(lines)))
    values = {}
    for match in re.finditer(r"^(-1/i\(vr\d+\)|-imag\(i\(vc\d+\)\)\S*) = (\S+)", log, re.MULTILINE):
        index = int(re.search(r"v[rc](\d+)", match.group(1)).group(1))
        values[("r" if "vr" in match.group(1) else "c", index)] = float(match.group(2))
    if len(values) != len(resistors) + len(MIM_SIZES):
        sys.exit("kit deck printed fewer values than expected")

    print("res_high_po at tt 27 C, fitted as R = Rsq L/W + Rheads over drawn L and W")
    for width in RES_WIDTHS:
        lengths = [length for _, w, length in resistors if w == width]
        ohms = [values[("r", index)] for index, w, _ in resistors if w == width]
        slope, intercept = np.polyfit(lengths, ohms, 1)
        print(f"  w {width:g} um: {slope * width:.1f} ohm/sq, heads {intercept:.1f} ohm for both ends")

    print("cap_mim_m3_1 at tt 27 C (two-terminal model, so no bottom-plate capacitance)")
    areas, perimeters, farads = [], [], []
    for index, (width, length) in enumerate(MIM_SIZES, 1):
        farad = values[("c", index)]
        areas.append(width * length)
        perimeters.append(2 * (width + length))
        farads.append(farad)
        print(f"  {width:g} x {length:g} um: {farad * 1e15:.2f} fF, {farad * 1e15 / (width * length):.3f} fF/um^2 drawn")
    fit = np.linalg.lstsq(np.column_stack([areas, perimeters, np.ones(len(areas))]), farads, rcond=None)[0]
    print(f"  fit: {fit[0] * 1e15:.3f} fF/um^2 + {fit[1] * 1e15:.3f} fF/um of perimeter")


# LOOKUP
def lookup(out, device, length, vsb, corner, target):
    path = Path(out) / f"{table_name(device, length, vsb, corner)}.csv"
    if not path.exists():
        sys.exit(f"{path} not found, run the sweep first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    table = {key: np.array([float(row[key]) for row in rows]) for key in COLUMNS}

    # Interpolate on the strong-inversion branch only. The pfet curve has a second
    # gm/ID hump near threshold, so the branch starts after the last rise.
    rising = np.nonzero(np.diff(table["gm_id"]) > 0)[0]
    peak = int(rising[-1]) + 1 if rising.size else 0
    gm_id = table["gm_id"][peak:][::-1]
    if not gm_id[0] <= target <= gm_id[-1]:
        sys.exit(f"gm/ID {target:g} outside {gm_id[0]:.2f} to {gm_id[-1]:.2f} in {path.name}")

    def at(key):
        return float(np.interp(target, gm_id, table[key][peak:][::-1]))

    print(f"{path.name} at gm/ID {target:g}: id {at('id_per_um') * 1e6:.3f} uA/um, "
          f"ft {at('ft') / 1e9:.2f} GHz, vgs {at('vgs'):.3f} V, vdsat {at('vdsat'):.3f} V")


# MAIN
def main():
    parser = argparse.ArgumentParser(description="gm/ID tables for the SKY130 1.8 V MOS devices")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--kit", action="store_true", help="print res_high_po and cap_mim_m3_1 figures")
    parser.add_argument("--lookup", choices=("nfet", "pfet"))
    parser.add_argument("--l", type=float, default=0.15)
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--gmid", type=float, default=15.0)
    parser.add_argument("--corner", choices=tuple(CORNERS), default="tt_27")
    args = parser.parse_args()

    if args.lookup:
        lookup(args.out, args.lookup, args.l, args.vsb, args.corner, args.gmid)
        return
    if args.kit:
        sweep_kit(args.out)
        return

    jobs = [(device, corner) for device in ("nfet", "pfet") for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda job: sweep_mos(args.out, *job), jobs))
    for written in results:
        for line in written:
            print(line)


if __name__ == "__main__":
    main()
