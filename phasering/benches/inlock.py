"""Inlock bench: the whole transistor deck started in lock at 800 MHz, aligned and with a phase offset of each sign."""

import argparse
import sys

import numpy

from .. import agreement, corners, measure, model, spice, waves
from . import blocks, parts, ringruns, whole

OFFSET = 300e-12
CYCLES = 10
RESPONSE_CYCLES = 3
# The fit points only give the model its Kvco curve and the first vctrl guesses, so they run
# half as long as the loop bench's.
FIT_RUN = 16e-9
FIT_PERIODS = 4
TIMING_RUN = 28e-9
MAX_STEP = 25e-12


# RING TIMING
# The timing runs are the offset runs' own deck with hold kept on, so vctrl stays at its .ic value
# and the first fb edge falls where it will in the offset runs.

def timing(folder, corner, band, vctrl, vdd, tolerances=None):
    """Ring frequency and the first fb edge of the deck with its lanes cut to their load, vctrl held."""
    initial = {"xpll.vctrl": vctrl, "xpll.xfilter.zero": vctrl, "xpll.xpfd.qb_up": vdd, "xpll.xpfd.qb_dn": vdd}
    text = whole.deck("inlock timing", corner, band, ringruns.DIVIDE, TIMING_RUN, ringruns.RESET_UNTIL, 2 * TIMING_RUN, 0,
                      TIMING_RUN, ["v(xpll.q0)", "v(fb)"], initial, max_step=MAX_STEP, lanes="load", tolerances=tolerances)
    spice.run(folder, "whole", text)
    time, q0, fb = waves.require(waves.read_wrdata(folder / "whole.txt"), "time", "v(xpll.q0)", "v(fb)")
    divided = measure.crossings(time, fb, vdd / 2, "rise")
    if len(divided) < 2:
        raise measure.MeasureError(f"the divider gave {len(divided)} rising edges in the timing run")
    return measure.frequency(time, q0, vdd / 2, 16), divided[0]


def timing_delay(folder, vdd):
    """Delay from the ring edge that ends a count to fb, in a timing run."""
    time, q0, fb = waves.require(waves.read_wrdata(folder / "whole.txt"), "time", "v(xpll.q0)", "v(fb)")
    return ringruns.clock_to_fb(measure.crossings(time, q0, vdd / 2, "rise"), measure.crossings(time, fb, vdd / 2, "rise"),
                                ringruns.DIVIDE)


# WHOLE DECK

