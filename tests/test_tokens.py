import numpy
import pytest

from phasering import tokens
from phasering.measure import MeasureError

PERIOD = 1.25e-9


def exponential(settled, amplitude, tau, count=20, step=PERIOD):
    times = 40e-9 + numpy.arange(count) * step
    return times, settled + amplitude * numpy.exp(-(times - times[0]) / tau)


# EXPONENTIAL FIT

@pytest.mark.parametrize("tau", [0.6e-9, 2.5e-9, 20e-9])
def test_fit_decay_recovers_tau(tau):
    times, values = exponential(0.2e-12, 4e-12, tau, count=40)
    found = tokens.fit_decay(times, values, PERIOD / 20, 200 * PERIOD)
    assert found.tau == pytest.approx(tau, rel=1e-3)
    assert found.settled == pytest.approx(0.2e-12, abs=1e-16)
    assert found.amplitude == pytest.approx(4e-12, rel=1e-4)


def test_fit_decay_keeps_signs():
    times, values = exponential(0.5e-12, -3e-12, 3e-9)
    found = tokens.fit_decay(times, values, PERIOD / 20, 200 * PERIOD)
    assert found.amplitude == pytest.approx(-3e-12, rel=1e-4)
    assert found.settled == pytest.approx(0.5e-12, abs=1e-16)
    times, values = exponential(-0.5e-12, 3e-12, 3e-9)
    found = tokens.fit_decay(times, values, PERIOD / 20, 200 * PERIOD)
    assert found.settled == pytest.approx(-0.5e-12, abs=1e-16)


def test_fit_decay_too_short_raises():
    times, values = exponential(0, 4e-12, 3e-9, count=5)
    with pytest.raises(MeasureError):
        tokens.fit_decay(times, values, PERIOD / 20, 200 * PERIOD)


@pytest.mark.parametrize("times, values", [
    ([], []),
    ([1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9], [1, 2, 3, 4, 5]),
    ([1e-9, 2e-9, 3e-9, 3e-9, 5e-9, 6e-9], [6, 5, 4, 3, 2, 1]),
    ([1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9], [6, 5, numpy.nan, 3, 2, 1]),
])
def test_fit_decay_garbled_raises(times, values):
    with pytest.raises(MeasureError):
        tokens.fit_decay(times, values, PERIOD / 20, 200 * PERIOD)


def test_fit_decay_without_decay_raises():
    times = 40e-9 + numpy.arange(20) * PERIOD
    with pytest.raises(MeasureError):
        tokens.fit_decay(times, numpy.full(20, 1e-12), PERIOD / 20, 200 * PERIOD)
    with pytest.raises(MeasureError):
        tokens.fit_decay(times, 1e-12 + 1e-15 * numpy.arange(20), PERIOD / 20, 200 * PERIOD)


# TOKEN OFFSET

def kicked_edges(offset, tau, count=40, kicked=10):
    """Rising edges of one output before and after a kick that delays the token of edge kicked.

    The shifts are built edge by edge so that the token offset is offset * exp(-t / tau) from the
    kicked edge on. The ring keeps a phase shift from the kick, as a free ring does."""
    index = numpy.arange(count)
    reference = 5e-9 + index * PERIOD
    shifts = numpy.zeros(count)
    shifts[kicked] = offset
    for n in range(kicked, count - 1):
        sign = 1 if (n - kicked) % 2 == 0 else -1
        wanted = offset * numpy.exp(-(n - kicked) * PERIOD / tau)
        shifts[n + 1] = 2 * (shifts[n] - sign * wanted) - shifts[n - 1]
    return reference, reference + shifts, reference[kicked]


def test_token_offsets_sign_follows_the_late_token():
    reference, kicked, _ = kicked_edges(4e-12, 1e-9)
    times, shifts = tokens.edge_shifts(reference, kicked, reference[9])
    times, offsets = tokens.token_offsets(times, shifts)
    assert offsets[0] == pytest.approx(4e-12)
    assert offsets[1] == pytest.approx(4e-12 * numpy.exp(-PERIOD / 1e-9))
    reference, kicked, _ = kicked_edges(-4e-12, 1e-9)
    times, shifts = tokens.edge_shifts(reference, kicked, reference[9])
    assert tokens.token_offsets(times, shifts)[1][0] == pytest.approx(-4e-12)


def test_token_offsets_of_one_late_edge():
    times = numpy.arange(7) * PERIOD
    shifts = numpy.array([0, 0, 0, 2e-12, 0, 0, 0])
    _, offsets = tokens.token_offsets(times, shifts)
    assert offsets == pytest.approx([0, 1e-12, 2e-12, 1e-12, 0])


@pytest.mark.parametrize("tau", [1.5e-9, 3e-9, 6e-9])
def test_token_decay_recovers_tau(tau):
    reference, kicked, kick = kicked_edges(4e-12, tau)
    found = tokens.token_decay(reference, kicked, kick, PERIOD, cycles=12)
    assert found.tau == pytest.approx(tau, rel=1e-3)


def test_token_decay_of_an_early_token():
    reference, kicked, kick = kicked_edges(-4e-12, 3e-9)
    assert tokens.token_decay(reference, kicked, kick, PERIOD, cycles=12).tau == pytest.approx(3e-9, rel=1e-3)


def test_token_decay_short_run_raises():
    reference, kicked, kick = kicked_edges(4e-12, 3e-9, count=22)
    with pytest.raises(MeasureError):
        tokens.token_decay(reference, kicked, kick, PERIOD, cycles=12)


def test_edge_shifts_lost_edge_raises():
    reference, kicked, kick = kicked_edges(4e-12, 3e-9)
    with pytest.raises(MeasureError):
        tokens.edge_shifts(reference, numpy.delete(kicked, 15), kick)


