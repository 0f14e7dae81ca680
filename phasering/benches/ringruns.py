"""Transistor ring runs that several benches share."""

import os

import numpy

from .. import corners, measure, spice, tokens, waves
from ..model import extract
from . import parts, whole

# Six points hold the cubic stand-in over the control range. Each runs 36 ns, so that its last
# eight periods start after the ring settles down to about 280 MHz (band 0 of the drawn ring at
# 0.4 V at ss).
FIT_CONTROL = [0.4, 0.6, 0.8, 1.0, 1.2, 1.3]
FIT_RUN = 36e-9
# The runs at vmid only pick the band (loop, inlock and lanes benches): 20 ns, the last four periods,
# which band 7 of the drawn ring holds at ss (near 300 MHz).
BAND_RUN = 20e-9
BAND_PERIODS = 4

# SHORT RUNS
# A ring released from reset settles as its tokens spread, slowest at 0.5 V and at the hot
# extreme. Benches whose runs stop soon after that refuse a reading that starts before SETTLE,
# which catches a ring far slower than the run length was set for.
SETTLE = 12e-9

# RING TIMING
DIVIDE = 8
RESET_UNTIL = 1e-9
TIMING_RUN = 40e-9
TIMING_RUNS = 3
LEAVES_TIMING = ["ring", "bias", "buffer", "divider"]

# RING STEP
STEP_AT = 24e-9
STEP_RUN = 54e-9
STEP_SIZE = 0.06
STEP_SETTLE = 20e-9  # about six ring lags at ss

# SPACING RUNS
# The starving references settle in about 3 ns, and the spacing within about 10 ns of the ring's
# start, so the probes read from 6 ns and the fit starts at 10 ns.
TARGET = 800e6
VMID = 0.85
# A probe holds four rising edges after PROBE_FROM_NS down to about 330 MHz, band 3 of the drawn ring at vmid at ss.
PROBE_NS = 18
PROBE_FROM_NS = 6
SECOND_VCTRL_STEP = 0.1
CONTROL_RANGE = (0.4, 1.3)
# The control range of the frequency plan, where the pump's currents match.
LOCK_RANGE = (0.5, 1.2)
RUN_NS = 38
FIT_FROM_NS = 10
STEPS_A_CYCLE = 200
LANES = 4


# BIAS LEVELS

def levels_deck(corner, moved=None):
    vdd = (moved or {}).get("vdd") or parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", parts.bias_lines(), f"Xv2i_load ibias_v2i ibias_v2i 0 0 {parts.V2I_LOAD}",
            ".control", "set wr_singlescale", "set wr_vecnames", "op", "print v(vmid) v(vlo) v(vhi)", "quit", ".endc"]
    return parts.deck("bias levels", corner, ["bias"], [], "\n".join(body), **(moved or {}))


def bias_levels(folder, corner, moved=None):
    text = spice.run(folder, "levels", levels_deck(corner, moved))
    found = spice.values(text.replace("v(", "").replace(")", ""))
    return {name: found[name] for name in ("vmid", "vlo", "vhi")}


# TRANSISTOR RING AND DIVIDER

def ring_deck(corner, points, moved=None, run=24e-9, runs=None):
    """The ring with its buffers at each (band, vctrl) point.
    moved holds a supply and temperature in place of the corner's, for checks outside signoff,
    and runs a run length for each point in place of run."""
    runs = [run] * len(points) if runs is None else list(runs)
    if len(runs) != len(points):
        raise ValueError(f"{len(runs)} run lengths for {len(points)} points")
    vdd = (moved or {}).get("vdd") or parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", "Vctrl vctrl 0 dc 0.85", parts.control_sources(vdd, 0), parts.bias_lines(), parts.ring_lines()]
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, ((band, vctrl), stop) in enumerate(zip(points, runs)):
        for bit, level in enumerate(parts.band_bits(band)):
            body.append(f"alter vb{bit} dc = {level * vdd:g}")
        body += [f"alter vctrl dc = {vctrl:g}", f"tran 5p {stop:g} 0 14p", f"wrdata point{index}.txt v(q0)", "destroy all"]
    body += ["quit", ".endc"]
    return parts.deck("ring fit", corner, parts.LEAVES_RING, ["pll", "wires"], "\n".join(body), **(moved or {}))


def frequencies(folder, count, vdd, periods=8, settle=None):
    """Ring frequency of each point of a ring_deck run over its last periods, which must start
    after settle where it is given."""
    found = []
    for index in range(count):
        time, q0 = waves.require(waves.read_wrdata(folder / f"point{index}.txt"), "time", "v(q0)")
        if settle is None:
            found.append(measure.frequency(time, q0, vdd / 2, periods))
        else:
            found.append(settled_frequency(time, q0, vdd / 2, periods, settle))
    return numpy.array(found)


