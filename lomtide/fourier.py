import numpy as np

from lomtide import MeasurementError

POINTS_PER_CYCLE = 64


def fundamental_phasor(time, signal, frequency, start, cycles, points_per_cycle=POINTS_PER_CYCLE):
    """Complex peak amplitude of the component at frequency over a whole number of cycles from start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if cycles < 1 or int(cycles) != cycles:
        raise MeasurementError(f"cycles must be a whole number, not {cycles}")
    cycles = int(cycles)
    end = start + cycles / frequency
    if start < time[0] or end > time[-1]:
        raise MeasurementError(
            f"window {start:g} to {end:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)"
        )

    # uniform resampling, end point left out so the window holds whole cycles
    count = cycles * points_per_cycle
    uniform = start + np.arange(count) / (points_per_cycle * frequency)
    samples = np.interp(uniform, time, signal)

    phasor = np.exp(-2j * np.pi * frequency * (uniform - start))
    return 2 * np.sum(samples * phasor) / count


def fundamental_amplitude(time, signal, frequency, start, cycles, points_per_cycle=POINTS_PER_CYCLE):
    """Peak amplitude of the component at frequency over a whole number of cycles from start."""
    return np.abs(fundamental_phasor(time, signal, frequency, start, cycles, points_per_cycle))
