"""Agreement of the loop model with a simulated run, and the block figures that the model is given."""

import numpy
import scipy.optimize

from .measure import MeasureError, _increasing, _positive, _vector, crossings

FILTER_RESIDUAL = 0.05


# PHASE ERROR PER CYCLE

def cycle_errors(ref_edges, fb_edges, period, cycles):
    """fb edge minus reference edge for the first cycles reference edges (positive when fb is late).

    The fb edges are taken in turn from the one nearest the first reference edge, as the detector
    consumes them, so an error past half a period keeps its cycle instead of being dropped."""
    period = _positive(period, "period")
    ref = _increasing(ref_edges, "ref_edges", 1)
    fb = _increasing(fb_edges, "fb_edges", 1)
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles: must be a positive whole number, got {cycles}")
    cycles = int(cycles)

    first = int(numpy.argmin(numpy.abs(fb - ref[0])))
    if abs(fb[first] - ref[0]) > period / 2:
        raise MeasureError(f"no fb edge within half a period of the first reference edge at {ref[0]:.4g} s")
    if len(ref) < cycles or len(fb) - first < cycles:
        raise MeasureError(f"{len(ref)} reference and {len(fb) - first} fb edges, need {cycles} of each")
    return fb[first:first + cycles] - ref[:cycles]


def window_moves(time, value, bounds):
    """Change of a waveform over each window between consecutive bounds."""
    time = _increasing(time, "time", 2)
    value = _vector(value, "value")
    if len(value) != len(time):
        raise MeasureError(f"value has {len(value)} points, time {len(time)}")
    bounds = _increasing(bounds, "bounds", 2)
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MeasureError(f"windows from {bounds[0]:.4g} to {bounds[-1]:.4g} s lie outside the run")
    return numpy.diff(numpy.interp(bounds, time, value))


def half_difference(late, early):
    """Half of the late run's errors less the early run's, which cancels what the two runs share."""
    late = _vector(late, "late", 1)
    early = _vector(early, "early", 1)
    if len(late) != len(early):
        raise MeasureError(f"late run has {len(late)} cycles, early run {len(early)}")
    return (late - early) / 2


def model_error_pct(model, run, initial_error):
    """Largest |model - run| over the cycles, in percent of the initial error."""
    model = _vector(model, "model", 1)
    run = _vector(run, "run", 1)
    if len(model) != len(run):
        raise MeasureError(f"model has {len(model)} cycles, run {len(run)}")
    initial_error = float(initial_error)
    if not numpy.isfinite(initial_error) or initial_error == 0:
        raise MeasureError(f"initial_error: must be finite and not zero, got {initial_error}")
    return float(100 * numpy.max(numpy.abs(model - run)) / abs(initial_error))


def fit_terms(run, base, terms, cycles):
    """Weights of the terms that bring base + sum(weight x term) nearest the run over its first cycles,
    by least squares. Each term is the model's change per unit of one input, cycle by cycle."""
    run = _vector(run, "run", 1)
    base = _vector(base, "base", 1)
    terms = [_vector(term, f"term {index}", 1) for index, term in enumerate(terms)]
    if not terms:
        raise MeasureError("no term to fit")
    if any(len(vector) != len(run) for vector in [base, *terms]):
        raise MeasureError(f"run, base and terms differ in length ({[len(vector) for vector in [run, base, *terms]]})")
    if isinstance(cycles, bool) or int(cycles) != cycles or not 1 <= cycles <= len(run):
        raise MeasureError(f"cycles: must be a whole number from 1 to {len(run)}, got {cycles}")
    matrix = numpy.column_stack(terms)[:int(cycles)]
    scale = numpy.max(numpy.abs(matrix), axis=0)
    if numpy.any(scale == 0) or numpy.linalg.matrix_rank(matrix / scale) < len(terms):
        raise MeasureError(f"the {len(terms)} terms cannot be told apart over {cycles} cycles")
    weights, *_ = numpy.linalg.lstsq(matrix / scale, (run - base)[:int(cycles)], rcond=None)
    return weights / scale


def step_error_pct(model, run, delays):
    """Largest |model - run| from the first reference step on, in percent of that step. delays holds
    the reference delay of each cycle, and the first step is the first cycle whose delay differs."""
    delays = _vector(delays, "delays", 2)
    model = _vector(model, "model", 1)
    run = _vector(run, "run", 1)
    if not len(model) == len(run) == len(delays):
        raise MeasureError(f"model has {len(model)} cycles, run {len(run)}, delays {len(delays)}")
    moved = numpy.flatnonzero(numpy.diff(delays)) + 1
    if len(moved) == 0:
        raise MeasureError("the reference never steps")
    first = int(moved[0])
    return model_error_pct(model[first:], run[first:], delays[first] - delays[first - 1])


# LOOP FILTER

