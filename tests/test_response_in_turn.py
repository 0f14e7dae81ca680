import numpy
import pytest

from phasering.model import FitError
from phasering.model.response import in_turn

PERIOD = 10e-9


def test_known_errors():
    ref = PERIOD * numpy.arange(4)
    fb = ref + numpy.array([0.3e-9, 0.2e-9, -0.1e-9, 0.0])
    assert numpy.allclose(in_turn(ref, fb, PERIOD), [0.3e-9, 0.2e-9, -0.1e-9, 0.0])


def test_slipped_cycle_keeps_counting():
    # fb slower than the reference: its error passes half a period and goes on growing
    ref = PERIOD * numpy.arange(8)
    fb = ref + 1.5e-9 * numpy.arange(8) + 0.5e-9
    errors = in_turn(ref, fb, PERIOD)
    assert errors[-1] == pytest.approx(11e-9)
    assert numpy.all(numpy.diff(errors) > 0)


def test_first_edge_taken_nearest_either_side():
    ref = PERIOD * numpy.arange(1, 4)
    early = numpy.concatenate([[0.0], ref - 1e-9])
    assert in_turn(ref, early, PERIOD)[0] == pytest.approx(-1e-9)
    late = numpy.concatenate([[0.0], ref + 1e-9])
    assert in_turn(ref, late, PERIOD)[0] == pytest.approx(1e-9)


def test_missing_or_short_fb_fails():
    ref = PERIOD * numpy.arange(4)
    with pytest.raises(FitError):
        in_turn(ref, numpy.array([]), PERIOD)
    with pytest.raises(FitError):
        in_turn(ref, ref[:2], PERIOD)
    with pytest.raises(FitError):
        in_turn(ref, ref + 0.6 * PERIOD, PERIOD)