def offset_run(folder, corner, band, vlock, first_fb, offset, vdd, lanes, tolerances=None):
    """Reference edges offset from the divided clock; positive offset means fb is late."""
    period = 1 / whole.FREF
    ref_delay = first_fb - offset - 50e-12
    release = first_fb + 1e-9
    stop = release + CYCLES * period + 2e-9
    initial = {"xpll.vctrl": vlock, "xpll.xfilter.zero": vlock, "xpll.xpfd.qb_up": vdd, "xpll.xpfd.qb_dn": vdd}
    saved = ["v(ref)", "v(fb)", "v(lockwin)", "v(xpll.q0)", "v(xpll.xfilter.zero)", "v(xpll.vctrl)", "i(vdd)"]
    text = whole.deck("inlock", corner, band, ringruns.DIVIDE, ref_delay, ringruns.RESET_UNTIL, release, 0, stop, saved, initial,
                      max_step=MAX_STEP, lanes=lanes, tolerances=tolerances)
    spice.run(folder, "whole", text)
    table = waves.read_wrdata(folder / "whole.txt")
    time, ref, fb, lockwin, q0, zero, current = waves.require(table, "time", "v(ref)", "v(fb)", "v(lockwin)", "v(xpll.q0)",
                                                              "v(xpll.xfilter.zero)", "i(vdd)")
    clock = measure.crossings(time, q0, vdd / 2, "rise")
    divided = measure.crossings(time, fb, vdd / 2, "rise")
    counted = divided[divided > release - period]
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    errors = measure.phase_errors(ref_edges, divided, period)

    # The response is taken from the first reference edge after the release, past the charge that
    # the hold switches give back when they open.
    start = ref_edges[ref_edges > release][0]
    return {
        "count_errors": measure.count_errors(clock, counted, ringruns.DIVIDE),
        "periods": len(counted) - 1,
        "delta": float(numpy.interp(start + RESPONSE_CYCLES * period, time, zero) - numpy.interp(start, time, zero)),
        "ring_mhz": ringruns.DIVIDE / numpy.mean(numpy.diff(counted)) / 1e6,
        "power": measure.average_power(time, -current, vdd, release, release + CYCLES * period),
        "first_error": float(errors[numpy.argmin(numpy.abs(errors - offset))]),
        "cycle_errors": agreement.cycle_errors(ref_edges[ref_edges >= start], divided, period, CYCLES),
        # The flag is read half a period before each of the ten reference edges from the release on.
        "lockwin_clear": measure.flag_clear_cycles(time, lockwin, vdd / 2, start - period, period, CYCLES),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--chgtol", type=float, help="ngspice chgtol for the whole-deck runs, for convergence checks by hand")
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    folder = spice.work_folder("inlock", corner)
    tolerances = {"chgtol": args.chgtol} if args.chgtol else None
    target = ringruns.DIVIDE * whole.FREF

    # BAND, KVCO AND LOCK POINT
    levels = ringruns.bias_levels(folder, corner)
    at_vmid = ringruns.bands_at_vmid(folder, corner, levels, vdd)
    band = ringruns.choose_band(at_vmid, target)
    (folder / "fit").mkdir(exist_ok=True)
    spice.run(folder / "fit", "fit", ringruns.ring_deck(corner, [(band, v) for v in ringruns.FIT_CONTROL], run=FIT_RUN))
    fitted = ringruns.frequencies(folder / "fit", len(ringruns.FIT_CONTROL), vdd, FIT_PERIODS)
    vlock, first_fb, spread = ringruns.lock_point(folder, corner, band, fitted, vdd,
                                                  run_timing=lambda *point: timing(*point, tolerances=tolerances))

    # LOOP MODEL
    spice.run(folder / "step", "step", ringruns.step_deck(corner, band, vlock))
    _, lag = ringruns.step_figures(folder / "step", vdd)
    figures, _ = blocks.run_blocks(folder / "blocks", corner, vlock, skews=(0.0,))
    fit = blocks.loop_fit(corner, levels, band, list(zip(ringruns.FIT_CONTROL, fitted)), at_vmid, figures,
                          timing_delay(folder / "timing_0", vdd), f"inlock bench at {corner}, schematic with estimated wire loads",
                          ring_lag_s=lag)
    fit.to_json(folder / "fit.json")

    # WHOLE DECK
    # The aligned run holds the whole deck with its four lanes running and gives the count, the
    # power and the lock window. The offset runs read only the loop, so their lanes are cut to the
    # load they put on the phase lines.
    aligned = offset_run(folder / "aligned", corner, band, vlock, first_fb, 0.0, vdd, "transistors", tolerances)
    runs = {sign: offset_run(folder / ("late" if sign > 0 else "early"), corner, band, vlock, first_fb, sign * OFFSET, vdd, "load",
                             tolerances) for sign in (1, -1)}
    offsets = [sign * OFFSET for sign in runs]
    deltas = [runs[sign]["delta"] for sign in runs]

    # The deck starts a few tenths of a percent off frequency and relaxes toward its own static offset.
    # Half the difference of the two runs cancels both to first order, so it is compared with the
    # model's response to the offset alone, started from the same first error.
    half = agreement.half_difference(runs[1]["cycle_errors"], runs[-1]["cycle_errors"])
    response = model.response(fit, band, ringruns.DIVIDE, float(half[0]), len(half))
    numpy.savetxt(folder / "agreement.txt", numpy.column_stack([runs[1]["cycle_errors"], runs[-1]["cycle_errors"], half, response]),
                  header="late_s early_s half_difference_s model_s")
    print(f"# band {band}, vctrl {vlock:.4f} V for {target / 1e6:.0f} MHz (nearest timing run {spread / 1e3:.0f} kHz off), "
          f"ring lag {lag * 1e9:.2f} ns")
    for name, run in [("aligned, whole deck", aligned)] + [(f"offset {sign * OFFSET * 1e12:+.0f} ps, lanes cut to their load", run)
                                                           for sign, run in runs.items()]:
        print(f"# {name}: first error {run['first_error'] * 1e12:+.0f} ps, C1 moved {run['delta'] * 1e3:+.3f} mV in "
              f"{RESPONSE_CYCLES} cycles, {run['periods']} fb periods counted at {run['ring_mhz']:.2f} MHz, "
              f"{run['power'] * 1e3:.2f} mW, lockwin clear in {run['lockwin_clear']} of {CYCLES} cycles")
    print(f"# aligned run phase error (ps): " + " ".join(f"{e * 1e12:.0f}" for e in aligned["cycle_errors"]))
    print(blocks.describe(fit, vlock))
    print(f"# half difference of the runs (ps): " + " ".join(f"{e * 1e12:.0f}" for e in half))
    print(f"# half sum, the drift that the runs share (ps): "
          + " ".join(f"{e * 1e12:.0f}" for e in (runs[1]["cycle_errors"] + runs[-1]["cycle_errors"]) / 2))
    print(f"# model (ps): " + " ".join(f"{e * 1e12:.0f}" for e in response))
    print(f"band = {band}")
    print(f"count_errors = {aligned['count_errors'] + sum(run['count_errors'] for run in runs.values())}")
    print(f"wrong_corrections = {measure.wrong_corrections(offsets, deltas)}")
    print(f"power_mw = {aligned['power'] * 1e3:.3f}")
    print(f"lockwin_clear_cycles = {aligned['lockwin_clear']}")
    print(f"model_error_pct = {agreement.model_error_pct(response, half, OFFSET):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"inlock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
