"""Jitter and phase noise estimated from the ring's impulse sensitivity and the blocks' device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate. Timing noise is the one-sided density of the output edges' timing error x
(s^2/Hz); phase noise at f0 is (2 pi f0)^2 S_x / 2 in dBc/Hz."""

import dataclasses
import math

import numpy

from .fit import FitError

BAND = (10e3, 50e6)
STAGES = 9
BOLTZMANN = 1.380649e-23

# REFERENCE
# The reference is outside the IP. Its phase noise is an assumption of the estimate: a floor of
# -150 dBc/Hz at 100 MHz that rises 10 dB a decade below a flicker corner of 10 kHz.
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_CORNER_HZ = 10e3

SOURCES = ("ring", "token", "v2i_bias", "pump", "resistor", "reference")


def _array(values, name, minimum=1):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < minimum:
        raise FitError(f"{name}: need {minimum} or more values in a list")
    if not numpy.all(numpy.isfinite(values)):
        raise FitError(f"{name}: NaN or infinite value")
    return values


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FitError(f"{name}: must be a positive number, got {value!r}")
    return float(value)


# KICK RESPONSE

@dataclasses.dataclass
class KickFit:
    period: float
    shifts: numpy.ndarray   # lasting shift of each kick (s, later positive)
    offsets: numpy.ndarray  # each train's offset for either parity (s)
    firsts: numpy.ndarray   # each train's first edge, where its count starts
    rms: float              # residual of the fit (s)

    def predicted(self, train, times, kicks):
        """Times of a train's edges nearest times in the same ring with every kick before each edge."""
        times = numpy.asarray(times, dtype=float)
        numbers = numpy.round((times - self.firsts[train]) / self.period).astype(int)
        before = numpy.searchsorted(kicks, times)
        lasting = numpy.concatenate([[0.0], numpy.cumsum(self.shifts)])[before]
        return self.offsets[train, numbers % 2] + numbers * self.period + lasting


def lasting_shifts(edges, kicks, period, skip, start):
    """Lasting timing shift of each kick (s, later positive) from the edge trains of one ring.

    edges holds one train a class of edge (both edges of every phase). Every edge from start on is
    taken as its train's offset for its parity (the two tokens that share a train), plus its count
    times the period, plus the sum of the shifts of the kicks before it. Edges less than skip after
    a kick are left out while the kicked token's offset settles. The fit is linear least squares,
    so the shifts are taken against the same ring unkicked. period is a first guess for counting."""
    kicks = _array(kicks, "kick times", 1)
    if numpy.any(numpy.diff(kicks) <= skip):
        raise FitError("kicks must come in time order, more than skip apart")
    period = _positive(period, "period")
    trains = []
    for index, train in enumerate(edges):
        train = _array(train, f"edge train {index}", 2)
        if numpy.any(numpy.diff(train) <= 0):
            raise FitError(f"edge train {index} is not in time order")
        trains.append(train[train >= start])
        if len(trains[-1]) < 2:
            raise FitError(f"edge train {index} has fewer than two edges after {start:g}")
    firsts = numpy.array([train[0] for train in trains])
    columns = 2 * len(trains) + 1 + len(kicks)
    rows, times = [], []
    for index, train in enumerate(trains):
        steps = numpy.round(numpy.diff(train) / period).astype(int)
        if numpy.any(steps != 1):
            raise FitError(f"edge train {index} skips or repeats a period at the guessed period {period:g}")
        numbers = numpy.arange(len(train))
        for time, number in zip(train, numbers):
            before = int(numpy.searchsorted(kicks, time))
            if before and time - kicks[before - 1] < skip:
                continue
            row = numpy.zeros(columns)
            row[2 * index + number % 2] = 1.0
            row[2 * len(trains)] = number
            row[2 * len(trains) + 1:2 * len(trains) + 1 + before] = 1.0
            rows.append(row)
            times.append(time)
    rows, times = numpy.array(rows), numpy.array(times)
    if len(rows) < 2 * columns or numpy.linalg.matrix_rank(rows) < columns:
        raise FitError(f"{len(rows)} edges cannot resolve {len(kicks)} kicks; is every gap between kicks read?")
    solution, _, _, _ = numpy.linalg.lstsq(rows, times, rcond=None)
    rms = float(numpy.sqrt(numpy.mean((times - rows @ solution) ** 2)))
    count = 2 * len(trains)
    return KickFit(float(solution[count]), solution[count + 1:], solution[:count].reshape(-1, 2), firsts, rms)


