"""Inlock bench: the whole transistor deck started in lock at 800 MHz, aligned and then with a reference step of each sign."""

import argparse
import sys

import numpy

from .. import agreement, corners, measure, model, spice, waves
from ..model.fit import Curve
from . import blocks, parts, ringruns, whole

# One run of ten reference cycles after the release. The first four are aligned and give the
# power and the lock window. The reference then moves 300 ps late, and three cycles on 600 ps
# back, so that fb reads 300 ps late. A step back to the grid would leave the loop only 100 ps
# to correct, which C1 could not show in three cycles under the tail of the first correction.
CYCLES = 10
ALIGNED = 4
STEPS = ((5, 300e-12), (8, -300e-12))   # (cycle, reference delay from then on), later positive
# At ff, halving the step from 25 to 12.5 ps moved the phase errors by up to 7 ps and from 12.5 to
# 6.25 ps by 0.6 ps. 12.5 ps costs no time at ff, where the solver's iterations set it.
MAX_STEP = 12.5e-12

# Three ring points around vmid give the first guess at the lock point.
GUESS_CONTROL = (-0.15, 0.0, 0.15)
GUESS_RUN = 16e-9
GUESS_PERIODS = 4

# The timing run is the whole deck's own with hold kept on, so vctrl stays at its .ic value. Its
# first fb edge is moved to the lock frequency by scaling its time from the first ring edge with
# the ring period. Pairs of timing runs 0.3 to 3 % apart put that up to 7 ps short per percent of
# the move, so a run further off than RETIME_LIMIT is run again at the corrected vctrl.
TIMING_RUN = 28e-9
TIMING_RUNS = 3
RETIME_LIMIT = 4e-3

# Units of the model's two start inputs, for the least-squares fit on the aligned cycles.
FREQUENCY_UNIT = 1e-3
OFFSET_UNIT = 10e-12


def reference_delays(cycles=CYCLES, steps=STEPS):
    """Delay of the reference edge of each cycle from 0, the edge held in lock, to cycles."""
    delays = numpy.zeros(cycles + 1)
    for cycle, delay in steps:
        delays[cycle:] = delay
    return delays


# LOCK POINT

def step_curve(folder, vctrl, vdd):
    """Ring frequency before and after the step of a ring step run from vctrl, as [(vctrl, f), ...]."""
    low, gain = ringruns.step_line(folder, vdd, vctrl)
    if not gain > 0:
        raise measure.MeasureError(f"the ring step from {vctrl:.3f} V gave a gain of {gain / 1e6:.1f} MHz/V")
    return [(vctrl, low), (vctrl + ringruns.STEP_SIZE, low + gain * ringruns.STEP_SIZE)]


def straight(curve, span=0.25):
    """Points of the line through a two-point curve, reaching span beyond its middle either way."""
    (v1, f1), (v2, f2) = curve
    middle, slope = (v1 + v2) / 2, (f2 - f1) / (v2 - v1)
    return [(middle - span, (f1 + f2) / 2 - span * slope), (middle + span, (f1 + f2) / 2 + span * slope)]


def timing(folder, corner, band, vctrl, vdd, max_step=MAX_STEP, tolerances=None):
    """Ring frequency and the first fb edge of the deck with its lanes cut to their load, vctrl held."""
    initial = {"xpll.vctrl": vctrl, "xpll.xfilter.zero": vctrl, "xpll.xpfd.qb_up": vdd, "xpll.xpfd.qb_dn": vdd}
    text = whole.deck("inlock timing", corner, band, ringruns.DIVIDE, TIMING_RUN, ringruns.RESET_UNTIL, 2 * TIMING_RUN, 0,
                      TIMING_RUN, ["v(xpll.q0)", "v(fb)"], initial, max_step=max_step, lanes="load", tolerances=tolerances)
    spice.run(folder, "whole", text)
    time, q0, fb = waves.require(waves.read_wrdata(folder / "whole.txt"), "time", "v(xpll.q0)", "v(fb)")
    divided = measure.crossings(time, fb, vdd / 2, "rise")
    if len(divided) < 2:
        raise measure.MeasureError(f"the divider gave {len(divided)} rising edges in the timing run")
    clock = measure.crossings(time, q0, vdd / 2, "rise")
    delay = ringruns.clock_to_fb(clock, divided, ringruns.DIVIDE)
    return measure.frequency(time, q0, vdd / 2, 16), clock[0], divided[0], delay


def lock_point(folder, corner, band, vctrl, slope, target, vdd, max_step=MAX_STEP, tolerances=None):
    """vctrl for the target on the whole deck, its first fb edge there and the divider delay, from
    timing runs that start at vctrl and move by the ring's measured slope."""
    for run in range(TIMING_RUNS):
        (folder / f"timing_{run}").mkdir(exist_ok=True)
        frequency, first_clock, first_fb, delay = timing(folder / f"timing_{run}", corner, band, vctrl, vdd, max_step, tolerances)
        share = frequency / target
        if abs(share - 1) <= RETIME_LIMIT:
            return vctrl + (target - frequency) / slope, first_clock + (first_fb - first_clock) * share, delay, share - 1
        vctrl += (target - frequency) / slope
    raise measure.MeasureError(f"{TIMING_RUNS} timing runs did not come within {RETIME_LIMIT:.1%} of {target / 1e6:.0f} MHz")


