import math
import sys
from pathlib import Path

import numpy as np

from lomtide import MeasurementError

# Lines that mean ngspice fell back to a transient operating point. ngspice 45
# does this on its own when gmin and source stepping fail and reports it only
# in the log, so the run must be refused here.
TRANSIENT_OP_MARKERS = (
    "Transient op",
    "source stepping failed",
    "operating point could not be simulated",
)

ERROR_MARKERS = ("simulation(s) aborted", "doAnalyses", "timestep too small")


def parse_row(path, number, line):
    """The numbers of one line of a result file; path and number only name it in an error."""
    try:
        values = [float(token) for token in line.split()]
    except ValueError:
        raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}:{number}: NaN or infinite value")
    return values


def read_wrdata(path, vectors):
    """Return the scale and each vector of an ngspice wrdata file as arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.split():
            rows.append(parse_row(path, number, line))

    if not rows:
        raise MeasurementError(f"{path}: empty")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasurementError(f"{path}: rows of unequal length")
    data = np.array(rows)

    # wrdata repeats the scale before every vector, unless wr_singlescale is set
    if width == 2 * vectors:
        scale = data[:, 0]
        columns = [data[:, 2 * index + 1] for index in range(vectors)]
        if any(not np.array_equal(data[:, 2 * index], scale) for index in range(1, vectors)):
            raise MeasurementError(f"{path}: repeated scale columns disagree")
    elif width == vectors + 1:
        scale = data[:, 0]
        columns = [data[:, index + 1] for index in range(vectors)]
    else:
        raise MeasurementError(f"{path}: {width} columns, expected {2 * vectors} for {vectors} vectors")

    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale is not increasing")
    return (scale, *columns)


def check_log(path, need_sparse=False):
    """Refuse a run whose ngspice log is missing or shows a failure."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: ngspice log missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path}: ngspice log empty")

    for line in text.splitlines():
        if any(marker in line for marker in TRANSIENT_OP_MARKERS):
            raise MeasurementError(f"{path}: transient operating-point fallback: {line.strip()}")
        if line.lstrip().startswith("Error") or any(
            marker.lower() in line.lower() for marker in ERROR_MARKERS
        ):
            raise MeasurementError(f"{path}: ngspice error: {line.strip()}")

    if need_sparse and "Using SPARSE" not in text:
        raise MeasurementError(f"{path}: no 'Using SPARSE' line, .noise needs .options sparse")


def print_figures(figures, program):
    """Print each figure as "name = value", or name the first that is not finite and return 1."""
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0