def token_kicks(fit, train, rising, kicks, edges_a_kick):
    """Token offset right after each kick, its decay time, and whether it alternates.

    A kick moves the token in flight. The ring keeps a share of that move for all four tokens (the
    lasting shift), and the rest is an offset of the kicked token against the others, which the
    Charlie action alone restores. rising is the kicked phase's rising train (number train in the
    fit). The first edges_a_kick rising edges after each kick, less the lasting shift, are fitted
    to d exp(-m T / tau), with one tau for every kick, either with the sign alternating from edge
    to edge (the two rising tokens of the phase set apart, d their difference) or with one sign
    (the phase's edges early or late together), whichever fits better.
    Returns (d of each kick in s, tau in s, alternating)."""
    rising, kicks = _array(rising, "rising edges", 4), _array(kicks, "kick times", 1)
    if edges_a_kick < 3:
        raise FitError("a decay needs three edges or more a kick")
    deviations = []
    for index, kick in enumerate(kicks):
        after = rising[rising > kick][:edges_a_kick]
        if len(after) < edges_a_kick or (index + 1 < len(kicks) and after[-1] > kicks[index + 1]):
            raise FitError(f"kick {index} has fewer than {edges_a_kick} rising edges before the next kick")
        deviations.append(after - fit.predicted(train, after, kicks))
    deviations = numpy.array(deviations)

    grid = numpy.geomspace(0.05, 50, 400)
    best = None
    for alternating in (True, False):
        sign = numpy.where(numpy.arange(edges_a_kick) % 2 == 0, 1.0, -1.0) if alternating else numpy.ones(edges_a_kick)
        for tau_periods in grid:
            shape = sign * numpy.exp(-numpy.arange(edges_a_kick) / tau_periods)
            amplitude = deviations @ shape / (shape @ shape)
            cost = float(numpy.sum((deviations - numpy.outer(amplitude, shape)) ** 2))
            if best is None or cost < best[0]:
                best = (cost, tau_periods, amplitude, alternating)
    _, tau_periods, amplitude, alternating = best
    if tau_periods in (grid[0], grid[-1]):
        raise FitError(f"the token offset shows no decay between {grid[0]} and {grid[-1]} periods")
    return (2 * amplitude if alternating else amplitude), tau_periods * fit.period, alternating


def kick_phases(kicks, rising, period):
    """Phase (0 to 1) of each kick's middle in the cycle of the kicked phase, from its last rising edge."""
    kicks = _array(kicks, "kick times", 1)
    rising = _array(rising, "rising edges", 2)
    last = numpy.searchsorted(rising, kicks) - 1
    if numpy.any(last < 0):
        raise FitError("a kick comes before the first rising edge")
    return numpy.mod((kicks - rising[last]) / _positive(period, "period"), 1.0)


# RING SOURCES

def periodic(phases, values, at):
    """Linear interpolation of a function of phase (0 to 1), periodic."""
    phases, values = _array(phases, "phases", 2), _array(values, "values", 2)
    if len(phases) != len(values):
        raise FitError(f"{len(phases)} phases for {len(values)} values")
    if numpy.any((phases < 0) | (phases >= 1)):
        raise FitError("phases must lie in 0 to 1")
    order = numpy.argsort(phases)
    return numpy.interp(numpy.asarray(at, dtype=float), phases[order], values[order], period=1.0)


def flicker_fit(frequency, density):
    """Flicker amplitude A (unit^2) and white level B (unit^2/Hz) of density = A / f + B, fitted with
    relative weights, and the largest relative misfit."""
    frequency, density = _array(frequency, "frequency", 3), _array(density, "density", 3)
    if len(frequency) != len(density) or numpy.any(frequency <= 0) or numpy.any(density <= 0):
        raise FitError("flicker_fit needs positive densities at positive frequencies, as many of each")
    basis = numpy.column_stack([1 / frequency, numpy.ones_like(frequency)]) / density[:, None]
    (amplitude, white), _, _, _ = numpy.linalg.lstsq(basis, numpy.ones_like(frequency), rcond=None)
    amplitude, white = max(float(amplitude), 0.0), max(float(white), 0.0)
    if amplitude == 0 and white == 0:
        raise FitError("the noise fits neither flicker nor white")
    misfit = float(numpy.max(numpy.abs((amplitude / frequency + white) / density - 1)))
    return amplitude, white, misfit