# WHOLE DECK

def whole_run(folder, corner, band, vlock, first_fb, vdd, max_step=MAX_STEP, tolerances=None):
    """The whole deck started in lock, with the reference stepping as reference_delays gives."""
    period = 1 / whole.FREF
    release = first_fb + 1e-9
    stop = release + CYCLES * period + 2e-9
    delays = reference_delays()
    rises = first_fb - whole.EDGE / 2 + period * numpy.arange(len(delays) + 1) + numpy.append(delays, delays[-1])
    initial = {"xpll.vctrl": vlock, "xpll.xfilter.zero": vlock, "xpll.xpfd.qb_up": vdd, "xpll.xpfd.qb_dn": vdd}
    saved = ["v(ref)", "v(fb)", "v(lockwin)", "v(xpll.q0)", "v(xpll.xfilter.zero)", "v(xpll.vctrl)", "i(vdd)"]
    text = whole.deck("inlock", corner, band, ringruns.DIVIDE, list(rises[rises < stop]), ringruns.RESET_UNTIL, release, 0, stop,
                      saved, initial, max_step=max_step, tolerances=tolerances)
    spice.run(folder, "whole", text)
    return measure_run(folder, vdd, release)


def measure_run(folder, vdd, release):
    period = 1 / whole.FREF
    table = waves.read_wrdata(folder / "whole.txt")
    time, ref, fb, lockwin, q0, zero, current = waves.require(table, "time", "v(ref)", "v(fb)", "v(lockwin)", "v(xpll.q0)",
                                                              "v(xpll.xfilter.zero)", "i(vdd)")
    clock = measure.crossings(time, q0, vdd / 2, "rise")
    divided = measure.crossings(time, fb, vdd / 2, "rise")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    held, released = ref_edges[ref_edges < release], ref_edges[ref_edges > release]
    if len(held) != 1 or len(released) < CYCLES:
        raise measure.MeasureError(f"the reference gave {len(held)} edges before the release and {len(released)} after, "
                                   f"need 1 and {CYCLES}")
    edges = numpy.concatenate([held, released[:CYCLES]])

    # The flag is read half a period before each reference edge up to the first step, so every
    # reading follows an aligned cycle. C1 is read half a period before each step and at the end.
    steps = [cycle for cycle, _ in STEPS]
    bounds = [edges[cycle] - period / 2 for cycle in steps] + [time[-1]]
    return {
        "count_errors": measure.count_errors(clock, divided[divided > release - period], ringruns.DIVIDE),
        "periods": len(divided[divided > release - period]) - 1,
        "ring_mhz": ringruns.DIVIDE / numpy.mean(numpy.diff(divided[divided > release - period])) / 1e6,
        "power": measure.average_power(time, -current, vdd, release, release + ALIGNED * period),
        "first_error": float(agreement.cycle_errors(held, divided, period, 1)[0]),
        "cycle_errors": agreement.cycle_errors(released, divided, period, CYCLES),
        "lockwin_clear": measure.flag_clear_cycles(time, lockwin, vdd / 2, edges[0], period, steps[0]),
        "readings": steps[0],
        "c1_moves": agreement.window_moves(time, zero, bounds),
    }


# LOOP MODEL

