import numpy as np
import pytest

from lomtide import MeasurementError
from lomtide.results import check_log, read_wrdata


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# WRDATA READER

def test_wrdata_repeated_scale(tmp_path):
    path = write(tmp_path, "two.txt", " 1e9 0.5 1e9 -2\n 2e9 0.25 2e9 -3\n")
    scale, first, second = read_wrdata(path, 2)
    assert np.array_equal(scale, [1e9, 2e9])
    assert np.array_equal(first, [0.5, 0.25])
    assert np.array_equal(second, [-2, -3])


@pytest.mark.parametrize(
    "text",
    [
        "",
        " 1e9 0.5\n 2e9 0.x25\n",
        " 1e9 0.5\n 2e9 nan\n",
        " 1e9 0.5\n 2e9 inf\n",
        " 1e9 0.5\n 2e9\n",
        " 2e9 0.5\n 1e9 0.25\n",
        " 1e9 0.5\n 1e9 0.25\n",
    ],
    ids=["empty", "token", "nan", "inf", "ragged", "decreasing", "repeated"],
)
def test_wrdata_garbled(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path, "bad.txt", text), 1)


def test_wrdata_scale_columns_disagree(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path, "bad.txt", " 1 0.5 1 2\n 2 0.5 3 2\n"), 2)


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", 1)


# LOG CHECK

def test_log_clean(cases):
    check_log(cases / "clean_noise.log", need_sparse=True)


def test_log_transient_op_fallback(cases, tmp_path):
    with pytest.raises(MeasurementError, match="transient operating-point"):
        check_log(cases / "transient_op_fallback.log")

    # the same log passes once the fallback lines are gone
    lines = (cases / "transient_op_fallback.log").read_text().splitlines()
    kept = [line for line in lines if "stepping" not in line and "Transient op" not in line]
    check_log(write(tmp_path, "run.log", "\n".join(kept)))


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(rfout)",
        "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"x\"",
        "run simulation(s) aborted",
    ],
)
def test_log_error_lines(cases, tmp_path, line):
    text = (cases / "clean_noise.log").read_text() + line + "\n"
    with pytest.raises(MeasurementError, match="ngspice error"):
        check_log(write(tmp_path, "run.log", text))


def test_log_needs_sparse(cases, tmp_path):
    text = (cases / "clean_noise.log").read_text().replace("Using SPARSE", "Using KLU")
    path = write(tmp_path, "run.log", text)
    check_log(path)
    with pytest.raises(MeasurementError, match="SPARSE"):
        check_log(path, need_sparse=True)


def test_log_missing(tmp_path):
    with pytest.raises(MeasurementError):
        check_log(tmp_path / "run.log")