def cyclostationary(sensitivity, white, flicker):
    """Rate noise of the ring's timing from one stage's sources at instants along the cycle.

    sensitivity (s/C) is the timing shift per unit charge into the stage output at each instant,
    white (A^2/Hz) and flicker (A^2, density flicker / f) the short-circuit noise current into that
    node. White noise enters through the rms of sensitivity times noise. Flicker enters through the
    cycle mean of sensitivity times the flicker amplitude, taken apart over the rising half (the
    pull-up devices) and the falling half (the pull-down devices), since those devices are
    independent and their shares must not cancel; the two add in power.
    Returns (white, flicker) of the rate dx/dt: density white + flicker / f (1/Hz)."""
    sensitivity = _array(sensitivity, "sensitivity", 2)
    white, flicker = _array(white, "white noise", 2), _array(flicker, "flicker noise", 2)
    if not len(sensitivity) == len(white) == len(flicker):
        raise FitError("sensitivity, white and flicker need one value an instant each")
    if numpy.any(white < 0) or numpy.any(flicker < 0):
        raise FitError("noise densities cannot be negative")
    rate_white = float(numpy.mean(sensitivity ** 2 * white))
    amplitude = numpy.sqrt(flicker)
    halves = [numpy.mean(numpy.where(sensitivity > 0, sensitivity, 0) * amplitude),
              numpy.mean(numpy.where(sensitivity < 0, sensitivity, 0) * amplitude)]
    return rate_white, float(sum(half ** 2 for half in halves))


# LOOP

@dataclasses.dataclass
class Sources:
    """Noise inputs at one lock point. Rates are densities of dx/dt (white + flicker / f, 1/Hz)
    for all nine stages; vctrl densities in V^2/Hz; pump current density in A^2/Hz while on."""
    divide: int
    fref: float
    kvco_hz_v: float
    icp_a: float
    reset_s: float
    r_ohm: float
    c1_f: float
    c2_f: float
    temp_c: float
    ring_white: float
    ring_flicker: float
    token_white: float
    token_flicker: float
    token_tau_s: float
    token_alternating: bool
    vctrl_white: float
    vctrl_flicker: float
    pump_white: float
    pump_flicker: float

    def __post_init__(self):
        if isinstance(self.divide, bool) or not isinstance(self.divide, int) or self.divide < 1:
            raise FitError(f"divide: expected a whole number of 1 or more, got {self.divide!r}")
        for field in dataclasses.fields(self):
            if field.name in ("divide", "temp_c", "token_alternating"):
                continue
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FitError(f"{field.name}: expected a number, got {value!r}")
            positive = field.name in ("fref", "kvco_hz_v", "icp_a", "reset_s", "r_ohm", "c1_f", "c2_f", "token_tau_s")
            if value < 0 or (positive and value == 0):
                raise FitError(f"{field.name}: must be {'positive' if positive else 'zero or more'}, got {value}")
        if not isinstance(self.token_alternating, bool):
            raise FitError(f"token_alternating: expected True or False, got {self.token_alternating!r}")
        if not isinstance(self.temp_c, (int, float)) or not -273.15 < self.temp_c < 500:
            raise FitError(f"temp_c: expected a temperature in C, got {self.temp_c!r}")

    @property
    def f0(self):
        return self.divide * self.fref


def response(gain, frequency):
    """Open-loop gain L(j 2 pi f) of a python-control transfer function."""
    numerator, denominator = (numpy.asarray(part[0][0], dtype=float) for part in (gain.num, gain.den))
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return numpy.polyval(numerator, s) / numpy.polyval(denominator, s)


def token_density(sources, frequency):
    """Density (s^2/Hz) of the difference d of the two rising tokens, restored with time constant tau."""
    omega = 2 * math.pi * numpy.asarray(frequency, dtype=float)
    rate = sources.token_white + sources.token_flicker / numpy.asarray(frequency, dtype=float)
    return rate / (omega ** 2 + sources.token_tau_s ** -2)


def resistor_vctrl(sources, frequency):
    """4kTR of the filter resistor at vctrl: R in series with C1, C2 across, the pump open."""
    series = sources.c1_f * sources.c2_f / (sources.c1_f + sources.c2_f)
    share = sources.c1_f / (sources.c1_f + sources.c2_f)
    omega = 2 * math.pi * numpy.asarray(frequency, dtype=float)
    thermal = 4 * BOLTZMANN * (sources.temp_c + 273.15) * sources.r_ohm
    return thermal * share ** 2 / (1 + (omega * sources.r_ohm * series) ** 2)


def reference_dbc(frequency):
    frequency = numpy.asarray(frequency, dtype=float)
    return REFERENCE_FLOOR_DBC + 10 * numpy.log10(1 + REFERENCE_CORNER_HZ / frequency)


