"""Token-offset decay and settled phase spacing from ring edge trains."""

from dataclasses import dataclass

import numpy
from scipy import optimize

from . import measure

PHASES = measure.PHASES


@dataclass
class Decay:
    settled: float
    amplitude: float
    tau: float
    rms: float


# EXPONENTIAL FIT

def _linear_part(time, values, tau):
    """Settled values and amplitudes of every column for one tau, and the summed squared residual."""
    basis = numpy.column_stack([numpy.ones_like(time), numpy.exp(-time / tau)])
    solution, _, _, _ = numpy.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ solution
    return solution, float(numpy.sum(residual ** 2))


def shared_decay(times, values, shortest, longest):
    """Fit every column of values to settled + amplitude * exp(-(t - t0) / tau) with one tau.

    Returns (settled, amplitude, tau, rms, bound). tau is searched between shortest and longest, and
    bound is "short" or "long" where the best fit lies on that end of the search, else None."""
    times = measure._increasing(times, "times", 4)
    values = numpy.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if values.ndim != 2 or len(values) != len(times):
        raise measure.MeasureError(f"values have shape {values.shape} for {len(times)} times")
    if not numpy.all(numpy.isfinite(values)):
        raise measure.MeasureError("values: NaN or infinite")
    shortest, longest = measure._positive(shortest, "shortest"), measure._positive(longest, "longest")
    if not shortest < longest:
        raise measure.MeasureError(f"tau bounds {shortest} and {longest} are not in order")
    elapsed = times - times[0]

    # Coarse grid on log tau, then a bounded refinement around the best point.
    grid = numpy.geomspace(shortest, longest, 241)
    costs = [_linear_part(elapsed, values, tau)[1] for tau in grid]
    best = int(numpy.argmin(costs))
    if best in (0, len(grid) - 1):
        (settled, amplitude), cost = _linear_part(elapsed, values, grid[best])
        return settled, amplitude, float(grid[best]), float(numpy.sqrt(cost / values.size)), "short" if best == 0 else "long"
    low, high = numpy.log(grid[best - 1]), numpy.log(grid[best + 1])
    found = optimize.minimize_scalar(lambda x: _linear_part(elapsed, values, numpy.exp(x))[1], bounds=(low, high),
                                     method="bounded", options={"xatol": 1e-6})
    tau = float(numpy.exp(found.x))
    (settled, amplitude), cost = _linear_part(elapsed, values, tau)
    return settled, amplitude, tau, float(numpy.sqrt(cost / values.size)), None


def fit_decay(times, values, shortest, longest, minimum=6):
    """One series: settled value, amplitude at the first sample, decay time and rms residual."""
    times = measure._increasing(times, "times", minimum)
    values = measure._vector(values, "values", minimum)
    if len(values) != len(times):
        raise measure.MeasureError(f"values has {len(values)} points, times {len(times)}")
    settled, amplitude, tau, rms, bound = shared_decay(times, values, shortest, longest)
    if bound:
        raise measure.MeasureError(f"the fitted decay time lies at the {bound} end of the search ({tau:.4g}); no decay is seen")
    if abs(amplitude[0]) < 10 * rms:
        raise measure.MeasureError(f"the decay amplitude {amplitude[0]:.3g} is within ten times the residual {rms:.3g}")
    return Decay(float(settled[0]), float(amplitude[0]), tau, rms)


# TOKEN OFFSET

def edge_shifts(reference, kicked, after):
    """Time shift of each kicked edge from its reference edge, for the edges from time after on."""
    reference = measure._increasing(reference, "reference edges", 3)
    kicked = measure._increasing(kicked, "kicked edges", 3)
    period = float(numpy.median(numpy.diff(reference)))
    chosen = reference[reference >= after]
    if len(chosen) < 3:
        raise measure.MeasureError(f"only {len(chosen)} reference edges after {after:g}")
    nearest = numpy.clip(numpy.searchsorted(kicked, chosen), 1, len(kicked) - 1)
    pick = numpy.where(numpy.abs(kicked[nearest] - chosen) < numpy.abs(kicked[nearest - 1] - chosen), nearest, nearest - 1)
    shifts = kicked[pick] - chosen
    if numpy.any(numpy.abs(shifts) > period / 4) or len(numpy.unique(pick)) != len(pick):
        raise measure.MeasureError("a kicked edge has no reference edge within a quarter period")
    return chosen, shifts


def token_offsets(times, shifts):
    """Delay of each edge's token against the mean of its two neighbours, which the other rising token made.

    The sign alternates, so the token of the first edge reads positive when it is late."""
    times = measure._increasing(times, "times", 3)
    shifts = measure._vector(shifts, "shifts")
    if len(shifts) != len(times):
        raise measure.MeasureError(f"shifts has {len(shifts)} points, times {len(times)}")
    middle = shifts[1:-1] - (shifts[:-2] + shifts[2:]) / 2
    sign = numpy.where(numpy.arange(len(middle)) % 2 == 0, 1.0, -1.0)
    return times[1:-1], sign * middle


