import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from lomtide.noise import BOLTZMANN, noise_figure_db

NOISE_DECK = ROOT / "benches" / "noise.sp"
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\S*cells/lomtide\.spice", re.IGNORECASE)


def test_source_noise_alone_gives_3db():
    inoise = np.sqrt(4 * BOLTZMANN * 290 * 50)
    assert noise_figure_db(inoise) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_6db_pad_through_noise_deck(tmp_path):
    # The pad's resistors sit at 290 K, so its noise figure equals its loss
    body = [line for line in NOISE_DECK.read_text().splitlines()[1:] if not CELL_INCLUDE.match(line)]
    header = ["6 dB pad through the noise deck", ".temp 16.85", ".param vdd=1.8", f".include {CASES / 'pad_6db.spice'}"]
    (tmp_path / "pad.sp").write_text("\n".join(header + body) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    with open(tmp_path / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT, check=True)

    post = subprocess.run(
        [sys.executable, "-m", "lomtide.post", "noise"],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert post.returncode == 0, post.stderr
    figures = dict(line.split(" = ") for line in post.stdout.splitlines())
    assert float(figures["hg_nf_db"]) == pytest.approx(6.02, abs=0.05)
