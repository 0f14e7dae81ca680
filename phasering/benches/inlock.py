"""Inlock bench: the whole transistor deck started in lock at 800 MHz, with a phase offset of each sign."""

import argparse
import sys

import numpy

from .. import agreement, corners, measure, model, spice, waves
from . import blocks, parts, ringruns, whole

OFFSET = 300e-12
CYCLES = 10
RESPONSE_CYCLES = 3


# RING TIMING

def timing_delay(folder, vdd):
    """Delay from the ring edge that ends a count to fb, in a timing run."""
    time, q0, fb = waves.require(waves.read_wrdata(folder / "timing.txt"), "time", "v(q0)", "v(fb)")
    return ringruns.clock_to_fb(measure.crossings(time, q0, vdd / 2, "rise"), measure.crossings(time, fb, vdd / 2, "rise"),
                                ringruns.DIVIDE)


# WHOLE DECK

def offset_run(folder, corner, band, vlock, first_fb, offset, vdd):
    """Reference edges offset from the divided clock; positive offset means fb is late."""
    period = 1 / whole.FREF
    ref_delay = first_fb - offset - 50e-12
    release = first_fb + 1e-9
    stop = release + CYCLES * period + 2e-9
    initial = {"xpll.vctrl": vlock, "xpll.xfilter.zero": vlock, "xpll.xpfd.qb_up": vdd, "xpll.xpfd.qb_dn": vdd}
    saved = ["v(ref)", "v(fb)", "v(xpll.q0)", "v(xpll.xfilter.zero)", "v(xpll.vctrl)", "i(vdd)"]
    text = whole.deck("inlock", corner, band, ringruns.DIVIDE, ref_delay, ringruns.RESET_UNTIL, release, 0, stop, saved, initial,
                      max_step=25e-12)
    spice.run(folder, "whole", text)
    table = waves.read_wrdata(folder / "whole.txt")
    time, ref, fb, q0, zero, current = waves.require(table, "time", "v(ref)", "v(fb)", "v(xpll.q0)", "v(xpll.xfilter.zero)", "i(vdd)")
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
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    folder = spice.work_folder("inlock", corner)
    target = ringruns.DIVIDE * whole.FREF

    levels = ringruns.bias_levels(folder, corner)
    at_vmid = ringruns.bands_at_vmid(folder, corner, levels, vdd)
    band = ringruns.choose_band(at_vmid, target)
    (folder / "fit").mkdir(exist_ok=True)
    spice.run(folder / "fit", "fit", ringruns.ring_deck(corner, [(band, v) for v in ringruns.FIT_CONTROL]))
    fitted = ringruns.frequencies(folder / "fit", len(ringruns.FIT_CONTROL), vdd)
    vlock, first_fb, spread = ringruns.lock_point(folder, corner, band, fitted, vdd)
    figures, _ = blocks.run_blocks(folder / "blocks", corner, vlock, skews=(0.0,))
    fit = blocks.loop_fit(corner, levels, band, list(zip(ringruns.FIT_CONTROL, fitted)), at_vmid, figures,
                          timing_delay(folder / "timing_0", vdd), f"inlock bench at {corner}, schematic with estimated wire loads")
    fit.to_json(folder / "fit.json")

    runs = {}
    for sign in (1, -1):
        run_folder = folder / ("late" if sign > 0 else "early")
        run_folder.mkdir(exist_ok=True)
        runs[sign] = offset_run(run_folder, corner, band, vlock, first_fb, sign * OFFSET, vdd)

    offsets = [sign * OFFSET for sign in runs]
    deltas = [runs[sign]["delta"] for sign in runs]

    # The deck starts a few tenths of a percent off frequency and relaxes toward its own static offset.
    # Half the difference of the two runs cancels both to first order, so it is compared with the
    # model's response to the offset alone, started from the same first error.
    half = agreement.half_difference(runs[1]["cycle_errors"], runs[-1]["cycle_errors"])
    response = model.response(fit, band, ringruns.DIVIDE, float(half[0]), len(half))
    numpy.savetxt(folder / "agreement.txt", numpy.column_stack([runs[1]["cycle_errors"], runs[-1]["cycle_errors"], half, response]),
                  header="late_s early_s half_difference_s model_s")
    print(f"# band {band}, vctrl {vlock:.4f} V for {target / 1e6:.0f} MHz (nearest timing run {spread / 1e3:.0f} kHz off)")
    for sign, run in runs.items():
        print(f"# offset {sign * OFFSET * 1e12:+.0f} ps: first error {run['first_error'] * 1e12:+.0f} ps, "
              f"C1 moved {run['delta'] * 1e3:+.3f} mV in {RESPONSE_CYCLES} cycles, {run['periods']} fb periods counted "
              f"at {run['ring_mhz']:.2f} MHz, {run['power'] * 1e3:.2f} mW")
    print(blocks.describe(fit, vlock))
    print(f"# half difference of the runs (ps): " + " ".join(f"{e * 1e12:.0f}" for e in half))
    print(f"# half sum, the drift that the runs share (ps): "
          + " ".join(f"{e * 1e12:.0f}" for e in (runs[1]["cycle_errors"] + runs[-1]["cycle_errors"]) / 2))
    print(f"# model (ps): " + " ".join(f"{e * 1e12:.0f}" for e in response))
    print(f"band = {band}")
    print(f"count_errors = {sum(run['count_errors'] for run in runs.values())}")
    print(f"wrong_corrections = {measure.wrong_corrections(offsets, deltas)}")
    print(f"power_mw = {max(run['power'] for run in runs.values()) * 1e3:.3f}")
    print(f"model_error_pct = {agreement.model_error_pct(response, half, OFFSET):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"inlock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
