"""Tests of the spur bench's lock point and deck."""

import numpy
import pytest

from phasering.benches import spur
from phasering.measure import MeasureError

CONTROL = [0.4, 0.6, 0.8, 1.0, 1.2, 1.3]


def test_lock_point_on_a_known_cubic():
    # f = 800 MHz + 650 MHz/V (v - 0.85) + 100 MHz/V^3 (v - 0.85)^3
    shift = numpy.polynomial.polynomial.polyfromroots([0.85])
    cubic = numpy.polynomial.polynomial.polyadd(
        numpy.polynomial.polynomial.polyadd([800e6], 650e6 * shift),
        100e6 * numpy.polynomial.polynomial.polypow(shift, 3))

    vlock, kvco = spur.lock_point(cubic, 800e6, CONTROL)

    assert vlock == pytest.approx(0.85, abs=1e-9)
    assert kvco == pytest.approx(650e6, rel=1e-9)


def test_lock_point_slope_follows_the_curve():
    vlock, kvco = spur.lock_point(numpy.array([400e6, 500e6, 0, 0]), 800e6, CONTROL)

    assert vlock == pytest.approx(0.8)
    assert kvco == pytest.approx(500e6)


@pytest.mark.parametrize("cubic", [
    pytest.param([100e6, 500e6, 0, 0], id="never reaches the target"),
    pytest.param([1460e6, -1700e6, 1e9, 0], id="meets the target twice"),
])
def test_lock_point_refuses_curve_without_one_crossing(cubic):
    with pytest.raises(MeasureError):
        spur.lock_point(numpy.array(cubic, dtype=float), 800e6, CONTROL)
