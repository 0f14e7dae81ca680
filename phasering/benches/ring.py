"""Ring bench: frequency of every band over the control range, Kvco and the phase spacings."""

import argparse
import sys

import numpy

from .. import corners, measure, spice, tokens, waves
from ..model import charlie, noise
from . import noiseruns, parts, stagedelays

# The rows read only the ends of each band and the spread at vmid, so three points a band serve.
# Each point runs 16 ns, as in the model bench: the bias settles in about 3 ns and the ring's
# frequency within 0.1% by 12 ns, and the frequency is taken over the last two periods, which
# cancels the two rising tokens of a phase. The model
# bench measures the full tuning curve that the loop needs.
CONTROL = [0.5, 0.85, 1.2]
VMID = 0.85
RUN_NS = 16
PERIODS = 2
SPACING_RUN_NS = 20

# TOKEN KICK
# At 800 MHz for the row, and at 500 MHz, the bottom of the range, where the Charlie action is
# weakest against the charge kept at the starving nodes.
DECAY_TARGET = 800e6
DECAY_LOW = 500e6
KICK_NS = 15
KICK_PERIODS = 10  # the kick comes after at least this many periods, so the tokens have spread
KICK_CURRENT = 100e-6
KICK_CYCLES = 8  # about five decay times at 500 MHz


def sweep_deck(corner, points, spacing_at=None):
    """One deck that runs each (band, vctrl) point in turn and writes p0, or all nine phases for spacing_at."""
    vdd = parts.supplies(corner)
    body = [
        f"Vdd vdd 0 dc {vdd:g}",
        "Vctrl vctrl 0 dc 0.85",
        parts.control_sources(vdd, 0),
        parts.bias_lines(),
        parts.ring_lines(),
        ".option method=trap klu",
        ".control", "set wr_singlescale", "set wr_vecnames",
    ]
    for index, (band, vctrl) in enumerate(points):
        for bit, level in enumerate(parts.band_bits(band)):
            body.append(f"alter vb{bit} dc = {level * vdd:g}")
        phases = " ".join(f"v(p{k})" for k in range(parts.PHASES))
        body += [f"alter vctrl dc = {vctrl:g}", f"tran 5p {RUN_NS}n 0 14p", f"wrdata point{index}.txt {phases}", "destroy all"]
    if spacing_at is not None:
        band, vctrl = spacing_at
        for bit, level in enumerate(parts.band_bits(band)):
            body.append(f"alter vb{bit} dc = {level * vdd:g}")
        phases = " ".join(f"v(q{k})" for k in range(parts.PHASES))
        body += [f"alter vctrl dc = {vctrl:g}", f"tran 1p {SPACING_RUN_NS}n 0 2p", f"wrdata spacing.txt {phases}"]
    body += ["quit", ".endc"]
    return parts.deck("ring bench", corner, parts.LEAVES_RING, ["pll", "wires"], "\n".join(body))


def band_spread(freq, middle):
    """Smallest span of a band over the control range, and largest step between adjacent bands at one vctrl."""
    freq = numpy.asarray(freq, dtype=float)
    if freq.ndim != 2 or len(freq) < 2 or numpy.any(freq <= 0):
        raise measure.MeasureError("band_spread needs positive frequencies of two bands or more")
    spans = freq[:, -1] / freq[:, 0]
    steps = freq[:-1, middle] / freq[1:, middle]
    return float(spans.min()), float(steps.max())


def point_frequency(folder, index, vdd):
    time, p0 = waves.require(waves.read_wrdata(folder / f"point{index}.txt"), "time", "v(p0)")
    return measure.frequency(time, p0, vdd / 2, PERIODS)


