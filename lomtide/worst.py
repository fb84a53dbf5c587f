import numpy as np

from lomtide import MeasurementError


def pick_worst(values, places, row):
    """Return the worst value and its place: the lowest for a "min" row, the highest for "max"."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or len(values) != len(places):
        raise MeasurementError("worst-case pick needs one place for every value, and at least one")
    if row == "min":
        index = int(np.argmin(values))
    elif row == "max":
        index = int(np.argmax(values))
    else:
        raise ValueError(f"row must be 'min' or 'max', not {row!r}")
    return values[index], places[index]


def select_band(frequencies, values, low, high):
    """Return the frequencies and values from low to high, both ends included."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values)
    inside = (frequencies >= low) & (frequencies <= high)
    if not np.any(inside):
        raise MeasurementError(f"no point between {low:g} and {high:g} Hz")
    return frequencies[inside], values[inside]


def value_at(frequencies, values, frequency, tolerance=1e3):
    """Return the value at a swept point, which must lie within tolerance (Hz) of frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > tolerance:
        raise MeasurementError(f"{frequency:g} Hz is not a point of the sweep")
    return np.asarray(values)[index]