def settled_frequency(time, value, level, periods, settle):
    """Frequency over the last periods of a run, refused where they start before settle."""
    frequency = measure.frequency(time, value, level, periods)
    start = measure.crossings(time, value, level, "rise")[-1 - periods]
    if start < settle:
        raise measure.MeasureError(f"the last {periods} periods start at {start * 1e9:.2f} ns, "
                                   f"before the ring settles at {settle * 1e9:g} ns")
    return frequency


def clock_to_fb(clock, divided, divide):
    """Mean delay from the clock edge that ends a count to the rising edge of fb, once the count is right."""
    if measure.count_errors(clock, divided, divide):
        raise measure.MeasureError(f"the transistor divider did not divide by {divide} in the fit run")
    delays = [edge - clock[clock < edge][-1] for edge in divided[1:]]
    return float(numpy.mean(delays))


def band_probe(folder, corner, band, vctrl, vdd):
    """Ring frequency at one band and vctrl from a BAND_RUN run, over its last BAND_PERIODS periods."""
    where = folder / f"probe_b{band}_{vctrl:.4f}"
    spice.run(where, "probe", ring_deck(corner, [(band, vctrl)], run=BAND_RUN))
    return float(frequencies(where, 1, vdd, BAND_PERIODS)[0])


def band_and_guess(folder, corner, vmid, vdd, target=TARGET):
    """The band that the control logic's search picks at vmid, probing only the bands it visits, and
    a first vctrl for the target by a secant through one more run SECOND_VCTRL_STEP away."""
    band, seen = search_band(lambda band: band_probe(folder, corner, band, vmid, vdd), target)
    first = seen[band]
    step = SECOND_VCTRL_STEP if first < target else -SECOND_VCTRL_STEP
    second = checked(band_probe(folder, corner, band, vmid + step, vdd), band)
    if second == first:
        raise measure.MeasureError(f"band {band} does not move with vctrl")
    guess = vmid + step * (target - first) / (second - first)
    return band, float(numpy.clip(guess, FIT_CONTROL[0], FIT_CONTROL[-1]))


# REACH PROBE
# A lock point the loop can hold lies inside the control range, where band 0 at the top is the
# fastest setting. Benches that need the target probe that setting first and stop before their
# other runs where the ring falls short, since no figure they print could come from a held lock.
REACH_BAND = 0
REACH_TOLERANCE = 0.02


def check_reach(frequency, target, tolerance, vctrl=LOCK_RANGE[1]):
    """The reach probe's frequency, or MeasureError where it lies more than tolerance below target."""
    checked(frequency, REACH_BAND)
    if frequency < target * (1 - tolerance):
        raise measure.MeasureError(f"band {REACH_BAND} does not reach {target / 1e6:.0f} MHz: it runs at {frequency / 1e6:.1f} MHz "
                                   f"at {vctrl:.2f} V, the top of the control range, over {tolerance:.0%} below")
    return frequency


def reach(folder, corner, vdd, target, tolerance):
    """check_reach on one BAND_RUN run of band 0 at the top of the control range."""
    return check_reach(band_probe(folder, corner, REACH_BAND, LOCK_RANGE[1], vdd), target, tolerance)


def bands_at_vmid(folder, corner, levels, vdd):
    """Frequency of every band at vmid from short runs, for the band choice."""
    spice.run(folder, "bands", ring_deck(corner, [(band, levels["vmid"]) for band in range(8)], run=BAND_RUN))
    return frequencies(folder, 8, vdd, BAND_PERIODS)


def choose_band(at_vmid, target):
    """The band nearest the target at vmid, ties to the faster band, as the band search picks."""
    distance = numpy.abs(numpy.log(at_vmid / target))
    return int(min(range(len(at_vmid)), key=lambda band: (round(distance[band], 4), band)))


# RING TIMING

def timing_deck(corner, band, vctrl):
    """Ring, buffers and divider as in the pll, released from one reset, at a fixed vctrl."""
    vdd = parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Vctrl vctrl 0 dc {vctrl:.6g}", parts.bias_lines(), parts.ring_lines()]
    for bit, level in enumerate(parts.band_bits(band)):
        body += [f"Vb{bit} b{bit}_drive 0 dc {level * vdd:g}", f"Rb{bit} b{bit}_drive b{bit} 100"]
    body += whole.step(vdd, RESET_UNTIL, "rst", "rst")
    body += [f"Vn n_drive 0 dc {vdd:g}", "Rn0 n_drive n0 100", "Rn1 n_drive n1 100", "Vquiet quiet 0 dc 0",
             "Xdivider q0 n0 n1 rst quiet quiet fb lockwin vdd 0 divider",
             ".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 5p {TIMING_RUN:g} 0 10p", "wrdata timing.txt v(q0) v(fb)", "quit", ".endc"]
    return parts.deck("ring timing", corner, LEAVES_TIMING, ["pll", "wires"], "\n".join(body))