def filter_admittance(frequency, resistance, c1, c2):
    """Admittance of C2 in parallel with R in series with C1."""
    s = 2j * numpy.pi * numpy.asarray(frequency, dtype=float)
    return s * c2 + 1 / (resistance + 1 / (s * c1))


def filter_values(frequency, admittance):
    """R, C1 and C2 of the second-order filter from its small-signal admittance over frequency.

    The sweep must reach below the zero and above the pole, so that the low end gives C1 + C2 and
    the high end R and C2 to start the fit from."""
    frequency = _increasing(frequency, "frequency", 4)
    admittance = numpy.asarray(admittance, dtype=complex)
    if admittance.ndim != 1 or len(admittance) != len(frequency):
        raise MeasureError(f"admittance has shape {admittance.shape}, frequency {len(frequency)} points")
    if not numpy.all(numpy.isfinite(admittance)) or numpy.any(admittance == 0):
        raise MeasureError("admittance: zero, NaN or infinite value")
    omega = 2 * numpy.pi * frequency

    total = admittance[0].imag / omega[0]
    resistance = 1 / admittance[-1].real
    c2 = admittance[-1].imag / omega[-1]
    if not (total > 0 and resistance > 0 and 0 < c2 < total):
        raise MeasureError(f"admittance does not look like the loop filter (C1 + C2 {total:.3g} F, R {resistance:.3g} Ohm, "
                           f"C2 {c2:.3g} F)")
    start = numpy.log([resistance, total - c2, c2])

    def misfit(logs):
        ratio = filter_admittance(frequency, *numpy.exp(logs)) / admittance - 1
        return numpy.concatenate([ratio.real, ratio.imag])

    found = scipy.optimize.least_squares(misfit, start, xtol=1e-12, ftol=1e-12)
    worst = numpy.max(numpy.abs(filter_admittance(frequency, *numpy.exp(found.x)) / admittance - 1))
    if worst > FILTER_RESIDUAL:
        raise MeasureError(f"the R, C1, C2 network misses the admittance by {worst * 100:.1f} %")
    return tuple(float(value) for value in numpy.exp(found.x))


# PUMP AND DETECTOR

def current_table(vctrl, current, name):
    """[[vctrl, current], ...] of a pump current, which must be positive at every point."""
    vctrl = _increasing(vctrl, "vctrl", 2)
    current = _vector(current, name)
    if len(current) != len(vctrl):
        raise MeasureError(f"{name} has {len(current)} points, vctrl {len(vctrl)}")
    if numpy.any(current <= 0):
        raise MeasureError(f"{name} is not positive at {vctrl[current <= 0].tolist()} V")
    return [[float(v), float(i)] for v, i in zip(vctrl, current)]


def pulse_widths(time, value, level):
    """Width of every complete high pulse, from a rising to the next falling crossing of level."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if numpy.any(falls > rise)]
    if not widths:
        raise MeasureError("no complete high pulse")
    return numpy.array(widths)


def edge_delays(cause, effect):
    """For every effect edge, the time since the latest cause edge before it."""
    cause = _increasing(cause, "cause", 1)
    effect = _increasing(effect, "effect", 1)
    later = effect[effect > cause[0]]
    if len(later) == 0:
        raise MeasureError("no effect edge follows a cause edge")
    return numpy.array([edge - cause[cause < edge][-1] for edge in later])


def charge(time, current, start, stop):
    """Integral of current over [start, stop], by the trapezoid rule with the ends interpolated."""
    time = _increasing(time, "time", 2)
    current = _vector(current, "current")
    if len(current) != len(time):
        raise MeasureError(f"current has {len(current)} points, time {len(time)}")
    start, stop = float(start), float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window [{start}, {stop}] not inside the run [{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    window_time = numpy.concatenate(([start], time[inside], [stop]))
    window_current = numpy.interp(window_time, time, current)
    return float(numpy.sum(numpy.diff(window_time) * (window_current[1:] + window_current[:-1]) / 2))


def balance_offset(skews, charges):
    """fb skew (fb late positive) at which the pump's net charge per cycle is zero, interpolated between
    the two skews that bracket it. The charge must rise with the skew, as up pulses lengthen."""
    skews = _increasing(skews, "skews", 2)
    charges = _vector(charges, "charges")
    if len(charges) != len(skews):
        raise MeasureError(f"{len(charges)} charges for {len(skews)} skews")
    if numpy.any(numpy.diff(charges) <= 0):
        raise MeasureError("net charge does not rise with fb skew; are up and down swapped?")
    above = numpy.flatnonzero(charges >= 0)
    if len(above) == 0 or above[0] == 0:
        raise MeasureError(f"no skew in {skews.tolist()} brackets zero net charge")
    low, high = above[0] - 1, above[0]
    return float(skews[low] - charges[low] * (skews[high] - skews[low]) / (charges[high] - charges[low]))
