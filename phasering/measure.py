"""Clock, phase, lock, power and band figures from simulated waveforms."""

import numpy

PHASES = 9


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _vector(values, name, minimum=0):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {array.shape}")
    if len(array) < minimum:
        raise MeasureError(f"{name}: {len(array)} points, need at least {minimum}")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name}: NaN or infinite value")
    return array


def _increasing(values, name, minimum=0):
    array = _vector(values, name, minimum)
    if numpy.any(numpy.diff(array) <= 0):
        raise MeasureError(f"{name}: not increasing")
    return array


def _positive(value, name):
    value = float(value)
    if not numpy.isfinite(value) or value <= 0:
        raise MeasureError(f"{name}: must be positive, got {value}")
    return value


def _count(value, name):
    if isinstance(value, bool) or int(value) != value or value < 1:
        raise MeasureError(f"{name}: must be a positive whole number, got {value}")
    return int(value)


# EDGES AND FREQUENCY

def crossings(time, value, level, edge):
    """Linearly interpolated times where value crosses level on a "rise" or "fall" edge."""
    time = _increasing(time, "time", 2)
    value = _vector(value, "value")
    if len(value) != len(time):
        raise MeasureError(f"value has {len(value)} points, time {len(time)}")
    level = float(level)
    if not numpy.isfinite(level):
        raise MeasureError("level: NaN or infinite")

    # A sample exactly at the level counts as above, so rises and falls alternate.
    above = value >= level
    if edge == "rise":
        index = numpy.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = numpy.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing_in(time, value, level, edge, start, stop):
    """The one crossing of level on edge in [start, stop)."""
    start, stop = float(start), float(stop)
    if not start < stop:
        raise MeasureError(f"window [{start}, {stop}] is empty")
    times = crossings(time, value, level, edge)
    found = times[(times >= start) & (times < stop)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {edge} crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, need exactly one")
    return float(found[0])


def frequency(time, value, level, periods):
    """Mean frequency over the last periods full periods between rising crossings."""
    periods = _count(periods, "periods")
    edges = crossings(time, value, level, "rise")
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising crossings, need {periods + 1} for {periods} periods")
    return periods / (edges[-1] - edges[-1 - periods])


def high_times(time, value, level, start, stop):
    """Widths of the high pulses that rise in [start, stop) and fall before the run ends."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    start, stop = float(start), float(stop)
    if not start < stop:
        raise MeasureError(f"window [{start}, {stop}] is empty")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    return numpy.array(widths)


# PHASE SPACING

def phase_spacings(edges, period):
    """Nine steps from phase K to K+1 after the last complete phase-0 cycle, each in [0, period)."""
    period = _positive(period, "period")
    if len(edges) != PHASES:
        raise MeasureError(f"{len(edges)} phases of edges, need {PHASES}")
    phases = [_increasing(times, f"phase {k} edges") for k, times in enumerate(edges)]

    # A next phase-0 edge over 1.5 periods away means a lost edge, so that cycle is passed over.
    for start, following in zip(phases[0][-2::-1], phases[0][:0:-1]):
        if following - start >= 1.5 * period:
            continue
        times = [start]
        for k in range(1, PHASES):
            later = phases[k][(phases[k] >= start) & (phases[k] < start + period)]
            if len(later) == 0:
                break
            times.append(later[0])
        else:
            times.append(following)
            return numpy.mod(numpy.diff(times), period)
    raise MeasureError("no phase-0 edge is followed by an edge of every phase within one period")


def spacing_error(steps, period):
    """Largest distance of a phase step from period/9, with the steps taken in time order."""
    period = _positive(period, "period")
    steps = _vector(steps, "steps")
    if len(steps) != PHASES:
        raise MeasureError(f"{len(steps)} steps, need {PHASES}")
    if numpy.any((steps < 0) | (steps >= period)):
        raise MeasureError("steps must lie in [0, period)")

    # Phases out of order wrap their steps, so the sum holds extra whole periods.
    total = numpy.sum(steps)
    cycle = total - period * (round(total / period) - 1)
    positions = numpy.sort(numpy.mod(numpy.concatenate(([0.0], numpy.cumsum(steps[:-1]))), cycle))
    ordered = numpy.diff(numpy.append(positions, positions[0] + cycle))
    return float(numpy.max(numpy.abs(ordered - period / PHASES)))


# LOOP

def phase_errors(ref_edges, fb_edges, ref_period):
    """Per reference edge, nearest feedback edge minus reference edge (positive when fb is late)."""
    ref_period = _positive(ref_period, "ref_period")
    ref = _increasing(ref_edges, "ref_edges", 1)
    fb = _increasing(fb_edges, "fb_edges", 1)

    after = numpy.minimum(numpy.searchsorted(fb, ref), len(fb) - 1)
    before = numpy.maximum(after - 1, 0)
    nearest = numpy.where(numpy.abs(fb[after] - ref) < numpy.abs(fb[before] - ref), fb[after], fb[before])
    errors = nearest - ref
    paired = numpy.abs(errors) <= ref_period / 2
    if 2 * numpy.count_nonzero(paired) < len(ref):
        raise MeasureError(f"only {numpy.count_nonzero(paired)} of {len(ref)} reference edges have a feedback edge")
    return errors[paired]


def lock_cycles(errors, window=50e-12, step=5e-12):
    """Consecutive cycles at the end with |error| <= window and a change from the cycle before below step."""
    errors = _vector(errors, "errors", 1)
    count = 0
    for index in range(len(errors) - 1, 0, -1):
        if abs(errors[index]) > window or abs(errors[index] - errors[index - 1]) >= step:
            break
        count += 1
    return count


def lock_entry(errors, window=50e-12, step=5e-12):
    """Index of the cycle from which the errors hold the lock definition to the end, or None if the last
    cycle is out of it. An entry at index 0 is never given, since the first cycle has no change to judge."""
    count = lock_cycles(errors, window, step)
    return len(errors) - count if count else None


def slipped_cycles(errors, period):
    """Whole reference periods that fb has lost (positive) or gained by the last cycle, from errors taken
    in turn, each fb edge against its own reference edge. An excursion past half a period that comes
    back is no slip, since the detector still reads it the right way."""
    period = _positive(period, "period")
    errors = _vector(errors, "errors", 1)
    return int(numpy.round(errors[-1] / period))


def later_time(flag, phase):
    """A time to lock under the one lock definition: the later of the lock flag and the phase error
    entering the definition for good. Either missing (None or infinite) leaves no lock."""
    times = [float("inf") if value is None else float(value) for value in (flag, phase)]
    if any(numpy.isnan(value) for value in times):
        raise MeasureError(f"lock times must be numbers, got flag {flag} and phase {phase}")
    return max(times)


def count_errors(clk_edges, fb_edges, n):
    """Number of feedback periods that do not hold exactly n clock rising edges."""
    n = _count(n, "n")
    clk = _increasing(clk_edges, "clk_edges")
    fb = _increasing(fb_edges, "fb_edges", 2)
    counts = numpy.diff(numpy.searchsorted(clk, fb, side="left"))
    return int(numpy.count_nonzero(counts != n))


def flag_clear_cycles(time, flag, level, start, period, cycles):
    """Cycles, of `cycles` periods from start, whose flag is below level half a period into the cycle."""
    time = _vector(time, "time", 2)
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time: goes backwards")
    flag = numpy.asarray(flag, dtype=float)
    if flag.shape != time.shape:
        raise MeasureError("flag and time differ in length")
    samples = start + (numpy.arange(_count(cycles, "cycles")) + 0.5) * period
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasureError(f"the flag's samples from {samples[0]:.4g} to {samples[-1]:.4g} s lie outside the run")
    return int(numpy.count_nonzero(numpy.interp(samples, time, flag) < level))


# POWER

def average_power(time, supply_current, vdd, start, stop):
    """Mean of vdd times the delivered current over [start, stop]; pass -i(vsource) for ngspice."""
    time = _increasing(time, "time", 2)
    current = _vector(supply_current, "supply_current")
    if len(current) != len(time):
        raise MeasureError(f"supply_current has {len(current)} points, time {len(time)}")
    vdd = _positive(vdd, "vdd")
    start, stop = float(start), float(stop)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window [{start}, {stop}] not inside the run [{time[0]}, {time[-1]}]")

    inside = (time > start) & (time < stop)
    window_time = numpy.concatenate(([start], time[inside], [stop]))
    window_current = numpy.concatenate(([numpy.interp(start, time, current)], current[inside],
                                        [numpy.interp(stop, time, current)]))
    charge = numpy.sum(numpy.diff(window_time) * (window_current[1:] + window_current[:-1]) / 2)
    return float(vdd * charge / (stop - start))


# OSCILLATOR BANDS

def band_figures(bands):
    """Lowest and highest frequency over the bands and the smallest overlap of adjacent codes in percent."""
    table = numpy.asarray(bands, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise MeasureError(f"need two or more (f_low, f_high) bands, got shape {table.shape}")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError("bands: NaN or infinite value")
    low, high = table[:, 0], table[:, 1]
    if numpy.any(high <= low):
        raise MeasureError(f"bands {numpy.flatnonzero(high <= low).tolist()} have f_high <= f_low")

    shared = numpy.minimum(high[:-1], high[1:]) - numpy.maximum(low[:-1], low[1:])
    span = numpy.maximum(high[:-1] - low[:-1], high[1:] - low[1:])
    return {
        "f_min": float(low.min()),
        "f_max": float(high.max()),
        "overlap_min_pct": float(numpy.min(shared / span) * 100),
    }


def kvco_table(vctrl, freq):
    """Midpoint control voltages, Kvco in Hz/V and Kvco over the midpoint frequency in 1/V."""
    vctrl = _increasing(vctrl, "vctrl", 2)
    freq = _vector(freq, "freq")
    if len(freq) != len(vctrl):
        raise MeasureError(f"freq has {len(freq)} points, vctrl {len(vctrl)}")
    mid_v = (vctrl[1:] + vctrl[:-1]) / 2
    kvco = numpy.diff(freq) / numpy.diff(vctrl)
    return mid_v, kvco, kvco / ((freq[1:] + freq[:-1]) / 2)


def wrong_corrections(offsets, deltas):
    """Number of responses whose vctrl change is zero or opposite in sign to the applied offset."""
    offsets = _vector(offsets, "offsets", 1)
    deltas = _vector(deltas, "deltas")
    if len(deltas) != len(offsets):
        raise MeasureError(f"deltas has {len(deltas)} values, offsets {len(offsets)}")
    if numpy.any(offsets == 0):
        raise MeasureError("a zero offset has no expected correction")
    return int(numpy.count_nonzero(numpy.sign(deltas) != numpy.sign(offsets)))


# REFERENCE SPUR

def reference_spur(time, value, fref, kvco, periods, spread=0.1, floor_dbc=-80.0, steps_a_period=50):
    """Reference spur (dBc) of a ring whose control carries value, from the fref component of the last
    periods whole reference periods of the record. Returns the spur, the component's peak amplitude (V),
    the drift taken out (V/s) and the largest departure of one period's component from their mean,
    as a share of the mean. The record repeats when that departure stays within spread of the mean,
    or within the amplitude of a floor_dbc spur, so that a ripple far below any limit that still
    creeps with the loop's slow tail is read."""
    time = _increasing(time, "time", 2)
    value = _vector(value, "value")
    if len(value) != len(time):
        raise MeasureError(f"value has {len(value)} points, time {len(time)}")
    if fref is None or kvco is None:
        raise MeasureError("fref and kvco must be given")
    fref, kvco = _positive(fref, "fref"), _positive(kvco, "kvco")
    periods = _count(periods, "periods")
    if periods < 2:
        raise MeasureError("two or more periods are needed to show the ripple repeats")
    period = 1 / fref
    start = time[-1] - periods * period
    if start < time[0]:
        raise MeasureError(f"the record holds {(time[-1] - time[0]) / period:.2f} reference periods, need {periods}")

    # One period's samples, with its ends interpolated
    def window(index):
        low, high = start + index * period, start + (index + 1) * period
        inside = (time > low) & (time < high)
        t = numpy.concatenate(([low], time[inside], [high]))
        v = numpy.concatenate(([numpy.interp(low, time, value)], value[inside], [numpy.interp(high, time, value)]))
        if numpy.max(numpy.diff(t)) > period / steps_a_period:
            raise MeasureError(f"period {index} has a step over 1/{steps_a_period} of the reference period")
        return t, v

    def integral(t, v):
        return numpy.sum(numpy.diff(t) * (v[1:] + v[:-1]) / 2)

    cycles = [window(index) for index in range(periods)]

    # Drift
    # A slow settling tail leaks into the fref sum, so the straight line through the period means is
    # taken out first. A record that repeats has equal means, and loses nothing.
    middles = start + (numpy.arange(periods) + 0.5) * period
    means = numpy.array([integral(t, v) / period for t, v in cycles])
    slope = float(numpy.polyfit(middles, means, 1)[0])

    # Fourier sum at fref
    omega = 2 * numpy.pi * fref
    components = numpy.array([2 / period * integral(t, (v - slope * t) * numpy.exp(-1j * omega * t)) for t, v in cycles])
    mean = numpy.mean(components)
    amplitude = float(abs(mean))
    if amplitude < 1e-9:
        raise MeasureError(f"the record's fref component is {amplitude:.3g} V, below 1 nV: a flat record")
    departure = float(numpy.max(numpy.abs(components - mean)) / amplitude)
    floor = 2 * fref * 10 ** (floor_dbc / 20) / kvco
    if departure * amplitude > max(spread * amplitude, floor):
        raise MeasureError(f"the fref component moves by {departure * 100:.1f} % of its mean between periods, "
                           f"more than {spread * 100:g} %: the record does not repeat")

    # Narrowband FM: each sideband stands at half the peak phase deviation Kvco Vpeak / fref, so
    # the spur is 20 log10(Kvco Vpeak / (2 fref)), and floor above is its inverse.
    dbc = 20 * numpy.log10(kvco * amplitude / (2 * fref))
    return {"dbc": float(dbc), "amplitude_v": amplitude, "slope_v_s": slope, "departure": departure}
