# ------------------------------------------------------------------------------------------
# test_fit.py
# Gain fit against known answers
# ------------------------------------------------------------------------------------------
import pytest

from bugle.fit import gain_error_pct, two_point_gain
from conftest import rows


@pytest.mark.parametrize("row", list(rows("gain_lines.csv")))
def test_known_lines(row):
    x1, y1, x2, y2, gain, offset, err = row
    g, c = two_point_gain(x1, y1, x2, y2)
    assert g == pytest.approx(gain, abs=1e-9)
    assert c == pytest.approx(offset, abs=1e-9)
    assert gain_error_pct(g) == pytest.approx(err, abs=1e-6)


def test_offset_drops_out():
    # the same line shifted by 5 mV has the same gain
    g0, _ = two_point_gain(0.25, 0.26, 0.39, 0.54)
    g1, _ = two_point_gain(0.25, 0.265, 0.39, 0.545)
    assert g0 == pytest.approx(g1, abs=1e-12)


@pytest.mark.parametrize("bad", [(0.3, 0.1, 0.3, 0.2), (0.3, float("nan"), 0.4, 0.2),
                                 (0.3, 0.1, float("inf"), 0.2)])
def test_bad_points_raise(bad):
    with pytest.raises(ValueError):
        two_point_gain(*bad)


def test_gain_error_is_a_magnitude():
    assert gain_error_pct(2.002) == pytest.approx(0.1)
    assert gain_error_pct(1.998) == pytest.approx(0.1)
