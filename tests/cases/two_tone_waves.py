# Stepped two-tone waves through a known cubic, in the layout of the two_tone bench's wrdata files
import numpy as np

from lomtide.iip3 import TONES
from lomtide.post import TWO_TONE_DWELL, TWO_TONE_LEVELS

STEP = 50e-12  # s, coarser than the deck's 25 ps
RAMP = 1e-9  # s, edge of each level step
RESISTANCE = 50.0  # ohm

# first level and step in dBm per tone, as in the deck
FIRST_LEVEL = {"hg": -54.0, "lg": -27.0}
LEVEL_STEP = {"hg": 4.0, "lg": 3.0}

# y = a1 x + a3 x^3 of the incident wave, IIP3 -5 dBm in high gain and +15 dBm in low gain
CUBIC = {"hg": (10.0, -421.6), "lg": (0.5, -0.2108)}
NODE_A_GAIN = 1.2  # node A over the incident wave


def known_iip3_dbm(mode):
    a1, a3 = CUBIC[mode]
    amplitude = np.sqrt(4 / 3 * abs(a1 / a3))
    return float(10 * np.log10(amplitude**2 / (2 * RESISTANCE) / 1e-3))


def incident_peak(power_dbm):
    return np.sqrt(2 * RESISTANCE * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def staircase(time, mode):
    levels = incident_peak(FIRST_LEVEL[mode] + LEVEL_STEP[mode] * np.arange(TWO_TONE_LEVELS))
    corners = [0.0]
    values = [0.0]
    for index, level in enumerate(levels):
        corners += [index * TWO_TONE_DWELL + RAMP, (index + 1) * TWO_TONE_DWELL]
        values += [level, level]
    return np.interp(time, corners, values)


def waves(mode, node_a_gain=NODE_A_GAIN):
    time = np.arange(round(TWO_TONE_LEVELS * TWO_TONE_DWELL / STEP) + 1) * STEP
    amplitude = staircase(time, mode)
    incident = sum(amplitude * np.sin(2 * np.pi * tone * time) for tone in TONES)
    a1, a3 = CUBIC[mode]
    output = a1 * incident + a3 * incident**3
    return time, incident, output, node_a_gain * incident


def write_waves(folder, node_a_gain=NODE_A_GAIN):
    for mode in ("hg", "lg"):
        time, incident, output, node_a = waves(mode, node_a_gain)
        columns = np.column_stack([time, incident, time, output, time, node_a])
        np.savetxt(folder / f"two_tone_{mode}_wave.txt", columns, fmt="%.10e")
