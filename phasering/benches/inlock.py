"""Inlock bench: the whole transistor deck started in lock at 800 MHz, with a phase offset of each sign."""

import argparse
import sys

import numpy

from .. import agreement, corners, measure, model, spice, waves
from . import loop, parts, whole

DIVIDE = 8
OFFSET = 300e-12
CYCLES = 10
RESET_UNTIL = 1e-9
TIMING_RUN = 40e-9
TIMING_RUNS = 3
RESPONSE_CYCLES = 3
LEAVES_TIMING = ["stage", "v2i", "bias", "buffer", "divider"]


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
    return parts.deck("ring timing", corner, LEAVES_TIMING, ["ring", "pll", "wires"], "\n".join(body))


def timing(folder, corner, band, vctrl, vdd):
    spice.run(folder, "timing", timing_deck(corner, band, vctrl))
    time, q0, fb = waves.require(waves.read_wrdata(folder / "timing.txt"), "time", "v(q0)", "v(fb)")
    divided = measure.crossings(time, fb, vdd / 2, "rise")
    if len(divided) < 2:
        raise measure.MeasureError(f"the divider gave {len(divided)} rising edges in the timing run")
    return measure.frequency(time, q0, vdd / 2, 16), divided[0]


def timing_delay(folder, vdd):
    """Delay from the ring edge that ends a count to fb, in a timing run."""
    time, q0, fb = waves.require(waves.read_wrdata(folder / "timing.txt"), "time", "v(q0)", "v(fb)")
    return loop.clock_to_fb(measure.crossings(time, q0, vdd / 2, "rise"), measure.crossings(time, fb, vdd / 2, "rise"), DIVIDE)


def lock_point(folder, corner, band, fitted, vdd):
    """vctrl for N x fref, refined by secant steps on timing runs, and the first fb edge after reset there."""
    target = DIVIDE * whole.FREF
    grid = numpy.linspace(loop.FIT_CONTROL[0], loop.FIT_CONTROL[-1], 2001)
    curve = numpy.polynomial.polynomial.polyval(grid, numpy.polynomial.polynomial.polyfit(loop.FIT_CONTROL, fitted, 3))
    if not curve.min() < target < curve.max():
        raise measure.MeasureError(f"band {band} does not reach {target / 1e6:.0f} MHz")
    nearest = numpy.argmin(numpy.abs(curve - target))
    guesses = [float(grid[nearest]), float(grid[nearest]) + 0.02 * target / numpy.gradient(curve, grid)[nearest]]
    points = []
    for run in range(TIMING_RUNS):
        vctrl = guesses[run] if run < len(guesses) else secant(points[-2:], target)[0]
        (folder / f"timing_{run}").mkdir(exist_ok=True)
        points.append((vctrl, *timing(folder / f"timing_{run}", corner, band, vctrl, vdd)))
    best = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    vlock, first_fb = secant(best, target)
    return vlock, first_fb, abs(best[0][1] - target)


def secant(points, target):
    """vctrl and first fb edge where the measured frequency meets the target, from two timing runs."""
    (v1, f1, t1), (v2, f2, t2) = points
    share = (target - f1) / (f2 - f1)
    return v1 + share * (v2 - v1), t1 + share * (t2 - t1)


# WHOLE DECK

def offset_run(folder, corner, band, vlock, first_fb, offset, vdd):
    """Reference edges offset from the divided clock; positive offset means fb is late."""
    period = 1 / whole.FREF
    ref_delay = first_fb - offset - 50e-12
    release = first_fb + 1e-9
    stop = release + CYCLES * period + 2e-9
    initial = {"xpll.vctrl": vlock, "xpll.xfilter.zero": vlock, "xpll.xpfd.qb_up": vdd, "xpll.xpfd.qb_dn": vdd}
    saved = ["v(ref)", "v(fb)", "v(xpll.q0)", "v(xpll.xfilter.zero)", "v(xpll.vctrl)", "i(vdd)"]
    text = whole.deck("inlock", corner, band, DIVIDE, ref_delay, RESET_UNTIL, release, 0, stop, saved, initial, max_step=25e-12)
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
        "count_errors": measure.count_errors(clock, counted, DIVIDE),
        "periods": len(counted) - 1,
        "delta": float(numpy.interp(start + RESPONSE_CYCLES * period, time, zero) - numpy.interp(start, time, zero)),
        "ring_mhz": DIVIDE / numpy.mean(numpy.diff(counted)) / 1e6,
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
    target = DIVIDE * whole.FREF

    levels = loop.bias_levels(folder, corner)
    at_vmid = loop.bands_at_vmid(folder, corner, levels, vdd)
    band = loop.choose_band(at_vmid, target)
    (folder / "fit").mkdir(exist_ok=True)
    spice.run(folder / "fit", "fit", loop.ring_deck(corner, [(band, v) for v in loop.FIT_CONTROL]))
    fitted = loop.frequencies(folder / "fit", len(loop.FIT_CONTROL), vdd)
    vlock, first_fb, spread = lock_point(folder, corner, band, fitted, vdd)
    figures, _ = loop.blocks(folder / "blocks", corner, vlock, skews=(0.0,))
    fit = loop.loop_fit(corner, levels, band, list(zip(loop.FIT_CONTROL, fitted)), at_vmid, figures,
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
    response = model.response(fit, band, DIVIDE, float(half[0]), len(half))
    numpy.savetxt(folder / "agreement.txt", numpy.column_stack([runs[1]["cycle_errors"], runs[-1]["cycle_errors"], half, response]),
                  header="late_s early_s half_difference_s model_s")
    print(f"# band {band}, vctrl {vlock:.4f} V for {target / 1e6:.0f} MHz (nearest timing run {spread / 1e3:.0f} kHz off)")
    for sign, run in runs.items():
        print(f"# offset {sign * OFFSET * 1e12:+.0f} ps: first error {run['first_error'] * 1e12:+.0f} ps, "
              f"C1 moved {run['delta'] * 1e3:+.3f} mV in {RESPONSE_CYCLES} cycles, {run['periods']} fb periods counted "
              f"at {run['ring_mhz']:.2f} MHz, {run['power'] * 1e3:.2f} mW")
    print(loop.describe(fit, vlock))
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
