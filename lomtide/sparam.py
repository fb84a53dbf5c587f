import math
from pathlib import Path

import numpy as np
import skrf

from lomtide import MeasurementError

# More than this share of the sweep must show |S21| above |S12|
PORT_ORDER_SHARE = 0.5


def read_touchstone(path):
    """Load a two-port Touchstone file as written by ngspice's wrs2p."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")

    # scikit-rf reshapes a flat list of numbers, so a short row would shift
    # every later value without an error. Check each row first.
    option = None
    frequencies = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        content = line.split("!")[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            option = content.upper().split()
            continue
        tokens = content.split()
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {content!r}") from None
        if len(values) != 9:
            raise MeasurementError(f"{path}:{number}: {len(values)} values, a two-port row has 9")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: NaN or infinite value")
        frequencies.append(values[0])

    if option != ["#", "HZ", "S", "RI", "R", "50"]:
        raise MeasurementError(f"{path}: option line is not '# Hz S RI R 50'")
    if not frequencies:
        raise MeasurementError(f"{path}: no data")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"{path}: frequency is not increasing")

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf can't read it: {error}") from None
    if network.nports != 2 or len(network.f) != len(frequencies):
        raise MeasurementError(f"{path}: not a two-port of {len(frequencies)} points")
    return network


def check_port_order(network):
    """Raise if an amplifier's ports look swapped (|S12| above |S21|)."""
    s21 = np.abs(network.s[:, 1, 0])
    s12 = np.abs(network.s[:, 0, 1])
    peak = int(np.argmax(s21))
    if s21[peak] <= s12[peak]:
        raise MeasurementError(
            f"{network.name}: |S12| >= |S21| at {network.f[peak] / 1e9:.3f} GHz, ports swapped or no gain"
        )
    share = np.mean(s21 > s12)
    if share <= PORT_ORDER_SHARE:
        raise MeasurementError(
            f"{network.name}: |S21| above |S12| at only {100 * share:.0f} % of points, ports swapped or no gain"
        )


def magnitude_db(network, output, input):
    return 20 * np.log10(np.abs(network.s[:, output - 1, input - 1]))


def delta_magnitude(network):
    s = network.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def rollett_k(network):
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise MeasurementError(f"{network.name}: S12 S21 is zero, K is undefined")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta_magnitude(network) ** 2) / (2 * product)
