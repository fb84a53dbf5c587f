import math
import re
from pathlib import Path

from lomtide import MeasurementError

# BUDGET GROUPS
GROUPS = (
    "lg_coil",
    "ls_coil",
    "rg",
    "attenuator_switches",
    "attenuator_resistors",
    "m1",
    "m2_cascode",
    "stage1_other",
    "stage2",
    "bias",
    "buffer",
)

# TOP LEVEL
TOP_GROUPS = {
    "xlg": "lg_coil",
    "xls": "ls_coil",
    "xrg": "rg",
    "xmbp": "attenuator_switches",
    "xmsh": "attenuator_switches",
    "xrser": "attenuator_resistors",
    "xrsh": "attenuator_resistors",
    "xrdc": "attenuator_resistors",
    "xrgbp": "attenuator_resistors",
    "xld1": "stage1_other",
    "xld2": "stage2",
    "xbuf": "buffer",
    "dpw1": "stage1_other",
}
DUT = "xdut"
CORE = "xcore"

# EXTRACTED CORE
STAGE1_PORTS = {"g1", "s1", "d1", "pw1"}
STAGE2_PORTS = {"d2", "p2"}
CASCODE_GATE = "xs1_vc2"  # M2's gate as Magic names it

# NOISE PLOT NAMES
CONTRIBUTION = re.compile(r"onoise[._][a-z]\.(?P<path>.+)")
GENERATOR = re.compile(r"(?P<device>.+)[._][0-9a-z]+")


def read_named_row(path):
    """Names and values of a one-row wrdata file written with wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasurementError(f"{path}: {len(lines)} lines, expected a name line and one row")
    names = lines[0].split()
    tokens = lines[1].split()
    if len(names) != len(tokens):
        raise MeasurementError(f"{path}: {len(names)} names for {len(tokens)} values")
    values = {}
    for name, token in zip(names, tokens):
        try:
            value = float(token)
        except ValueError:
            raise MeasurementError(f"{path}: not a number for {name}: {token!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: NaN or infinite value for {name}")
        if name in values and values[name] != value:
            raise MeasurementError(f"{path}: {name} given twice with different values")
        values[name] = value
    return values


def device_densities(values):
    """Each device's total output noise density (V/sqrt(Hz)), keyed by instance path.

    ngspice lists a device's total and then its generators under the total's name with a suffix
    (.id, .rg, _thermal, ...), so a name that extends another by one suffix is a generator.
    """
    contributions = {}
    for name, value in values.items():
        match = CONTRIBUTION.fullmatch(name)
        if match:
            contributions[name] = (match["path"], value)
    if not contributions:
        raise MeasurementError("no per-device noise in the noise plot (pts_per_summary missing?)")

    densities = {}
    for name, (path, value) in contributions.items():
        generator = GENERATOR.fullmatch(name)
        if generator and generator["device"] in contributions:
            continue
        if path in densities:
            raise MeasurementError(f"device {path} listed twice")
        densities[path] = value
    return densities


def flicker_square(values):
    """Sum of the squared output densities of every flicker generator (.1overf, _1overf)."""
    total = 0.0
    for name, value in values.items():
        if CONTRIBUTION.fullmatch(name) and (name.endswith(".1overf") or name.endswith("_1overf")):
            total += value**2
    return total


def read_core(path):
    """Nets of each device in lna_core of a run's cells file, keyed by lower-case instance name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")

    # join continuation lines
    cards = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line)

    devices = {}
    inside = False
    for card in cards:
        tokens = card.lower().split()
        if tokens[0] == ".subckt" and tokens[1] == "lna_core":
            inside = True
        elif tokens[0] == ".ends" and inside:
            return devices
        elif inside:
            nets = [token for token in tokens[1:] if "=" not in token]
            if tokens[0].startswith("x"):
                nets = nets[:-1]  # subcircuit name last
            devices[tokens[0]] = nets
    raise MeasurementError(f"{path}: no complete lna_core subcircuit")


def is_m1_finger(nets):
    """M1's fingers: gate on the core's G1 port and S1 on one side (Magic swaps drain and source)."""
    return len(nets) == 4 and nets[1] == "g1" and "s1" in (nets[0], nets[2])


def is_m2_finger(nets):
    return len(nets) == 4 and nets[1] == CASCODE_GATE and {nets[0], nets[2]} == {"d1", "xs1_s2"}


def core_group(nets):
    """Group of an extracted core device other than M1.

    Magic names inner nets after the schematic's instance (xs1_, xs2_, xb_), so a device is placed
    by the nets it touches, and one with only port nets by the stage that owns the port.
    """
    if any(net.startswith("xs2_") or net in STAGE2_PORTS for net in nets):
        return "stage2"
    if any(net.startswith("xs1_") or net in STAGE1_PORTS for net in nets):
        return "stage1_other"
    return "bias"


def group_devices(densities, core):
    """Sum of squared densities by group, and the counts of M1's and M2's fingers in the noise plot."""
    squares = dict.fromkeys(GROUPS, 0.0)
    fingers = {"m1": 0, "m2_cascode": 0}
    for path, density in densities.items():
        parts = path.split(".")
        if len(parts) < 2 or parts[0] != DUT or (len(parts) == 2 and parts[1] not in TOP_GROUPS):
            raise MeasurementError(f"noise from {path}, outside the amplifier (RS and RL are noiseless)")
        if parts[1] == CORE:
            nets = core.get(parts[2])
            if nets is None:
                raise MeasurementError(f"noise from {path}, which the core netlist does not hold")
            if is_m1_finger(nets):
                group = "m1"
            elif is_m2_finger(nets):
                group = "m2_cascode"
            else:
                group = core_group(nets)
        elif parts[1] in TOP_GROUPS:
            group = TOP_GROUPS[parts[1]]
        else:
            raise MeasurementError(f"noise from {path}, which no group of the budget holds")
        squares[group] += density**2
        if group in fingers:
            fingers[group] += 1
    if fingers["m1"] == 0:
        raise MeasurementError("no device with its gate on G1 and S1 on one side: is the core extracted?")
    if fingers["m2_cascode"] == 0:
        raise MeasurementError(f"no device with its gate on {CASCODE_GATE} between D1 and M1's drain")
    return squares, fingers


def budget_table(factors, total):
    """Rows of noise_budget.txt: each group's part of F - 1 and its share in percent."""
    rows = ["group factor share_pct"]
    for group in GROUPS:
        rows.append(f"{group} {factors[group]:.5f} {100 * factors[group] / total:.2f}")
    whole = sum(factors.values())
    rows.append(f"sum {whole:.5f} {100 * whole / total:.2f}")
    return "\n".join(rows) + "\n"