def timing(folder, corner, band, vctrl, vdd):
    spice.run(folder, "timing", timing_deck(corner, band, vctrl))
    time, q0, fb = waves.require(waves.read_wrdata(folder / "timing.txt"), "time", "v(q0)", "v(fb)")
    divided = measure.crossings(time, fb, vdd / 2, "rise")
    if len(divided) < 2:
        raise measure.MeasureError(f"the divider gave {len(divided)} rising edges in the timing run")
    return measure.frequency(time, q0, vdd / 2, 16), divided[0]


def lock_point(folder, corner, band, fitted, vdd, run_timing=None, control=None):
    """vctrl for N x fref, refined by secant steps on timing runs, and the first fb edge after reset there.
    run_timing replaces the ring-and-divider timing run, and control the fit points' vctrl values."""
    run_timing = run_timing or timing
    control = FIT_CONTROL if control is None else control
    target = DIVIDE * whole.FREF
    grid = numpy.linspace(control[0], control[-1], 2001)
    curve = numpy.polynomial.polynomial.polyval(grid, numpy.polynomial.polynomial.polyfit(control, fitted, 3))
    if not curve.min() < target < curve.max():
        raise measure.MeasureError(f"band {band} does not reach {target / 1e6:.0f} MHz")
    nearest = numpy.argmin(numpy.abs(curve - target))
    guesses = [float(grid[nearest]), float(grid[nearest]) + 0.02 * target / numpy.gradient(curve, grid)[nearest]]
    points = []
    for run in range(TIMING_RUNS):
        vctrl = guesses[run] if run < len(guesses) else secant(points[-2:], target)[0]
        (folder / f"timing_{run}").mkdir(exist_ok=True)
        points.append((vctrl, *run_timing(folder / f"timing_{run}", corner, band, vctrl, vdd)))
    best = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    vlock, first_fb = secant(best, target)
    return vlock, first_fb, abs(best[0][1] - target)


def secant(points, target):
    """vctrl and first fb edge where the measured frequency meets the target, from two timing runs."""
    (v1, f1, t1), (v2, f2, t2) = points
    share = (target - f1) / (f2 - f1)
    return v1 + share * (v2 - v1), t1 + share * (t2 - t1)


# RING STEP

def step_deck(corner, band, vctrl, divide=DIVIDE):
    """Ring, buffers and divider at N, with vctrl stepped up once the ring has spread its tokens."""
    vdd = parts.supplies(corner)
    high = vctrl + STEP_SIZE
    n = divide - 5
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Vctrl vctrl 0 pwl(0 {vctrl:g} {STEP_AT:g} {vctrl:g} {STEP_AT + 100e-12:g} {high:g})",
            parts.control_sources(vdd, band), parts.bias_lines(), parts.ring_lines(),
            *parts.drive("n0", "n0", (n & 1) * vdd), *parts.drive("n1", "n1", (n >> 1) * vdd), f"Vdrst drst_drive 0 pwl(0 {vdd:g} 3n {vdd:g} 3.1n 0)",
            "Rdrst drst_drive drst 100", "Vquiet quiet 0 dc 0", "Xdivider q0 n0 n1 drst quiet quiet fb lockwin vdd 0 divider",
            ".option klu", *parts.control_lines(f"tran 5p {STEP_RUN:g} 0 14p", "wrdata step.txt v(q0) v(fb)")]
    return parts.deck("ring step and divider", corner, ["ring", "bias", "buffer", "divider"], ["pll", "wires"], "\n".join(body))


