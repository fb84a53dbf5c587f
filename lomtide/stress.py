import os
import re
import subprocess
import sys
from pathlib import Path

from lomtide import MeasurementError
from lomtide.results import check_log, print_figures
from layout.measure import LayoutError, stressed_netlists

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "gds" / "lna_core.gds"
SCHEMATICS = [ROOT / "cells" / name for name in ("lna_core.spice", "lna_stage1.spice", "lna_stage2.spice", "lna_bias.spice")]
VERSIONS = {"lod": "_lod", "plain": "_plain"}

# the bias block's output legs, by the currents they set
OUTPUTS = {
    "ib1": ["xib1_lg", "xib1_hg"],
    "ib2": ["xib2_lg", "xib2_hg"],
    "ib3": ["xib3"],
    "vcas": ["xvcas_src"],
    "vbb": ["xvbb_src"],
}
MODES = ("hg", "lg")


def core(version, suffix):
    """lna_core with the coils and loads of the core_idd bench, on its own supply and reference."""
    return f"""
VDD_{version} vdd_{version} 0 {{vdd}}
IREF_{version} vdd_{version} iref_{version} 100u
VLG_{version} logain_{version} 0 0
XLG_{version} gl_{version} g1_{version} coil lind=6n
XLS_{version} s1_{version} 0 coil lind=0.65n
XLD1_{version} vdd_{version} d1_{version} coil lind=8n
XLD2_{version} vdd_{version} p2_{version} coil lind=2n
XM6D_{version} ib3_{version} ib3_{version} 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCORE_{version} g1_{version} s1_{version} d1_{version} p2_{version} d2_{version} pw1_{version} ib3_{version} iref_{version} logain_{version} lgen_{version} hgen_{version} vdd_{version} 0 lna_core{suffix}
"""


def device_sum(netlist, version, block, instance):
    """ngspice's sum of drain currents over every group of one schematic MOS."""
    pattern = re.compile(rf"^{re.escape(instance)}_(\d+) ", re.IGNORECASE)
    groups = [match.group(1) for line in netlist.splitlines() if (match := pattern.match(line))]
    if not groups:
        raise MeasurementError(f"{block}/{instance}: not in the {version} netlist")
    kind = "nfet" if "nfet_01v8" in next(line for line in netlist.splitlines() if pattern.match(line)) else "pfet"
    return " + ".join(f"abs(@m.xcore_{version}.{block}.{instance}_{group}.msky130_fd_pr__{kind}_01v8[id])"
                      for group in groups)


def deck(netlists, header, cells):
    lines = ["* Lomtide lna_core with and without the drawn stress terms", f".include {header}", f".include {cells}"]
    for version, suffix in VERSIONS.items():
        lines.append(netlists[suffix])
        lines.append(core(version, suffix))
    lines += [".control", "set num_threads=1"]
    for mode in MODES:
        if mode == "lg":
            lines += [f"alter VLG_{version} dc = {{vdd}}".replace("{vdd}", os.environ["SIGNOFF_VDD"]) for version in VERSIONS]
        lines.append("op")
        for version, suffix in VERSIONS.items():
            netlist = netlists[suffix]
            lines.append(f"let {mode}_m1_{version} = {device_sum(netlist, version, 'xs1', 'XM1')}")
            lines.append(f"let {mode}_m3_{version} = {device_sum(netlist, version, 'xs2', 'XM3')}")
            for output, legs in OUTPUTS.items():
                total = " + ".join(device_sum(netlist, version, "xb", leg) for leg in legs)
                lines.append(f"let {mode}_{output}_{version} = {total}")
            for name in ["m1", "m3", *OUTPUTS]:
                lines.append(f'echo "value {mode}_{name}_{version} = ${mode}_{name}_{version}"'.replace(
                    f"${mode}", f"$&{mode}"))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_values(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("value "):
            name, _, number = line[len("value "):].partition(" = ")
            try:
                values[name.strip()] = float(number)
            except ValueError:
                raise MeasurementError(f"{log}: not a number in {line!r}") from None
    return values


def figures(values):
    """Each current in mA or uA with the stress terms, its change in percent, and the worst changes."""
    result = {}
    worst = {"m1": 0.0, "m3": 0.0, "bias": 0.0}
    for mode in MODES:
        for name in ["m1", "m3", *OUTPUTS]:
            try:
                stressed, plain = values[f"{mode}_{name}_lod"], values[f"{mode}_{name}_plain"]
            except KeyError as missing:
                raise MeasurementError(f"no value {missing} in the ngspice log") from None
            if plain <= 0:
                raise MeasurementError(f"{mode} {name}: no current without the stress terms")
            change = 100 * abs(stressed / plain - 1)
            unit, scale = ("ma", 1e3) if name in ("m1", "m3") else ("ua", 1e6)
            result[f"{mode}_{name}_{unit}"] = stressed * scale
            result[f"{mode}_{name}_plain_{unit}"] = plain * scale
            result[f"{mode}_{name}_change_pct"] = change
            key = name if name in worst else "bias"
            worst[key] = max(worst[key], change)
    for key, value in worst.items():
        result[f"{key}_change_pct"] = value
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        print(f"lomtide.stress: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        netlists = stressed_netlists(LAYOUT, SCHEMATICS, *VERSIONS.values())
        for suffix, text in netlists.items():
            (folder / f"lna_core{suffix}.spice").write_text(
                f"* lna_core{suffix}: written by python3 -m lomtide.stress from the schematic and {LAYOUT.name}\n" + text)
        run_deck = folder / "stress.sp"
        run_deck.write_text(deck(netlists, header, cells).replace("{vdd}", os.environ["SIGNOFF_VDD"]))
        log = folder / "stress.log"
        with open(log, "w") as output:
            run = subprocess.run(["ngspice", "-b", str(run_deck)], stdout=output, stderr=subprocess.STDOUT,
                                 cwd=folder, timeout=600)
        if run.returncode != 0:
            raise MeasurementError(f"ngspice exited with {run.returncode}, see {log}")
        check_log(log)
        return print_figures(figures(read_values(log)), "lomtide.stress")
    except (LayoutError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"lomtide.stress: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