def densities(sources, gain, frequency):
    """Output timing density (s^2/Hz) of each source at the offsets given, with the loop closed.

    VCO-side sources (ring, V2I and bias, filter resistor) see 1/(1 + L), reference and pump
    L/(1 + L) in timing, which is N L/(1 + L) in phase. The token offset is restored by the
    Charlie action with its own time constant. Where it alternates, the output's rising edges
    come in turn from the two rising tokens, so the difference d appears as (-1)^n d/2, whose
    density is d's about f0/2, folded to the offset; the loop holds only the token that fb
    counts, so at even N it also sees d/2 and moves the common mode by L/(1 + L) d/2, while at
    odd N fb counts the two tokens in turn and d reaches the loop near fref/2, where its gain is
    small. Where the offset moves the phase's edges together, it adds to the output's timing
    like any VCO-side source."""
    frequency = _array(frequency, "frequency", 1)
    if numpy.any(frequency <= 0) or numpy.any(frequency >= sources.f0 / 2):
        raise FitError(f"offsets must lie between 0 and f0/2 ({sources.f0 / 2:g} Hz)")
    loop = response(gain, frequency)
    vco = numpy.abs(1 / (1 + loop)) ** 2
    held = numpy.abs(loop / (1 + loop)) ** 2
    omega = 2 * math.pi * frequency
    to_timing = 1 / (2 * math.pi * sources.f0) ** 2

    found = {}
    found["ring"] = (sources.ring_white + sources.ring_flicker / frequency) / omega ** 2 * vco
    if sources.token_alternating:
        folded = token_density(sources, sources.f0 / 2 - frequency) + token_density(sources, sources.f0 / 2 + frequency)
        found["token"] = folded / 4 + (token_density(sources, frequency) / 4 * held if sources.divide % 2 == 0 else 0.0)
    else:
        found["token"] = token_density(sources, frequency) * vco
    vctrl = sources.vctrl_white + sources.vctrl_flicker / frequency
    found["v2i_bias"] = sources.kvco_hz_v ** 2 * vctrl / frequency ** 2 * to_timing * vco
    found["resistor"] = sources.kvco_hz_v ** 2 * resistor_vctrl(sources, frequency) / frequency ** 2 * to_timing * vco
    duty = sources.reset_s * sources.fref
    pump = duty * (sources.pump_white + sources.pump_flicker / frequency)
    found["pump"] = pump / (sources.icp_a * sources.fref) ** 2 * held
    found["reference"] = 2 * 10 ** (reference_dbc(frequency) / 10) / (2 * math.pi * sources.fref) ** 2 * held
    return found


def free_ring_dbc(sources, frequency):
    """Phase noise (dBc/Hz) of the free-running ring from its own devices, without the loop."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = (sources.ring_white + sources.ring_flicker / frequency) / (2 * math.pi * frequency) ** 2
    return dbc(density, sources.f0)


def dbc(density, f0):
    return 10 * numpy.log10((2 * math.pi * f0) ** 2 * numpy.asarray(density, dtype=float) / 2)


def integrated(frequency, density, band=BAND):
    """rms jitter (s) of a timing density over the band, trapezoidal on the points given inside it."""
    frequency, density = _array(frequency, "frequency", 2), _array(density, "density", 2)
    if len(frequency) != len(density) or numpy.any(numpy.diff(frequency) <= 0) or numpy.any(density < 0):
        raise FitError("integrated needs rising offsets and densities of zero or more, one each")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise FitError(f"the offsets {frequency[0]:g} to {frequency[-1]:g} Hz do not cover {band[0]:g} to {band[1]:g} Hz")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    return float(numpy.sqrt(numpy.trapezoid(density[inside], frequency[inside])))


def offsets(points_a_decade=40, band=BAND):
    decades = math.log10(band[1] / band[0])
    return numpy.geomspace(band[0], band[1], int(round(decades * points_a_decade)) + 1)


def estimate(sources, gain, frequency=None):
    """rms jitter (s) over BAND of each source and of all together."""
    frequency = offsets() if frequency is None else frequency
    found = densities(sources, gain, frequency)
    shares = {name: integrated(frequency, density) for name, density in found.items()}
    shares["total"] = integrated(frequency, sum(found.values()))
    return shares


def worst(estimates):
    """The lock point whose total jitter is largest, from {divide: shares}."""
    if not estimates:
        raise FitError("no lock point to pick the worst from")
    return max(estimates.items(), key=lambda item: item[1]["total"])