def window_frequency(edges):
    """Frequency over the rising edges given, taken over an even number of periods so that the two
    rising tokens of a phase cancel."""
    edges = numpy.asarray(edges, dtype=float)
    if len(edges) % 2 == 0:
        edges = edges[1:]
    if len(edges) < 5 or numpy.any(numpy.diff(edges) <= 0):
        raise measure.MeasureError(f"{len(edges)} rising edges, or edges out of order, give no frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def step_line(folder, vdd, vctrl):
    """Frequency at vctrl and the gain (Hz/V) of a step run, from the settled periods before its step
    and those from STEP_SETTLE after it."""
    time, q0 = waves.require(waves.read_wrdata(folder / "step.txt"), "time", "v(q0)")
    rising = measure.crossings(time, q0, vdd / 2, "rise")
    below = window_frequency(rising[(rising >= SETTLE) & (rising < STEP_AT)])
    above = window_frequency(rising[rising >= STEP_AT + STEP_SETTLE])
    return below, (above - below) / STEP_SIZE


def step_figures(folder, vdd, divide=DIVIDE):
    time, q0, fb = waves.require(waves.read_wrdata(folder / "step.txt"), "time", "v(q0)", "v(fb)")
    clock_edges = measure.crossings(time, q0, vdd / 2, "rise")
    divided = measure.crossings(time, fb, vdd / 2, "rise")
    divided = divided[divided < STEP_AT]
    if len(divided) < 2:
        raise measure.MeasureError(f"the divider gave {len(divided)} rising edges before the step")
    delay = clock_to_fb(clock_edges, divided, divide)
    return delay, extract.lag_time_constant(clock_edges, STEP_AT)


# SPACING RUNS

def mismatch_header(corner, sample):
    """Model lines: signoff's header when it runs the bench, else the corner with the kit's mismatch
    switch on and the sample's seed, or without mismatch where sample is None."""
    text = corners.header(corner)
    if os.environ.get("SIGNOFF_HEADER") or sample is None:
        return text
    if ".param MC_MM_SWITCH=0" not in text or ".option seed=1" not in text:
        raise corners.CornerError("the corner's model lines hold no mismatch switch to turn on")
    return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1").replace(".option seed=1", f".option seed={sample}")


def spacing_deck(title, corner, sample, band, vctrl, stop, max_step, saved):
    vdd = parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Vctrl vctrl 0 dc {vctrl:.6g}", parts.control_sources(vdd, band), parts.bias_lines(),
            parts.ring_lines()]
    # Each phase line carries what it drives in every lane selector. That load is the same whether
    # a lane runs on the phase or is parked, so four copies stand for the four lanes in any state.
    body += [parts.lane_loads("lane_loads", LANES)] + [f"Xlanes{k} q{k} vdd 0 lane_loads" for k in range(parts.PHASES)]
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {max_step / 2:.4g} {stop:.6g} 0 {max_step:.4g}", f"wrdata run.txt {' '.join(saved)}", "quit", ".endc"]
    ring = parts.ring_wired(spice.ring_drawn(parts.LEAVES_RING))
    return "\n".join([f"* {title} at {corner}", mismatch_header(corner, sample), spice.netlist(parts.LEAVES_RING),
                      spice.upper("pll", "wires"), ring, "\n".join(body), ".end", ""])


def spacing_probe(folder, corner, sample, band, vctrl, vdd):
    """Frequency of the ring after PROBE_FROM_NS at one band and control voltage."""
    name = f"probe_b{band}_{vctrl:.4f}"
    spice.run(folder / name, "probe", spacing_deck("spacing probe", corner, sample, band, vctrl, PROBE_NS * 1e-9, 25e-12, ["v(p0)"]))
    time, p0 = waves.require(waves.read_wrdata(folder / name / "run.txt"), "time", "v(p0)")
    rising = measure.crossings(time, p0, vdd / 2, "rise")
    rising = rising[rising >= PROBE_FROM_NS * 1e-9]
    if len(rising) < 4:
        raise measure.MeasureError(f"the probe at band {band}, {vctrl:.3f} V gave {len(rising)} rising edges")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def checked(frequency, band):
    if not numpy.isfinite(frequency) or frequency <= 0:
        raise measure.MeasureError(f"band {band} gave a frequency of {frequency}")
    return frequency


def search_band(measured, target=TARGET):
    """Binary search over band[2:0] at vmid, as the control logic does, with measured(band) the
    frequency of a band. The search ends holding the two bands that bracket the target, and of the
    bands probed the one that choose_band picks wins."""
    low, high, seen = 0, 7, {}
    while low < high:
        middle = (low + high) // 2
        seen[middle] = checked(measured(middle), middle)
        if seen[middle] > target:
            low = middle + 1
        else:
            high = middle
    if low not in seen:
        seen[low] = checked(measured(low), low)
    probed = sorted(seen)
    return probed[choose_band(numpy.array([seen[band] for band in probed]), target)], seen