def test_token_decay_no_kick_raises():
    reference, _, kick = kicked_edges(4e-12, 3e-9)
    with pytest.raises(MeasureError):
        tokens.token_decay(reference, reference.copy(), kick, PERIOD, cycles=12)


# SETTLED SPACING

def phase_edges(static, transient=None, tau=5e-9, alternate=None, cycles=40, drift=None):
    """Nine phases of rising edges: each at k T/9 plus a static error, a decaying transient and an
    error that changes sign every cycle."""
    static = numpy.asarray(static, dtype=float)
    transient = numpy.zeros(9) if transient is None else numpy.asarray(transient, dtype=float)
    alternate = numpy.zeros(9) if alternate is None else numpy.asarray(alternate, dtype=float)
    edges = [[] for _ in range(9)]
    for cycle in range(cycles):
        start = 2e-9 + cycle * PERIOD
        for k in range(9):
            elapsed = start - 2e-9
            error = static[k] + transient[k] * numpy.exp(-elapsed / tau) + alternate[k] * (-1) ** cycle
            if drift is not None:
                error += drift[k] * elapsed
            edges[k].append(start + k * PERIOD / 9 + error)
    return [numpy.array(times) for times in edges]


STATIC = numpy.array([0, 2, -1, 3, 0, -2, 1, 0, -1]) * 1e-12


def test_settled_spacing_static_pattern():
    error, steps, _ = tokens.settled_spacing(phase_edges(STATIC), 0)
    expected = numpy.max(numpy.abs(numpy.diff(numpy.append(STATIC, STATIC[0]))))
    assert error == pytest.approx(expected, abs=1e-15)
    assert numpy.sum(steps) == pytest.approx(PERIOD)


def test_settled_spacing_sees_through_a_decay():
    transient = numpy.array([0, 8, -6, 4, 0, -3, 2, 5, -1]) * 1e-12
    error, _, tau = tokens.settled_spacing(phase_edges(STATIC, transient, tau=6e-9), 0)
    expected = numpy.max(numpy.abs(numpy.diff(numpy.append(STATIC, STATIC[0]))))
    assert error == pytest.approx(expected, abs=1e-15)
    assert tau == pytest.approx(6e-9, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_spacing_takes_the_worse_parity(sign):
    alternate = sign * numpy.array([0, 1.5, 0, 0, 0, 0, 0, 0, 0]) * 1e-12
    error, _, _ = tokens.settled_spacing(phase_edges(numpy.zeros(9), alternate=alternate), 0)
    assert error == pytest.approx(1.5e-12, abs=1e-15)
    bigger = alternate * 3
    error, _, _ = tokens.settled_spacing(phase_edges(numpy.zeros(9), alternate=bigger), 0)
    assert error == pytest.approx(4.5e-12, abs=1e-15)


def test_settled_spacing_slow_drift_raises():
    drift = numpy.array([0, 4, -3, 2, 0, -1, 1, 2, -1]) * 1e-12 / 10e-9
    with pytest.raises(MeasureError):
        tokens.settled_spacing(phase_edges(STATIC, drift=drift), 0)


def test_settled_spacing_two_decays_raise():
    transient = numpy.array([0, 8, -6, 4, 0, -3, 2, 5, -1]) * 1e-12
    fast = phase_edges(STATIC, transient, tau=3e-9)
    slow = phase_edges(numpy.zeros(9), transient / 4, tau=1e-6)
    edges = [a + b - (2e-9 + numpy.arange(40) * PERIOD + k * PERIOD / 9) for k, (a, b) in enumerate(zip(fast, slow))]
    with pytest.raises(MeasureError):
        tokens.settled_spacing(edges, 0)


def test_settled_spacing_short_run_raises():
    with pytest.raises(MeasureError):
        tokens.settled_spacing(phase_edges(STATIC, cycles=20), 0)


def test_settled_spacing_missing_phase_raises():
    edges = phase_edges(STATIC)
    with pytest.raises(MeasureError):
        tokens.settled_spacing(edges[:8], 0)
    edges[4] = edges[4][:5]
    with pytest.raises(MeasureError):
        tokens.settled_spacing(edges, 0)


def test_cycle_steps_skips_a_cycle_with_a_lost_edge():
    edges = phase_edges(STATIC)
    edges[3] = numpy.delete(edges[3], 7)
    times, steps = tokens.cycle_steps(edges)
    assert len(times) == 38
    assert numpy.all(numpy.abs(numpy.sum(steps, axis=1) - PERIOD) < 1e-15)


# OPERATING POINT

CONTROL = [0.5, 0.6, 0.85, 1.1, 1.2]


def test_operating_point_nearest_middle():
    table = [[600e6, 650e6, 860e6, 1070e6, 1140e6], [500e6, 560e6, 760e6, 960e6, 1020e6]]
    band, vctrl = tokens.operating_point(CONTROL, table, 800e6, 0.85)
    assert band == 1
    assert vctrl == pytest.approx(0.85 + 0.25 * 40 / 200)
    band, _ = tokens.operating_point(CONTROL, table[::-1], 800e6, 0.85)
    assert band == 0


def test_operating_point_out_of_reach_raises():
    with pytest.raises(MeasureError):
        tokens.operating_point(CONTROL, [[400e6, 450e6, 500e6, 600e6, 700e6]], 800e6, 0.85)
    with pytest.raises(MeasureError):
        tokens.operating_point(CONTROL, [[900e6, 850e6, 800e6, 750e6, 700e6]], 800e6, 0.85)
    with pytest.raises(MeasureError):
        tokens.operating_point(CONTROL, [[600e6, 700e6]], 800e6, 0.85)
