import pytest

from lomtide import MeasurementError
from lomtide.worst import pick_worst, select_band, value_at


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_worst_pick_both_orders(order):
    values = [-11.5, -9.2, -14.0][::order]
    places = ["tt", "ss_hot", "ff_cold"][::order]
    assert pick_worst(values, places, "min") == (-14.0, "ff_cold")
    assert pick_worst(values, places, "max") == (-9.2, "ss_hot")


def test_band_is_inclusive():
    frequencies = [2.39e9, 2.40e9, 2.45e9, 2.50e9, 2.51e9]
    values = [9.0, 1.0, 2.0, 3.0, -9.0]
    band, selected = select_band(frequencies, values, 2.4e9, 2.5e9)
    assert list(band) == [2.40e9, 2.45e9, 2.50e9]
    assert pick_worst(selected, band, "min") == (1.0, 2.40e9)
    assert pick_worst(selected, band, "max") == (3.0, 2.50e9)


def test_empty_band_fails():
    with pytest.raises(MeasurementError):
        select_band([1e9, 3e9], [1.0, 2.0], 2.4e9, 2.5e9)


def test_value_at_needs_the_point():
    assert value_at([2.44e9, 2.45e9 + 500, 2.46e9], [1.0, 2.0, 3.0], 2.45e9) == 2.0
    with pytest.raises(MeasurementError):
        value_at([2.44e9, 2.46e9], [1.0, 3.0], 2.45e9)
