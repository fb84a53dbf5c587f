import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from lomtide import MeasurementError

spec = importlib.util.spec_from_file_location("fit", ROOT / "model" / "fit.py")
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)

FREQUENCY = np.linspace(2.2e9, 2.7e9, 51)


def test_input_fit_recovers_series_rlc():
    zin = fit.series_rlc(FREQUENCY, 48.0, 4.1e-9, 1.05e-12)
    shunt = 1 / (1 / zin + fit.pad_admittance(FREQUENCY))
    s11 = (shunt - fit.Z0) / (shunt + fit.Z0)
    (rin, lin, cin), _ = fit.fit_input(FREQUENCY, s11)
    assert rin == pytest.approx(48.0, rel=1e-4)
    assert lin == pytest.approx(4.1e-9, rel=1e-4)
    assert cin == pytest.approx(1.05e-12, rel=1e-4)


def test_output_fit_recovers_r_parallel_c():
    admittance = 1 / 43.0 + 1j * fit.omega(FREQUENCY) * (0.25e-12 + fit.PAD)
    zout = 1 / admittance
    rout, cout = fit.fit_output(FREQUENCY, (zout - fit.Z0) / (zout + fit.Z0))
    assert rout == pytest.approx(43.0, rel=1e-6)
    assert cout == pytest.approx(0.25e-12, rel=1e-6)


def test_transfer_fit_recovers_band_pass():
    known = fit.ModeModel(
        rin=50, lin=4e-9, cin=1.1e-12, gain=27, f0=2.26e9, q=1.9, a3=0, xlim=1, rout=43, cout=0.25e-12,
        vnoise=0, inoise=0,
    )
    partial = {name: getattr(known, name) for name in ("rin", "lin", "cin", "rout", "cout", "a3", "xlim", "vnoise", "inoise")}
    gain, f0, q, _ = fit.fit_transfer(FREQUENCY, fit.model_s21(FREQUENCY, known), partial)
    assert gain == pytest.approx(27, rel=1e-4)
    assert f0 == pytest.approx(2.26e9, rel=1e-5)
    assert q == pytest.approx(1.9, rel=1e-4)


def stepped(port, gain):
    """Rows as tone_levels writes them, from a complex gain."""
    return np.column_stack([np.arange(len(port)), 2 * port, port, np.abs(gain) * port, np.angle(gain)])


def test_cubic_fit_recovers_a3_of_either_sign():
    port = 0.02 * 10 ** (np.arange(0, 24, 3) / 20)
    for a3 in (-2.0, 1.5):
        gain = 0.7 * fit.describing_gain(port, a3, fit.input_limit(a3, 0.49))
        levels = stepped(port, gain)
        fitted, limit, rms, top = fit.fit_nonlinearity(levels, 0.49)
        assert fitted == pytest.approx(a3, rel=1e-3)
        assert limit == pytest.approx(fit.input_limit(a3, 0.49), rel=1e-3)
        assert rms < 1e-6
        assert top == len(port) - 1


def test_cubic_fit_drops_levels_the_cubic_misses():
    port = 0.02 * 10 ** (np.arange(0, 24, 3) / 20)
    gain = fit.describing_gain(port, 1.5, 0.49)
    gain[-2:] *= 10 ** (-np.array([0.3, 1.2]) / 20)
    fitted, limit, _, top = fit.fit_nonlinearity(stepped(port, gain), 0.49)
    assert fitted == pytest.approx(1.5, rel=1e-3)
    assert limit < 0.49
    assert top == len(port) - 3


def test_cubic_fit_takes_the_magnitude_of_a_complex_a3():
    # gain up and phase moving, as in low gain: IM3 follows |a3|, not its real part
    port = 0.02 * 10 ** (np.arange(0, 24, 3) / 20)
    a3 = complex(1.4, 5.0)
    gain = 0.3 * np.exp(0.4j) * fit.describing_gain(port, a3, 0.49)
    fitted, *_ = fit.fit_nonlinearity(stepped(port, gain), 0.49)
    assert fitted == pytest.approx(abs(a3), rel=1e-3)


def test_describing_gain_of_a_small_cubic():
    amplitude = np.array([0.01])
    assert fit.describing_gain(amplitude, -3.0, 1.0)[0] == pytest.approx(1 - 0.75 * 3.0 * 1e-4, rel=1e-9)


def test_noise_fit_recovers_the_pair():
    rin, lin, cin = 50.0, 4e-9, 1.05e-12
    zin = fit.series_rlc(FREQUENCY[20:31], rin, lin, cin)
    density = fit.Z0**2 * (3e-22 + 2e-18 / np.abs(zin) ** 2)
    vnoise, inoise = fit.fit_noise(FREQUENCY[20:31], np.sqrt(density), rin, lin, cin)
    assert vnoise == pytest.approx(2e-18, rel=1e-6)
    assert inoise == pytest.approx(3e-22, rel=1e-6)


def test_clip_voltage_interpolates_the_crossing(tmp_path):
    voltage = np.linspace(-0.8, 0.0, 161)
    drain = 1e-5 * np.exp((-voltage - 0.5) / 0.04)
    rows = [f"{v:.6e} {d:.6e} {v:.6e} 0 {v:.6e} 0" for v, d in zip(voltage, drain)]
    (tmp_path / "clip.txt").write_text("\n".join(rows) + "\n")
    assert fit.clip_voltage(tmp_path) == pytest.approx(0.5, abs=1e-3)


def test_clip_voltage_fails_without_a_crossing(tmp_path):
    voltage = np.linspace(-0.8, 0.0, 161)
    rows = [f"{v:.6e} 1e-9 {v:.6e} 0 {v:.6e} 0" for v in voltage]
    (tmp_path / "clip.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        fit.clip_voltage(tmp_path)


def test_the_fit_needs_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert fit.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
