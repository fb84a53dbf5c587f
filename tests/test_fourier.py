import numpy as np
import pytest

from lomtide import MeasurementError
from lomtide.fourier import fundamental_amplitude

F0 = 2.45e9


def tone(seed=7):
    """1.7 V at F0 over a DC offset and a second harmonic, on uneven steps."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, 8000) / (200 * F0)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = 2 * np.pi * F0 * time
    signal = 0.3 + 1.7 * np.sin(phase + 0.4) + 0.5 * np.sin(2 * phase + 1.0)
    return time, signal


def test_amplitude_of_a_known_tone():
    time, signal = tone()
    amplitude = fundamental_amplitude(time, signal, F0, 3.3 / F0, 20)
    assert amplitude == pytest.approx(1.7, rel=1e-3)


@pytest.mark.parametrize("start, cycles", [(-1 / F0, 10), (30 / F0, 20)], ids=["before", "past the end"])
def test_window_outside_the_data(start, cycles):
    time, signal = tone()
    with pytest.raises(MeasurementError):
        fundamental_amplitude(time, signal, F0, start, cycles)