def model_response(fit, band, errors):
    """The model's errors over the run's cycles for the same reference, started at the run's first
    error with its frequency error and offset fitted on the aligned cycles, and those two inputs."""
    delays = reference_delays()[1:]
    base = model.stepped_response(fit, band, ringruns.DIVIDE, float(errors[0]), delays)
    terms = [(model.stepped_response(fit, band, ringruns.DIVIDE, float(errors[0]), delays, **{name: unit}) - base) / unit
             for name, unit in (("frequency_error", FREQUENCY_UNIT), ("offset_s", OFFSET_UNIT))]
    frequency_error, offset = agreement.fit_terms(errors, base, terms, ALIGNED)
    response = model.stepped_response(fit, band, ringruns.DIVIDE, float(errors[0]), delays,
                                      frequency_error=float(frequency_error), offset_s=float(offset))
    return response, float(frequency_error), float(offset)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--chgtol", type=float, help="ngspice chgtol for the whole-deck runs, for convergence checks by hand")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step of the whole-deck runs (s), "
                        "for convergence checks by hand")
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    folder = spice.work_folder("inlock", corner)
    tolerances = {"chgtol": args.chgtol} if args.chgtol else None
    target = ringruns.DIVIDE * whole.FREF

    # BAND AND FIRST GUESS
    ringruns.reach(folder / "reach", corner, vdd, target, ringruns.REACH_TOLERANCE)
    levels = ringruns.bias_levels(folder, corner)
    at_vmid = ringruns.bands_at_vmid(folder, corner, levels, vdd)
    band = ringruns.choose_band(at_vmid, target)
    control = [levels["vmid"] + offset for offset in GUESS_CONTROL]
    (folder / "guess").mkdir(exist_ok=True)
    spice.run(folder / "guess", "guess", ringruns.ring_deck(corner, [(band, v) for v in control], run=GUESS_RUN))
    guessed = ringruns.frequencies(folder / "guess", len(control), vdd, GUESS_PERIODS)
    if not numpy.all(numpy.diff(guessed) > 0):
        raise measure.MeasureError(f"band {band} does not speed up with vctrl: {numpy.round(guessed / 1e6, 1).tolist()} MHz")
    guess = Curve(list(zip(control, guessed))).solve(target, control[0], control[-1])
    if guess is None:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e6:.0f} MHz from {control[0]:.2f} to {control[-1]:.2f} V")

    # RING STEP AND LOCK POINT
    # The step spans the guess, so its two frequencies give the ring's slope at the lock point.
    start = guess - ringruns.STEP_SIZE / 2
    spice.run(folder / "step", "step", ringruns.step_deck(corner, band, start))
    _, lag = ringruns.step_figures(folder / "step", vdd)
    curve = step_curve(folder / "step", start, vdd)
    slope = (curve[1][1] - curve[0][1]) / (curve[1][0] - curve[0][0])
    first_vctrl = start + (target - curve[0][1]) / slope
    vlock, first_fb, divider_delay, timing_error = lock_point(folder, corner, band, first_vctrl, slope, target, vdd, args.max_step,
                                                                tolerances)

    # LOOP MODEL
    # The linearised model reads the band's frequency and slope at the lock point only, so the
    # band is the straight line through the ring step's two frequencies.
    figures, _ = blocks.run_blocks(folder / "blocks", corner, vlock, skews=(0.0,))
    fit = blocks.loop_fit(corner, levels, band, straight(curve), at_vmid, figures, divider_delay,
                          f"inlock bench at {corner}, {parts.ring_kind()}, band {band} straight through the ring step",
                          ring_lag_s=lag)
    fit.to_json(folder / "fit.json")

    # WHOLE DECK
    run = whole_run(folder / "run", corner, band, vlock, first_fb, vdd, args.max_step, tolerances)
    errors = run["cycle_errors"]
    response, frequency_error, offset = model_response(fit, band, errors)
    delays = reference_delays()
    numpy.savetxt(folder / "agreement.txt", numpy.column_stack([delays[1:], errors, response]), header="reference_delay_s run_s model_s")
    applied = [-(delay - delays[cycle - 1]) for cycle, delay in STEPS]

    print(f"# band {band}, vctrl {vlock:.4f} V for {target / 1e6:.0f} MHz (ring step from {start:.4f} V: "
          f"{curve[0][1] / 1e6:.2f} and {curve[1][1] / 1e6:.2f} MHz, last timing run {timing_error:+.3%} off), "
          f"ring lag {lag * 1e9:.2f} ns, max step {args.max_step * 1e12:g} ps")
    print(f"# whole deck, four selectors on transistors: first error {run['first_error'] * 1e12:+.1f} ps, {run['periods']} fb "
          f"periods counted at {run['ring_mhz']:.2f} MHz, {run['power'] * 1e3:.2f} mW over the {ALIGNED} aligned cycles, "
          f"lockwin clear in {run['lockwin_clear']} of {run['readings']} readings after aligned cycles")
    for (cycle, _), phase, move in zip(STEPS, applied, run["c1_moves"]):
        print(f"# reference step at cycle {cycle}, fb {phase * 1e12:+.0f} ps: C1 moved {move * 1e3:+.4f} mV by the next step or the end")
    print(blocks.describe(fit, vlock))
    print(f"# model inputs fitted on the aligned cycles: frequency error {frequency_error:+.4%}, offset {offset * 1e12:+.1f} ps")
    print("# reference delay (ps): " + " ".join(f"{delay * 1e12:.0f}" for delay in delays[1:]))
    print("# run phase error (ps): " + " ".join(f"{error * 1e12:.1f}" for error in errors))
    print("# model (ps): " + " ".join(f"{error * 1e12:.1f}" for error in response))
    print(f"band = {band}")
    print(f"count_errors = {run['count_errors']}")
    print(f"wrong_corrections = {measure.wrong_corrections(applied, run['c1_moves'])}")
    print(f"power_mw = {run['power'] * 1e3:.3f}")
    print(f"lockwin_clear_cycles = {run['lockwin_clear']}")
    print(f"model_error_pct = {agreement.step_error_pct(response, errors, delays[1:]):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, model.FitError, ValueError) as error:
        print(f"inlock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
