import numpy as np
import pytest

from lomtide import MeasurementError
from lomtide.sparam import check_port_order, delta_magnitude, read_touchstone, rollett_k


def swap_ports(source, target):
    """Write source with ports 1 and 2 exchanged."""
    lines = []
    for line in source.read_text().splitlines():
        tokens = line.split()
        if tokens and not line.lstrip().startswith(("!", "#")):
            frequency, s11, s21, s12, s22 = tokens[0], tokens[1:3], tokens[3:5], tokens[5:7], tokens[7:9]
            tokens = [frequency, *s22, *s12, *s21, *s11]
            line = " ".join(tokens)
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


def test_known_k_and_delta(cases):
    network = read_touchstone(cases / "twoport_constant.s2p")
    assert np.allclose(rollett_k(network), 1.1875, rtol=1e-9)
    assert np.allclose(delta_magnitude(network), 0.6, rtol=1e-9)

    # scikit-rf's own stability factor is the same equation
    assert np.allclose(network.stability, 1.1875, rtol=1e-9)


def test_port_order(cases, tmp_path):
    check_port_order(read_touchstone(cases / "twoport_constant.s2p"))

    swapped = read_touchstone(swap_ports(cases / "twoport_constant.s2p", tmp_path / "swapped.s2p"))
    with pytest.raises(MeasurementError, match="swapped"):
        check_port_order(swapped)


def test_touchstone_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_touchstone(tmp_path / "hg.s2p")


@pytest.mark.parametrize(
    "old, new",
    [
        ("1.00e+08  0.5 0.0  0.0 4.0  0.0 0.1  0.4 0.0", "1.00e+08  0.5 0.0  0.0 4.0  0.0 0.1  0.4"),
        ("2.45e+09  0.5 0.0", "2.45e+09  0.5 0.x"),
        ("2.45e+09  0.5 0.0", "2.45e+09  nan 0.0"),
        ("2.50e+09", "2.40e+09"),
        ("# Hz S RI R 50", "# GHz S MA R 50"),
    ],
    ids=["short row", "token", "nan", "frequency order", "option line"],
)
def test_touchstone_garbled(cases, tmp_path, old, new):
    text = (cases / "twoport_constant.s2p").read_text()
    assert old in text
    path = tmp_path / "hg.s2p"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        read_touchstone(path)