def token_decay(reference, kicked, kick_time, period, cycles=16):
    """Decay of the rising-token offset that a kick at kick_time left on one output.

    reference and kicked are the rising edges of that output in two runs that differ only by the
    kick. The kick moves the phase of the whole ring as well, which the offset does not see. The
    fit starts on the kicked edge, the largest offset of the first three, and the result is the
    Decay over the given number of edges."""
    period = measure._positive(period, "period")
    times, shifts = edge_shifts(reference, kicked, kick_time - 1.5 * period)
    times, offsets = token_offsets(times, shifts)
    first = int(numpy.argmax(numpy.abs(offsets[:3])))
    if len(times) < first + cycles:
        raise measure.MeasureError(f"{len(times) - first} token offsets after the kicked edge, need {cycles}")
    times, offsets = times[first:first + cycles], offsets[first:first + cycles]
    if offsets[0] < 0:
        offsets = -offsets
    return fit_decay(times, offsets, period / 20, 200 * period)


# SETTLED SPACING

def cycle_steps(edges, start=0.0):
    """Times and nine phase steps of every phase-0 cycle from time start on that holds one edge of each phase."""
    if len(edges) != PHASES:
        raise measure.MeasureError(f"{len(edges)} phases of edges, need {PHASES}")
    phases = [measure._increasing(times, f"phase {k} edges") for k, times in enumerate(edges)]
    times, steps = [], []
    for begin, end in zip(phases[0][:-1], phases[0][1:]):
        if begin < start:
            continue
        found = [begin]
        for k in range(1, PHASES):
            inside = phases[k][(phases[k] > begin) & (phases[k] < end)]
            if len(inside) != 1:
                break
            found.append(inside[0])
        else:
            found.append(end)
            if numpy.all(numpy.diff(found) > 0):
                times.append(begin)
                steps.append(numpy.diff(found))
    return numpy.array(times), numpy.array(steps).reshape(-1, PHASES)


def settled_spacing(edges, start, minimum=12, drift=0.1e-12):
    """Settled spacing error of alternate cycles, from one decay shared by the nine steps of both.

    The two rising tokens take turns on phase 0, so even and odd cycles are fitted as separate
    series. A decay too slow to fit is accepted only while it moves no step by more than drift over
    the fitted cycles, and the steps of the last cycles then stand for the settled ones.
    Returns (error, settled steps of the worse parity, tau)."""
    times, steps = cycle_steps(edges, start)
    if len(times) < 2 * minimum:
        raise measure.MeasureError(f"{len(times)} whole cycles after {start:g}, need {2 * minimum}")
    count = len(times) // 2 * 2
    times, steps = times[:count], steps[:count]
    period = float(numpy.median(numpy.sum(steps, axis=1)))
    span = times[-1] - times[0]

    # Each step is taken against the mean step of its own cycle, so the settling of the period
    # itself does not enter the fit. Both parities share the time axis of the even cycles.
    deviations = steps - numpy.mean(steps, axis=1, keepdims=True)
    series = numpy.hstack([deviations[0::2], deviations[1::2]])
    settled, amplitude, tau, rms, bound = shared_decay(times[0::2], series, period / 4, span)
    if bound == "long":
        moved = numpy.max(numpy.abs(amplitude)) * (1 - numpy.exp(-span / tau))
        if moved > drift:
            raise measure.MeasureError(f"the steps still drift by {moved * 1e12:.2f} ps over the fit, slower than it can resolve")
        settled = settled + amplitude * numpy.exp(-span / tau)

    # A second, slower decay shows as a trend left in the residuals of the later half.
    elapsed = times[0::2] - times[0]
    fitted = settled + amplitude * numpy.exp(-elapsed[:, None] / tau) if bound != "long" else None
    later = elapsed >= span / 2
    if fitted is not None and numpy.count_nonzero(later) >= 3:
        residual = series[later] - fitted[later]
        slopes = numpy.polyfit(elapsed[later], residual, 1)[0]
        moved = numpy.max(numpy.abs(slopes)) * span
        if moved > drift:
            raise measure.MeasureError(f"the steps drift by {moved * 1e12:.2f} ps over the fit beyond its decay of {tau * 1e9:.1f} ns")
    worst = None
    for half in (settled[:PHASES] + period / PHASES, settled[PHASES:] + period / PHASES):
        error = measure.spacing_error(half, period)
        if worst is None or error > worst[0]:
            worst = (error, half)
    return worst[0], worst[1], tau


# OPERATING POINT

def operating_point(control, table, target, middle):
    """Band and control voltage for the target frequency: of the bands that reach it, the one whose
    interpolated control voltage lies nearest middle."""
    control = measure._increasing(control, "control", 2)
    table = numpy.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(control) or not numpy.all(numpy.isfinite(table)):
        raise measure.MeasureError(f"a table of {len(control)} frequencies a band is needed, got shape {table.shape}")
    found = []
    for band, row in enumerate(table):
        if numpy.any(numpy.diff(row) <= 0):
            raise measure.MeasureError(f"band {band} does not rise with the control voltage")
        if row[0] <= target <= row[-1]:
            found.append((abs(float(numpy.interp(target, row, control)) - middle), band, float(numpy.interp(target, row, control))))
    if not found:
        raise measure.MeasureError(f"no band reaches {target / 1e6:.0f} MHz")
    _, band, vctrl = min(found)
    return band, vctrl
