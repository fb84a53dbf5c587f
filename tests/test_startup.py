import numpy as np
import pytest

from lomtide.startup import final_value, settle_time, time_average

END = 10e-6


def approach(tau, seed=3):
    """12 mA reached from below with time constant tau, on uneven steps of about 5 ns."""
    steps = np.random.default_rng(seed).uniform(1e-9, 9e-9, 4000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < END]
    time = np.append(time, END)
    return time, 12e-3 * (1 - np.exp(-time / tau))


def test_settle_of_an_exponential():
    tau = 0.4e-6
    time, current = approach(tau)
    assert final_value(time, current, 0.0, END) == pytest.approx(12e-3, rel=1e-6)
    assert settle_time(time, current, 0.0, END) == pytest.approx(tau * np.log(50), abs=10e-9)


def test_still_moving_does_not_settle_early():
    time, current = approach(5e-6)
    assert settle_time(time, current, 0.0, END) > 8e-6


def test_average_is_time_weighted():
    # a step from 0 to 1 halfway, sampled ten times as densely before it
    time = np.concatenate((np.linspace(0, 0.5e-6, 101), np.linspace(0.5e-6 + 1e-12, 1e-6, 11)))
    signal = (time > 0.5e-6).astype(float)
    assert time_average(time, signal, 0.0, 1e-6) == pytest.approx(0.5, abs=1e-5)
