"""Tests of the spur bench's lock point."""

import numpy
import pytest

from phasering.benches import spur
from phasering.measure import MeasureError


def test_tangent_meets_the_target():
    vlock, cubic = spur.tangent(0.82, 780e6, 650e6, 800e6)

    assert vlock == pytest.approx(0.82 + 20 / 650)
    assert numpy.polynomial.polynomial.polyval(vlock, cubic) == pytest.approx(800e6)
    assert numpy.polynomial.polynomial.polyval(0.82, cubic) == pytest.approx(780e6)
    assert cubic[2] == 0 and cubic[3] == 0


def test_tangent_from_above_steps_down():
    vlock, _ = spur.tangent(0.82, 820e6, 500e6, 800e6)
    assert vlock == pytest.approx(0.78)


@pytest.mark.parametrize("frequency, kvco", [
    pytest.param(780e6, -650e6, id="falling gain"),
    pytest.param(780e6, 0.0, id="no gain"),
    pytest.param(0.0, 650e6, id="no frequency"),
    pytest.param(400e6, 650e6, id="lock point far from the run"),
])
def test_tangent_refuses_a_garbled_line(frequency, kvco):
    with pytest.raises(MeasureError):
        spur.tangent(0.82, frequency, kvco, 800e6)


@pytest.mark.parametrize("vctrl, frequency, kvco", [
    pytest.param(1.2089, 747.8e6, 231.3e6, id="above the range"),
    pytest.param(0.52, 820e6, 300e6, id="below the range"),
])
def test_tangent_refuses_a_lock_point_outside_the_control_range(vctrl, frequency, kvco):
    with pytest.raises(MeasureError, match="outside the control range"):
        spur.tangent(vctrl, frequency, kvco, 800e6)


def test_tangent_takes_a_lock_point_just_inside_the_control_range():
    vlock, _ = spur.tangent(1.15, 788.5e6, 231.3e6, 800e6)
    assert vlock == pytest.approx(1.15 + 11.5 / 231.3) and vlock < 1.2
