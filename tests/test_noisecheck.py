"""Tests of the ISF cross-check's readings."""

import numpy
import pytest

from phasering import measure
from phasering.benches import noisecheck, noiseruns

PERIOD = 1.6e-9


def test_kicks_and_charge_read_back_from_the_deck(tmp_path):
    deck = tmp_path / "isf.sp"
    deck.write_text("* deck\n" + noiseruns.kick_source("p0", [22e-9, 28e-9, 34e-9], 2.7e-15) + "\n.end\n")
    assert noisecheck.isf_kicks(deck) == pytest.approx([22e-9, 28e-9, 34e-9])
    assert noisecheck.kick_charge(deck) == pytest.approx(2.7e-15)
    deck.write_text("* no kick\n.end\n")
    with pytest.raises(measure.MeasureError):
        noisecheck.isf_kicks(deck)


def test_walk_rate_of_a_known_random_walk():
    rate = 4e-16
    generator = numpy.random.default_rng(7)
    steps = generator.normal(0, numpy.sqrt(rate * PERIOD / 2), 20000)
    reference = 1e-9 + PERIOD * numpy.arange(20000)
    token = numpy.where(numpy.arange(20000) % 2 == 0, 0.2e-12, -0.2e-12)
    found, count = noisecheck.walk_rate(reference, reference + numpy.cumsum(steps) + token, PERIOD)
    assert count == 20000
    assert found == pytest.approx(rate, rel=0.1)


def test_walk_rate_refuses_edges_that_stray():
    reference = PERIOD * numpy.arange(100)
    with pytest.raises(measure.MeasureError):
        noisecheck.walk_rate(reference, reference + numpy.linspace(0, PERIOD, 100), PERIOD)
    with pytest.raises(measure.MeasureError):
        noisecheck.walk_rate(reference, reference.copy(), PERIOD)