def secant_point(frequency):
    """Band by the control logic's search at vmid, then vctrl by one secant step towards 800 MHz,
    held to CONTROL_RANGE, and a frequency that the ring runs at or above there. frequency(band,
    vctrl) is the probe."""
    band, seen = search_band(lambda band: frequency(band, VMID))
    first = seen[band]
    step = SECOND_VCTRL_STEP if first < TARGET else -SECOND_VCTRL_STEP
    second = frequency(band, VMID + step)
    if second == first:
        raise measure.MeasureError(f"band {band} does not move with vctrl")
    vctrl = VMID + step * (TARGET - first) / (second - first)
    return band, float(numpy.clip(vctrl, *CONTROL_RANGE)), min(first, second, TARGET)


def operating_point(folder, corner, sample, vdd):
    band, vctrl, _ = secant_point(lambda band, vctrl: spacing_probe(folder, corner, sample, band, vctrl, vdd))
    return band, vctrl


# RING ALONE
# The drawn ring with a buffer on every phase and nothing else. The buffers and the bias are not
# drawn yet, so they come from their schematics.
ALONE_CELLS = ["ring"]
ALONE_FIT_CYCLES = 10
ALONE_FIT_DRIFT = 0.3e-12
# The drawn ring may run well below the schematic, so a probe runs long enough for four periods at 250 MHz.
ALONE_PROBE_NS = 24


def alone_deck(title, corner, band, vctrl, stop, max_step, saved, netlist=None, schematic=False):
    """The ring's own netlist (the extracted one under signoff, the file netlist where given, or the
    schematic from spice/ with schematic) with a buffer on every phase."""
    vdd = parts.supplies(corner)
    phases = " ".join(f"p{k}" for k in range(parts.PHASES))
    if netlist:
        cells = f'.include "{netlist}"\n'
    else:
        cells = spice.upper(*spice.HIERARCHY["ring"]) if schematic else spice.netlist(ALONE_CELLS)
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Vctrl vctrl 0 dc {vctrl:.6g}", parts.control_sources(vdd, band), parts.bias_lines(),
            f"Xring vctrl b0 b1 b2 rst ibias_v2i {phases} vdd 0 ring"]
    body += [f"Xbuffer{k} p{k} q{k} vdd 0 buffer" for k in range(parts.PHASES)]
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {max_step / 2:.4g} {stop:.6g} 0 {max_step:.4g}", f"wrdata run.txt {' '.join(saved)}", "quit", ".endc"]
    return "\n".join([f"* {title} at {corner}", corners.header(corner), cells, spice.upper("buffer", "bias"), "\n".join(body), ".end", ""])


def alone_probe(folder, corner, band, vctrl, vdd, netlist=None, schematic=False, stop_ns=ALONE_PROBE_NS):
    """Frequency of the ring alone from PROBE_FROM_NS to stop_ns at one band and control voltage."""
    name = f"probe_b{band}_{vctrl:.4f}" + ("_schematic" if schematic else "")
    spice.run(folder / name, "probe", alone_deck("ring alone probe", corner, band, vctrl, stop_ns * 1e-9, 25e-12, ["v(p0)"], netlist,
                                                   schematic))
    time, p0 = waves.require(waves.read_wrdata(folder / name / "run.txt"), "time", "v(p0)")
    rising = measure.crossings(time, p0, vdd / 2, "rise")
    rising = rising[rising >= PROBE_FROM_NS * 1e-9]
    if len(rising) < 4:
        raise measure.MeasureError(f"the probe at band {band}, {vctrl:.3f} V gave {len(rising)} rising edges")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def alone_operating_point(folder, corner, vdd, netlist=None, probe=None):
    """secant_point on the ring alone; the frequency is where a spacing run takes its length from.
    probe replaces alone_probe."""
    probe = probe or alone_probe
    return secant_point(lambda band, vctrl: probe(folder, corner, band, vctrl, vdd, netlist))


def alone_spacing(folder, corner, band, vctrl, vdd, netlist=None, stop=RUN_NS * 1e-9):
    """Frequency, settled spacing error, settled steps and settling time of one run of the ring
    alone at STEPS_A_CYCLE steps a cycle."""
    saved = [f"v(p{k})" for k in range(parts.PHASES)]
    max_step = 1 / TARGET / STEPS_A_CYCLE
    spice.run(folder, "spacing", alone_deck("ring alone", corner, band, vctrl, stop, max_step, saved, netlist))
    table = waves.read_wrdata(folder / "run.txt")
    time = waves.require(table, "time")[0]
    ring = [measure.crossings(time, waves.require(table, f"v(p{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    frequency = measure.frequency(time, waves.require(table, "v(p0)")[0], vdd / 2, 8)
    error, steps, tau = tokens.settled_spacing(ring, FIT_FROM_NS * 1e-9, ALONE_FIT_CYCLES, ALONE_FIT_DRIFT)
    return frequency, error, steps, tau