def smallest_step(folder, index, vdd):
    """Smallest of the nine phase steps in the last cycle of a sweep point, as a share of T/9.

    Four tokens give nine distinct phases, so every step is near T/9. A ring that lost or gained
    a token shows coinciding phases (a step near 0) or stops."""
    table = waves.read_wrdata(folder / f"point{index}.txt")
    time = table["time"]
    edges = [measure.crossings(time, waves.require(table, f"v(p{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    period = 1 / measure.frequency(time, waves.require(table, "v(p0)")[0], vdd / 2, PERIODS)
    return float(numpy.min(measure.phase_spacings(edges, period)) / (period / parts.PHASES))


# TOKEN DECAY

def kick_time(target):
    """Time of the kick in ns for a ring near the target frequency."""
    return max(KICK_NS, KICK_PERIODS * 1e9 / target)


def locate_deck(corner, band, vctrl, kick_ns=KICK_NS):
    """One ring up to just past the kick, for the time of the rising edge that the kick will meet."""
    vdd = parts.supplies(corner)
    body = parts.twin_lines(vdd, band, vctrl)[:-1] + [
        ".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 4p {kick_ns + 3:g}n 0 8p", "wrdata locate.txt v(reference_p0)", "quit", ".endc"]
    return parts.deck("ring kick locate", corner, parts.LEAVES_RING, ["pll", "wires"], "\n".join(body))


def kick_deck(corner, band, vctrl, edge, stop):
    """Both rings, with a short current pulse drawn from the kicked ring's phase 0 during one rising edge."""
    vdd = parts.supplies(corner)
    ramp, flat = 10e-12, 20e-12
    start = edge - flat / 2 - ramp
    pulse = (f"0 0 {start:.6g} 0 {start + ramp:.6g} {KICK_CURRENT:g} {start + ramp + flat:.6g} {KICK_CURRENT:g} "
             f"{start + 2 * ramp + flat:.6g} 0")
    body = parts.twin_lines(vdd, band, vctrl) + [
        f"Ikick kicked_p0 0 pwl({pulse})",
        ".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 4p {stop:.6g} 0 8p", "wrdata kick.txt v(reference_p0) v(kicked_p0)", "quit", ".endc"]
    return parts.deck("ring kick", corner, parts.LEAVES_RING, ["pll", "wires"], "\n".join(body))


def token_decay(corner, band, vctrl, vdd, name="decay", target=DECAY_TARGET):
    """Decay of the rising-token offset on phase 0 after a kick delays one of its rising edges."""
    folder = spice.work_folder("ring", corner) / name
    kick_ns = kick_time(target)
    spice.run(folder, "locate", locate_deck(corner, band, vctrl, kick_ns))
    time, p0 = waves.require(waves.read_wrdata(folder / "locate.txt"), "time", "v(reference_p0)")
    rising = measure.crossings(time, p0, vdd / 2, "rise")
    later = rising[rising >= kick_ns * 1e-9]
    if len(later) < 1 or len(rising) < 10:
        raise measure.MeasureError(f"the ring gave {len(rising)} rising edges before the kick")
    period = float(numpy.median(numpy.diff(rising[-8:])))
    edge = float(later[0])
    stop = edge + (KICK_CYCLES + 4) * period

    spice.run(folder, "kick", kick_deck(corner, band, vctrl, edge, stop))
    table = waves.read_wrdata(folder / "kick.txt")
    time, reference, kicked = waves.require(table, "time", "v(reference_p0)", "v(kicked_p0)")
    reference = measure.crossings(time, reference, vdd / 2, "rise")
    kicked = measure.crossings(time, kicked, vdd / 2, "rise")
    decay = tokens.token_decay(reference, kicked, edge, period, KICK_CYCLES)
    _, shifts = tokens.edge_shifts(reference, kicked, edge - period / 4)
    return decay, float(shifts[0]), period


def spacings(folder, vdd):
    table = waves.read_wrdata(folder / "spacing.txt")
    time = table["time"]
    edges = [measure.crossings(time, waves.require(table, f"v(q{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    period = 1 / measure.frequency(time, waves.require(table, "v(q0)")[0], vdd / 2, 8)
    return measure.phase_spacings(edges, period), period


# CHARLIE MODEL

def charlie_rows(corner, folder, points, freq):
    """Charlie-model period of every sweep point beside the ring's, from stage figures measured in this run."""
    periods = [1 / f for f in numpy.ravel(freq)]
    stages, _, _ = stagedelays.stage_delays(corner, folder / "charlie", points, [stagedelays.input_gap(period) for period in periods])
    return [(band, vctrl, figures, charlie.period(figures), period)
            for (band, vctrl), figures, period in zip(points, stages, periods)]


def print_charlie(corner, rows):
    print(f"# Charlie model at {corner} (equation 3-16, NT = {charlie.TOKENS}, NB = {charlie.BUBBLES}), stage driven by stages "
          "and loaded as in the ring, schematic with estimated wire loads")
    print("# band  vctrl     Dff     Drr  Dcharlie   T model   T ring  error")
    errors = []
    for band, vctrl, figures, model, measured in rows:
        errors.append(charlie.error_pct(model, measured))
        print(f"# {band:4d} {vctrl:6.2f} {figures.dff * 1e12:7.1f} {figures.drr * 1e12:7.1f} {figures.dcharlie * 1e12:9.1f} "
              f"{model * 1e12:9.1f} {measured * 1e12:8.1f} {errors[-1]:+6.2f}%")
    print(f"charlie_error_pct = {charlie.worst(errors):.2f}")


def print_decay(corner, freq, vdd, target, name, figure):
    """The token decay near target, printed as FIGURE_ns. A ring that no band brings to target
    leaves it unprinted, so its row fails as not measured while the band figures still stand."""
    try:
        band, vctrl = tokens.operating_point(CONTROL, freq, target, VMID)
    except measure.MeasureError as error:
        print(f"# {figure}_ns not measured: {error}")
        return
    decay, shift, period = token_decay(corner, band, vctrl, vdd, name, target)
    print(f"# token kick in band {band} at vctrl {vctrl:.3f} V, {1e-6 / period:.1f} MHz, phase 0 edge moved {shift * 1e12:.2f} ps")
    print(f"# token offset {decay.amplitude * 1e12:.2f} ps at the kicked edge, settling to {decay.settled * 1e12:.3f} ps, "
          f"fit residual {decay.rms * 1e12:.3f} ps rms")
    print(f"{figure}_ns = {decay.tau * 1e9:.3f}")
    print(f"{figure}_cycles = {decay.tau / period:.2f}")


# PHASE NOISE

def print_phase_noise(corner, freq, band, vdd):
    """The free-running ring's phase noise at 1 MHz, estimated from its ISF and .noise of a stage,
    at vmid in the given band, or else at the point nearest 800 MHz."""
    if band is None:
        try:
            band, vctrl = tokens.operating_point(CONTROL, freq, DECAY_TARGET, VMID)
        except measure.MeasureError as error:
            print(f"# phase noise not estimated: {error}")
            return
        row = freq[band]
    else:
        vctrl, row = VMID, freq[0]
    frequency = float(numpy.interp(vctrl, CONTROL, row))
    kvco = float(numpy.interp(vctrl, 0.5 * (numpy.array(CONTROL[1:]) + CONTROL[:-1]), numpy.diff(row) / numpy.diff(CONTROL)))
    folder = spice.work_folder("ring", corner) / f"phase_noise_b{band}"
    ring = noiseruns.ring_sources(folder, corner, band, vctrl, frequency)
    offset = 1e6
    own = (ring["ring_white"] + ring["ring_flicker"] / offset) / (2 * numpy.pi * offset) ** 2
    v2i = kvco ** 2 * (ring["vctrl_white"] + ring["vctrl_flicker"] / offset) / offset ** 2 / (2 * numpy.pi * frequency) ** 2
    print(f"# ESTIMATE of the free-running ring's phase noise from its ISF ({len(ring['isf'])} kicks of "
          f"{noiseruns.ISF_CHARGE * 1e15:g} fC) and .noise of a stage at {noiseruns.INSTANTS} instants; ngspice has no periodic noise "
          "analysis and its devices are silent in transient")
    print(f"# estimate: band {band}, vctrl {vctrl:.3f} V, {1e-6 / ring['period']:.1f} MHz, {parts.ring_kind()}; "
          f"at 1 MHz {float(noise.dbc(own + v2i, 1 / ring['period'])):.1f} dBc/Hz with the V2I and bias")
    print(f"phase_noise_estimate_dbc = {float(noise.dbc(own, 1 / ring['period'])):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--band", type=int, help="one band, with its nine spacings at vmid")
    parser.add_argument("--charlie", action="store_true", help="the Charlie-model period beside every sweep point")
    args = parser.parse_args(argv)
    vdd = parts.supplies(args.corner)
    folder = spice.work_folder("ring", args.corner + ("" if args.band is None else f"_band{args.band}"))
    bands = range(8) if args.band is None else [args.band]
    points = [(band, vctrl) for band in bands for vctrl in CONTROL]
    spacing_at = None if args.band is None else (args.band, VMID)
    spice.run(folder, "ring", sweep_deck(args.corner, points, spacing_at))

    freq = numpy.array([point_frequency(folder, index, vdd) for index in range(len(points))]).reshape(len(bands), len(CONTROL))
    smallest = min(smallest_step(folder, index, vdd) for index in range(len(points)))
    if smallest < 0.5:
        raise measure.MeasureError(f"a sweep point has a phase step of {smallest:.2f} T/9, so the ring does not hold four spread tokens")
    numpy.savetxt(folder / "tuning.csv", numpy.column_stack([list(bands), freq / 1e6]), delimiter=",", fmt="%.3f",
                  header="band," + ",".join(f"{v:g}" for v in CONTROL))
    kind = parts.ring_kind()
    print(f"# ring frequency in MHz at {args.corner}, {kind}")
    print("# band " + " ".join(f"{v:7.2f}V" for v in CONTROL))
    for band, row in zip(bands, freq):
        print(f"# {band:4d} " + " ".join(f"{f / 1e6:8.1f}" for f in row))
    print("# Kvco in MHz/V (and Kvco/f in 1/V) at interval midpoints")
    for band, row in zip(bands, freq):
        middle, kvco, relative = measure.kvco_table(CONTROL, row)
        print(f"# {band:4d} " + " ".join(f"{k / 1e6:6.0f}({r:4.2f})" for k, r in zip(kvco, relative)))
    # No row reads the Charlie-model error, so signoff's runs leave it out; make ring prints it.
    if args.charlie:
        print_charlie(args.corner, charlie_rows(args.corner, folder, points, freq))
        print_phase_noise(args.corner, freq, args.band, vdd)

    if args.band is None:
        figures = measure.band_figures([(row[0], row[-1]) for row in freq])
        print(f"f_min_mhz = {figures['f_min'] / 1e6:.2f}")
        print(f"f_max_mhz = {figures['f_max'] / 1e6:.2f}")
        print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
        span, step = band_spread(freq, CONTROL.index(VMID))
        print(f"span_min = {span:.3f}")
        print(f"step_max = {step:.3f}")
        print(f"# smallest phase step over the sweep {smallest:.3f} T/9, nine distinct phases at every point")

        print_decay(args.corner, freq, vdd, DECAY_TARGET, "decay", "token_decay")
        print_decay(args.corner, freq, vdd, DECAY_LOW, "decay_low", "token_decay_low")
    else:
        steps, period = spacings(folder, vdd)
        print(f"freq_mhz = {1e-6 / period:.2f}")
        for phase, step in enumerate(steps):
            print(f"spacing{phase}_ps = {step * 1e12:.2f}")
        print(f"spacing_error_ps = {measure.spacing_error(steps, period) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
