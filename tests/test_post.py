import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT


def post(bench, folder):
    return subprocess.run(
        [sys.executable, "-m", "lomtide.post", bench],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
    )


@pytest.fixture
def sparam_run(tmp_path):
    shutil.copy(CASES / "clean_noise.log", tmp_path / "run.log")
    for mode in ("hg", "lg"):
        shutil.copy(CASES / "twoport_constant.s2p", tmp_path / f"{mode}.s2p")
    return tmp_path


@pytest.fixture
def noise_run(tmp_path):
    shutil.copy(CASES / "clean_noise.log", tmp_path / "run.log")
    (tmp_path / "hg_noise.txt").write_text(" 2.40e9 1.0e-9\n 2.45e9 1.2e-9\n 2.50e9 1.5e-9\n")
    return tmp_path


def test_sparam_figures(sparam_run):
    result = post("sparam", sparam_run)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["hg_k_min"] == pytest.approx(1.1875, rel=1e-5)
    assert figures["lg_delta_max"] == pytest.approx(0.6, rel=1e-5)
    assert figures["hg_s21_2g45_db"] == pytest.approx(20 * np.log10(4), abs=1e-4)
    assert figures["hg_s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-4)
    assert figures["hg_s21_ripple_db"] == pytest.approx(0, abs=1e-6)


def test_noise_figures(noise_run):
    result = post("noise", noise_run)
    assert result.returncode == 0, result.stderr
    assert "hg_nf_db = " in result.stdout and "hg_nf_max_band_db = " in result.stdout


@pytest.mark.parametrize("name", ["hg.s2p", "lg.s2p", "run.log"])
def test_sparam_missing_file(sparam_run, name):
    (sparam_run / name).unlink()
    result = post("sparam", sparam_run)
    assert result.returncode != 0 and result.stderr


def test_sparam_garbled_file(sparam_run):
    path = sparam_run / "lg.s2p"
    path.write_text(path.read_text().replace("0.4 0.0\n", "0.4\n", 1))
    result = post("sparam", sparam_run)
    assert result.returncode != 0 and result.stderr


def test_noise_missing_file(noise_run):
    (noise_run / "hg_noise.txt").unlink()
    result = post("noise", noise_run)
    assert result.returncode != 0 and result.stderr


@pytest.mark.parametrize("text", ["", " 2.40e9 1.0e-9\n 2.45e9 garbage\n", " 2.40e9 1.0e-9\n 2.46e9 1.2e-9\n"])
def test_noise_garbled_file(noise_run, text):
    (noise_run / "hg_noise.txt").write_text(text)
    result = post("noise", noise_run)
    assert result.returncode != 0 and result.stderr


def test_noise_transient_op_fallback(noise_run):
    shutil.copy(CASES / "transient_op_fallback.log", noise_run / "run.log")
    result = post("noise", noise_run)
    assert result.returncode != 0 and "transient operating-point" in result.stderr


@pytest.fixture
def open_start_run(tmp_path):
    """12 mA reached with a 0.3 us time constant after a 1 us ramp, the pin held at 20 mV."""
    shutil.copy(CASES / "clean_noise.log", tmp_path / "run.log")
    time = np.linspace(0.0, 6.5e-6, 6501)
    current = np.where(time < 1e-6, 0.0, 12e-3 * (1 - np.exp(-(time - 1e-6) / 0.3e-6)))
    rows = [f"{t:.6e} {i:.6e} {t:.6e} 0.02" for t, i in zip(time, current)]
    (tmp_path / "startup_open.txt").write_text("\n".join(rows) + "\n")
    return tmp_path


def test_open_start_figures(open_start_run):
    result = post("startup_open", open_start_run)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["open_idd_ma"] == pytest.approx(12.0, rel=1e-3)
    assert figures["open_settle_us"] == pytest.approx(1.0 + 0.3 * np.log(50), abs=0.01)
    assert figures["open_pin_v"] == pytest.approx(0.02, rel=1e-6)


def test_open_start_missing_file(open_start_run):
    (open_start_run / "startup_open.txt").unlink()
    result = post("startup_open", open_start_run)
    assert result.returncode != 0 and result.stderr


def test_open_start_transient_op_fallback(open_start_run):
    shutil.copy(CASES / "transient_op_fallback.log", open_start_run / "run.log")
    result = post("startup_open", open_start_run)
    assert result.returncode != 0 and "transient operating-point" in result.stderr
