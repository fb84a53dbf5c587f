import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lomtide import MeasurementError
from lomtide.fourier import fundamental_amplitude
from lomtide.noise import noise_figure_db
from lomtide.results import check_log, read_wrdata
from lomtide.sparam import (
    check_port_order,
    delta_magnitude,
    magnitude_db,
    read_touchstone,
    rollett_k,
)
from lomtide.startup import FINAL_SPAN, final_value, settle_time, time_average
from lomtide.worst import pick_worst, select_band, value_at

# BANDS
F0 = 2.45e9  # Hz
BAND_LOW, BAND_HIGH = 2.4e9, 2.5e9
SWEEP_LOW, SWEEP_HIGH = 0.1e9, 10e9

# STARTUP
# The cold-start window outlasts the 5 us start-up row and its 1 us final average, and each mode-step
# window three times its 1 us row, so a slow approach still shows as late.
T_STEP1 = 6.5e-6  # s, mode step
T_STEP2 = 9.5e-6  # s, step back
T_END = 12.5e-6

# TRAN
TONE_CYCLES = 200
TONE_WINDOWS = {  # figure: start of its window, s
    "hg_gain_db": 2.0e-6,  # HG, -40 dBm
    "lg_gain_db": 3.4e-6,  # LG, -40 dBm
    "lg_gain_m12dbm_db": 3.6e-6,  # LG, -12 dBm
}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder missing")
    return folder


def sparam(folder):
    check_log(folder / "run.log")
    figures = {}
    for mode in ("hg", "lg"):
        network = read_touchstone(folder / f"{mode}.s2p")
        check_port_order(network)
        frequency = network.f

        # band rows
        s21 = magnitude_db(network, 2, 1)
        band, s21_band = select_band(frequency, s21, BAND_LOW, BAND_HIGH)
        figures[f"{mode}_s21_min_db"] = pick_worst(s21_band, band, "min")[0]
        figures[f"{mode}_s21_2g45_db"] = value_at(frequency, s21, F0)
        for name, output, input in (("s11", 1, 1), ("s22", 2, 2)):
            band, values = select_band(frequency, magnitude_db(network, output, input), BAND_LOW, BAND_HIGH)
            figures[f"{mode}_{name}_max_db"] = pick_worst(values, band, "max")[0]
        if mode == "hg":
            figures["hg_s21_ripple_db"] = np.max(s21_band) - np.min(s21_band)

        # stability over the whole sweep
        sweep, k = select_band(frequency, rollett_k(network), SWEEP_LOW, SWEEP_HIGH)
        figures[f"{mode}_k_min"] = pick_worst(k, sweep, "min")[0]
        sweep, delta = select_band(frequency, delta_magnitude(network), SWEEP_LOW, SWEEP_HIGH)
        figures[f"{mode}_delta_max"] = pick_worst(delta, sweep, "max")[0]
    return figures


def noise(folder):
    check_log(folder / "run.log", need_sparse=True)
    frequency, inoise = read_wrdata(folder / "hg_noise.txt", 1)
    figure = noise_figure_db(inoise)
    return {
        "hg_nf_db": value_at(frequency, figure, F0),
        "hg_nf_max_band_db": pick_worst(figure, frequency, "max")[0],
    }


def startup(folder):
    check_log(folder / "run.log")
    figures = {}
    for mode in ("hg", "lg"):
        time, current, body_source, body, rfin_current = read_wrdata(folder / f"startup_{mode}.txt", 4)
        figures[f"{mode}_idd_ma"] = 1e3 * final_value(time, current, 0.0, T_STEP1)
        figures[f"{mode}_settle_us"] = 1e6 * settle_time(time, current, 0.0, T_STEP1)
        figures[f"{mode}_vbody_v"] = time_average(time, body, T_STEP1 - FINAL_SPAN, T_STEP1)
        figures[f"{mode}_step_settle_us"] = 1e6 * settle_time(time, current, T_STEP1, T_STEP2)
        figures[f"{mode}_back_settle_us"] = 1e6 * settle_time(time, current, T_STEP2, T_END)

        whole = time <= T_END
        figures[f"{mode}_vbs_max_v"] = pick_worst(body_source[whole], time[whole], "max")[0]

        # RFIN is held at 0.9 V through 50 ohm: no DC may flow into it in either mode
        rfin_dc = [abs(final_value(time, rfin_current, 0.0, end)) for end in (T_STEP1, T_STEP2, T_END)]
        figures[f"{mode}_rfin_dc_na"] = 1e9 * max(rfin_dc)
    figures["vbs_max_v"] = max(figures["hg_vbs_max_v"], figures["lg_vbs_max_v"])
    return figures


def startup_open(folder):
    check_log(folder / "run.log")
    time, current, pin = read_wrdata(folder / "startup_open.txt", 2)
    return {
        "open_idd_ma": 1e3 * final_value(time, current, 0.0, T_STEP1),
        "open_settle_us": 1e6 * settle_time(time, current, 0.0, T_STEP1),
        "open_pin_v": time_average(time, pin, T_STEP1 - FINAL_SPAN, T_STEP1),
    }


def tran(folder):
    check_log(folder / "run.log")
    time, incident, output, gate = read_wrdata(folder / "tran.txt", 3)
    figures = {}
    gate_gain = {}
    for name, start in TONE_WINDOWS.items():
        output_amplitude = fundamental_amplitude(time, output, F0, start, TONE_CYCLES)
        incident_amplitude = fundamental_amplitude(time, incident, F0, start, TONE_CYCLES)
        figures[name] = 20 * np.log10(output_amplitude / incident_amplitude)
        gate_gain[name] = fundamental_amplitude(time, gate, F0, start, TONE_CYCLES) / incident_amplitude
    figures["lg_compression_db"] = figures["lg_gain_db"] - figures["lg_gain_m12dbm_db"]

    # M1's gate swing at equal input power, high gain over low gain
    figures["lg_gate_cut_db"] = 20 * np.log10(gate_gain["hg_gain_db"] / gate_gain["lg_gain_db"])
    return figures


BENCHES = {"sparam": sparam, "noise": noise, "startup": startup, "startup_open": startup_open, "tran": tran}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomtide.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args(arguments).bench
    try:
        figures = BENCHES[bench](run_folder())
    except (MeasurementError, OSError, ValueError) as error:
        print(f"lomtide.post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"lomtide.post {bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
