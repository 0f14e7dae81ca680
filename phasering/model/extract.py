"""Block figures for the loop model from simulated waveforms and small-signal sweeps."""

import numpy
from scipy.optimize import least_squares

from ..measure import MeasureError, crossings


def _finite(values, name, minimum):
    array = numpy.asarray(values)
    if array.ndim != 1 or len(array) < minimum:
        raise MeasureError(f"{name}: need at least {minimum} points")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name}: NaN or infinite value")
    return array


# LOOP FILTER

def filter_admittance(frequency, r_ohm, c1_f, c2_f):
    s = 2j * numpy.pi * numpy.asarray(frequency, dtype=float)
    return s * c2_f + s * c1_f / (1 + s * r_ohm * c1_f)


def fit_filter(frequency, admittance):
    """R, C1 and C2 of C2 in parallel with R in series with C1, fitted to the admittance seen at vctrl,
    and the worst relative misfit over the sweep."""
    frequency = _finite(frequency, "frequency", 6).astype(float)
    admittance = _finite(admittance, "admittance", len(frequency)).astype(complex)
    if len(admittance) != len(frequency) or numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must rise from above zero, one admittance for each")
    omega = 2 * numpy.pi * frequency
    capacitance = admittance.imag / omega
    if capacitance[0] <= 0 or capacitance[-1] <= 0 or admittance.real[-1] <= 0:
        raise MeasureError("the admittance is not that of a capacitive filter")

    # Start from the low-frequency total, the high-frequency shunt and the series resistor.
    c2 = capacitance[-1]
    guess = numpy.log([1 / admittance.real[-1], max(capacitance[0] - c2, 1e-3 * c2), c2])

    def misfit(logs):
        model = filter_admittance(frequency, *numpy.exp(logs))
        error = (model - admittance) / numpy.abs(admittance)
        return numpy.concatenate([error.real, error.imag])

    result = least_squares(misfit, guess, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    r_ohm, c1_f, c2_f = numpy.exp(result.x)
    worst = float(numpy.max(numpy.abs(filter_admittance(frequency, r_ohm, c1_f, c2_f) - admittance) / numpy.abs(admittance)))
    return float(r_ohm), float(c1_f), float(c2_f), worst


# SETTLING

def settle_time(time, value, target, band, start):
    """Time after start at which value last leaves target +- band; it must end inside the band."""
    time = _finite(time, "time", 2)
    value = _finite(value, "value", len(time))
    if len(value) != len(time):
        raise MeasureError(f"value has {len(value)} points, time {len(time)}")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} is outside the run")
    outside = (numpy.abs(value - target) > band) & (time >= start)
    if outside[-1]:
        raise MeasureError(f"value ends {abs(value[-1] - target):.4g} from its target, outside the {band:g} band")
    if not numpy.any(outside):
        return 0.0
    return float(time[numpy.flatnonzero(outside)[-1] + 1] - start)


def lag_time_constant(edges, step_time, before=4):
    """Time constant of the ring frequency after a control step, from its rising edges.

    The edge count is fitted as the ring phase of a frequency that settles as
    f_final - (f_final - f_start) exp(-(t - step) / tau), from a few edges before the step on."""
    edges = _finite(edges, "edges", 8)
    if numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError("edges: not increasing")
    first = max(0, int(numpy.searchsorted(edges, step_time)) - before)
    t = edges[first:] - step_time
    if numpy.count_nonzero(t > 0) < 8:
        raise MeasureError("fewer than eight ring edges after the step")
    count = numpy.arange(len(t), dtype=float)
    span = t[-1]

    def phase(parameters):
        offset, start, final, tau = parameters
        late = numpy.maximum(t, 0.0)
        return offset + start * numpy.minimum(t, 0.0) + final * late - (final - start) * tau * (1 - numpy.exp(-late / tau))

    rate = (count[-1] - count[0]) / (t[-1] - t[0])
    guess = [numpy.interp(0.0, t, count), rate, rate, span / 5]
    scale = [1.0, rate, rate, span / 5]
    result = least_squares(lambda parameters: phase(parameters) - count, guess, x_scale=scale,
                           bounds=([-numpy.inf, 0, 0, 1e-3 * span], [numpy.inf, numpy.inf, numpy.inf, 10 * span]))
    _, start, final, tau = result.x
    if abs(final - start) < 1e-3 * final:
        raise MeasureError("the step moved the frequency by less than 0.1%")
    if tau >= 0.6 * span:
        raise MeasureError(f"the frequency had not settled: time constant {tau:.3g} s over a {span:.3g} s record")
    return float(tau)


# DETECTOR

def pulse_widths(time, value, level, start):
    """(rise, width) of each complete high pulse that rises after start."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    pulses = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if len(later):
            pulses.append((float(rise), float(later[0] - rise)))
    if not pulses:
        raise MeasureError("no complete pulse after the start")
    return pulses
