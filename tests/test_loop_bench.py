"""The loop bench's settling deck, its reference step and ring lag, and its pull-in figures."""

import re

import numpy
import pytest

from phasering.benches import blocks, loop, ringruns
from phasering.measure import MeasureError

PERIOD = 1 / loop.FREF
FITTED = numpy.array([520, 650, 760, 850, 925, 955]) * 1e6
FIGURES = {"icp_up": [[0.4, 20e-6], [1.3, 20e-6]], "icp_dn": [[0.4, 20e-6], [1.3, 20e-6]], "r_ohm": 7.3e3,
           "c1_f": 60e-12, "c2_f": 2e-12, "pfd_reset_s": 240e-12, "pfd_delay_s": 270e-12}
LEVELS = {"vmid": 0.85, "vlo": 0.55, "vhi": 1.15}
AT_VMID = numpy.array([900e6, 800e6, 700e6, 650e6, 600e6, 550e6, 500e6, 450e6])


# REFERENCE STEP

def test_reference_steps_late_once_at_the_step_cycle():
    edges = loop.reference_edges(loop.CYCLES)
    periods = numpy.diff(edges)
    step_edge = loop.STEP_CYCLE + 2

    # Edge 2 is the first compared after the release, so the step lands on compared cycle STEP_CYCLE.
    assert edges[2] > loop.RELEASE > edges[1]
    assert periods[step_edge - 1] == pytest.approx(PERIOD + loop.STEP, abs=1e-15)
    assert numpy.delete(periods, step_edge - 1) == pytest.approx(numpy.full(len(periods) - 1, PERIOD), abs=1e-15)
    assert 200e-12 <= loop.STEP <= 300e-12


def test_reference_source_is_a_pulse_with_the_step():
    lines = loop.reference_source(1.8, 40e-9)
    values = numpy.array([float(word) for line in lines[1:-1] for word in line[1:].split()]).reshape(-1, 2)
    time, level = values.T

    assert lines[0] == "Vref ref_drive 0 pwl(" and lines[-1] == "+ )"
    assert numpy.all(numpy.diff(time) > 0)
    risen = time[1:][(level[1:] == 1.8) & (level[:-1] == 0)]
    fallen = time[1:][(level[1:] == 0) & (level[:-1] == 1.8)]
    assert len(risen) == len(fallen) == 4
    assert risen == pytest.approx(loop.REF_DELAY + loop.EDGE + PERIOD * numpy.arange(4), abs=1e-15)
    assert fallen - risen == pytest.approx(numpy.full(4, 0.5 * PERIOD), abs=1e-15)


# RING LAG

@pytest.mark.parametrize("lag", [2.7e-9, 10.0e-9])
def test_settling_deck_puts_the_ring_lag_before_the_stand_in(lag):
    text = loop.settling_deck("tt", (ringruns.FIT_CONTROL, FITTED), LEVELS, "mid", lag)

    resistance = re.search(r"^Rlag lag_drive vring (\S+)$", text, re.M).group(1)
    capacitance = float(re.search(r"^Clag vring 0 (\S+)$", text, re.M).group(1))
    assert resistance == "1k"
    assert 1e3 * capacitance == pytest.approx(lag, rel=1e-5)
    assert re.search(r"^Blag lag_drive 0 v = v\(vctrl\)$", text, re.M)
    assert re.search(r"^Xring_standin vring run theta 0 ring_standin ", text, re.M)


def test_loop_fit_takes_the_ring_lag_and_keeps_none_by_default():
    curve = [[0.4, 500e6], [0.85, 800e6], [1.3, 1000e6]]
    given = blocks.loop_fit("tt", LEVELS, 1, curve, AT_VMID, FIGURES, 300e-12, "test values", ring_lag_s=3.4e-9)
    default = blocks.loop_fit("tt", LEVELS, 1, curve, AT_VMID, FIGURES, 300e-12, "test values")

    assert given.ring_lag_s == 3.4e-9
    assert default.ring_lag_s == 0.0
    assert "ring lag 3.40 ns" in blocks.describe(given, 0.85)


def test_ring_curve_follows_the_stand_in_cubic():
    cubic, curve = loop.ring_curve(FITTED)
    vctrl, frequency = numpy.array(curve).T

    assert vctrl[0] == ringruns.FIT_CONTROL[0] and vctrl[-1] == pytest.approx(ringruns.FIT_CONTROL[-1])
    assert numpy.diff(vctrl) == pytest.approx(numpy.full(len(vctrl) - 1, loop.CURVE_STEP))
    assert frequency == pytest.approx(numpy.polynomial.polynomial.polyval(vctrl, cubic))
    assert frequency[2 * 4] == pytest.approx(FITTED[2], rel=0.01)


# PULL-IN FIGURES

def settling(slips, lock_cycle, cycles=120):
    """Errors taken in turn: a ramp that slips whole periods, then in lock from lock_cycle on."""
    errors = numpy.empty(cycles)
    ramp = numpy.linspace(0.1, slips + 0.3, lock_cycle) * PERIOD
    errors[:lock_cycle] = ramp if slips >= 0 else -ramp[::-1] - 0.6 * PERIOD
    errors[lock_cycle:] = slips * PERIOD + 20e-12
    return errors


@pytest.mark.parametrize("slips, lock_cycle", [(2, 40), (-1, 70), (0, 10)])
def test_pull_in_figures_known_slips_and_time(slips, lock_cycle):
    found_slips, time = loop.pull_in_figures(settling(slips, lock_cycle))

    assert found_slips == slips
    assert time == pytest.approx((lock_cycle + 1) * PERIOD)


def test_pull_in_that_never_holds_lock_gives_inf():
    errors = settling(1, 50)
    errors[-1] += 80e-12
    assert loop.pull_in_figures(errors)[1] == numpy.inf


def test_pull_in_figures_garbled_input_fails():
    with pytest.raises(MeasureError):
        loop.pull_in_figures(numpy.array([0.0, numpy.nan, 0.0]))
