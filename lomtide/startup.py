import numpy as np

from lomtide import MeasurementError

SETTLE_BAND = 0.02  # fraction of the final value
FINAL_SPAN = 1e-6  # s, averaged at the end of a window


def _check_window(time, start, end):
    slack = 1e-6 * (end - start)
    if end <= start or start < time[0] - slack or end > time[-1] + slack:
        raise MeasurementError(
            f"window {start:g} to {end:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)"
        )


def time_average(time, signal, start, end):
    """Time-weighted (trapezoidal) average of a piecewise-linear signal from start to end."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    _check_window(time, start, end)

    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / (end - start)


def final_value(time, signal, start, end):
    """Average over the last FINAL_SPAN of the window."""
    if end - start < FINAL_SPAN:
        raise MeasurementError(f"window {start:g} to {end:g} s is shorter than {FINAL_SPAN:g} s")
    return time_average(time, signal, end - FINAL_SPAN, end)


def settle_time(time, signal, start, end):
    """Time from start to the last sample in the window outside the band around the final value.

    Returns 0 if the signal never leaves the band.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    _check_window(time, start, end)
    final = final_value(time, signal, start, end)

    inside = (time >= start) & (time <= end)
    outside = np.abs(signal[inside] - final) > SETTLE_BAND * abs(final)
    if not np.any(outside):
        return 0.0
    return time[inside][outside][-1] - start
