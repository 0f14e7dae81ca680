"""Loop bench: the settling run and a reference step in lock, with the ring and divider fitted from the
transistor ring of the same run."""

import argparse
import resource
import sys
import time as clock

import numpy

from .. import agreement, corners, measure, model, spice, waves
from . import blocks, parts, ringruns

FREF = 100e6
DIVIDE = 8
INITIAL_ERROR = 500e-12
REF_DELAY = 5e-9
RELEASE = REF_DELAY + 2 / FREF - 0.3e-9
EDGE = 100e-12
# The run starts where the sequencer closes the loop. Every corner's band then runs within 4% of
# 800 MHz at vmid; at ss the loop enters the lock definition after about 225 cycles, so the
# reference steps at cycle 260, once the definition has held. The step response has a slow tail
# from C1 that still stands at about 10% of the step 40 cycles on, so 60 cycles are compared.
STEP_CYCLE = 260
STEP = 250e-12          # reference delayed, so fb reads early
RESPONSE_CYCLES = 60
CYCLES = STEP_CYCLE + RESPONSE_CYCLES + 2
LEAVES_SETTLING = ["bias", "pfd", "chargepump", "loopfilter"]
CURVE_STEP = 0.05


# SETTLING RUN

def reference_edges(count):
    """Start of every reference rising edge, the reference delayed by STEP from cycle STEP_CYCLE on."""
    index = numpy.arange(count)
    return REF_DELAY + index / FREF + numpy.where(index >= STEP_CYCLE + 2, STEP, 0.0)


def reference_source(vdd, stop):
    """The reference as a pulse source would give it, 100 ps edges and half a period high, with the step."""
    points = ["0 0"]
    for rise in reference_edges(int((stop - REF_DELAY) * FREF) + 1):
        points += [f"{rise:.12g} 0", f"{rise + EDGE:.12g} {vdd:g}", f"{rise + 0.5 / FREF:.12g} {vdd:g}",
                   f"{rise + 0.5 / FREF + EDGE:.12g} 0"]
    lines = ["Vref ref_drive 0 pwl("]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return lines + ["+ )"]


def settling_deck(corner, fit, levels, preset="mid", ring_lag=0.0, divide=DIVIDE):
    """Bias, detector, pump and filter on transistors around the ring and divider stand-ins. Steps of at
    most 20 ps: at tt, 40 ps steps saved a quarter of the time but moved the phase error by up to
    15 ps (3% of the initial error) and the end point by 5 ps."""
    vdd = parts.supplies(corner)
    coefficients = numpy.polynomial.polynomial.polyfit(fit[0], fit[1], 3)

    # The stand-in's fb edge starts INITIAL_ERROR after the reference's mid-swing. The divider's delay
    # only moves the ring's edges against fb, which the phase error does not see.
    reference_edge = REF_DELAY + 50e-12
    offset = (FREF * (reference_edge + INITIAL_ERROR)) % 1
    c0, c1, c2, c3 = coefficients
    stop = RELEASE + CYCLES / FREF + 2e-9

    # The ring follows vctrl through its measured lag. A buffer keeps the lag off vctrl, which the
    # stand-in only reads, and 1 kOhm charges the lag capacitor.
    lag = ["Blag lag_drive 0 v = v(vctrl)", "Rlag lag_drive vring 1k", f"Clag vring 0 {max(ring_lag, 1e-15) / 1e3:.6g}"]
    body = [
        f"Vdd vdd 0 dc {vdd:g}",
        *reference_source(vdd, stop),
        "Rref ref_drive ref 100",
        f"Vhold hold_drive 0 pwl(0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 100e-12:g} 0)", "Rhold hold_drive hold 100",
        *(f"Vpreset{bit} preset{bit}_drive 0 " + (f"pwl(0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 100e-12:g} 0)" if on else "dc 0")
          for bit, on in enumerate(blocks.preset_bits(preset))),
        "Rpreset0 preset0_drive preset0 100", "Rpreset1 preset1_drive preset1 100",
        f"Vrun run 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 100e-12:g} {vdd:g})",
        "Xbias vdd ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd 0 bias",
        f"Xv2i_load ibias_v2i ibias_v2i 0 0 {parts.V2I_LOAD}",
        "Xpfd ref fb up upb dn dnb vdd 0 pfd",
        "Xpump up upb dn dnb vctrl ibias_cp ibias_amp hold preset0 preset1 vmid vlo vhi vdd 0 chargepump",
        "Xfilter vctrl 0 loopfilter",
        "Xloop_wires vctrl up upb dn dnb fb 0 wires_loop",
        *lag,
        f"Xring_standin vring run theta 0 ring_standin c0={c0:.9g} c1={c1:.9g} c2={c2:.9g} c3={c3:.9g} ndiv={divide} fref={FREF:g}",
        f"Xdivider_standin theta fb vdd 0 divider_standin ndiv={divide} fref={FREF:g} offset={offset:.9g}",
        f".ic v(xpfd.qb_up)={vdd:g} v(xpfd.qb_dn)={vdd:g}",
        ".option method=trap klu",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 10p {stop:g} 0 20p",
        "wrdata settling.txt v(ref) v(fb) v(vctrl) v(theta)",
        "quit",
        ".endc",
    ]
    return parts.deck("settling run", corner, LEAVES_SETTLING, ["standins", "wires"], "\n".join(body))


def edges_run(folder, vdd):
    """Reference edges from the release on, every fb edge, and the run's time and vctrl."""
    time, ref, fb, vctrl = waves.require(waves.read_wrdata(folder / "settling.txt"), "time", "v(ref)", "v(fb)", "v(vctrl)")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    after = ref_edges[ref_edges > RELEASE]
    if len(after) < STEP_CYCLE + RESPONSE_CYCLES:
        raise measure.MeasureError(f"{len(after)} reference edges after the release, need {STEP_CYCLE + RESPONSE_CYCLES}")
    return after, fb_edges, time, vctrl


def pull_in_figures(errors):
    """Slipped cycles and the time (s) from the release to the lock definition, from errors taken in turn.
    The time is inf when the errors never hold the definition to their end."""
    period = 1 / FREF
    wrapped = errors - period * numpy.round(errors / period)
    entry = measure.lock_entry(wrapped)
    return measure.slipped_cycles(errors, period), (numpy.inf if entry is None else entry * period)


def ring_curve(fitted):
    """The stand-in's cubic at CURVE_STEP across the fit range, so that the model runs the same ring."""
    cubic = numpy.polynomial.polynomial.polyfit(ringruns.FIT_CONTROL, fitted, 3)
    vctrl = numpy.arange(ringruns.FIT_CONTROL[0], ringruns.FIT_CONTROL[-1] + 0.5 * CURVE_STEP, CURVE_STEP)
    return cubic, [(float(v), float(f)) for v, f in zip(vctrl, numpy.polynomial.polynomial.polyval(vctrl, cubic))]


def main(argv=None):
    """The settling run ends where the reference steps, so lock_cycles counts the cycles held in lock
    just before the step. model_error_pct is taken over the RESPONSE_CYCLES cycles from the step on."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--divide", type=int, default=DIVIDE, choices=[5, 6, 7, 8])
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    folder = spice.work_folder("loop", corner if args.divide == DIVIDE else f"{corner}_n{args.divide}")
    target = args.divide * FREF
    started = clock.time()
    ringruns.reach(folder / "reach", corner, vdd, target, ringruns.REACH_TOLERANCE)

    # RING AND BLOCK RUNS
    levels = ringruns.bias_levels(folder, corner)
    at_vmid = ringruns.bands_at_vmid(folder, corner, levels, vdd)
    band = ringruns.choose_band(at_vmid, target)

    (folder / "fit").mkdir(exist_ok=True)
    # The divider delay comes from the step run, so the fit points run the ring and buffers alone.
    spice.run(folder / "fit", "fit", ringruns.ring_deck(corner, [(band, v) for v in ringruns.FIT_CONTROL], run=ringruns.FIT_RUN))
    fitted = ringruns.frequencies(folder / "fit", len(ringruns.FIT_CONTROL), vdd)
    cubic, curve = ring_curve(fitted)
    residual = numpy.max(numpy.abs(numpy.polynomial.polynomial.polyval(ringruns.FIT_CONTROL, cubic) / fitted - 1))

    # The step is taken about the stand-in's own lock point, and gives the divider delay as well.
    vstep = model.fit.Curve(curve).solve(target, ringruns.FIT_CONTROL[0], ringruns.FIT_CONTROL[-1])
    if vstep is None:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e6:.0f} MHz over the fit range")
    spice.run(folder, "step", ringruns.step_deck(corner, band, round(vstep - 0.5 * ringruns.STEP_SIZE, 4), args.divide))
    delay, lag = ringruns.step_figures(folder, vdd, args.divide)

    figures, charges = blocks.run_blocks(folder / "blocks", corner, levels["vmid"])
    fit = blocks.loop_fit(corner, levels, band, curve, at_vmid, figures, delay,
                          f"loop bench at {corner}, {parts.ring_kind()}", ring_lag_s=lag)
    fit.to_json(folder / "fit.json")

    # SETTLING RUN
    end_level = levels[blocks.PRESET_LEVELS[blocks.end_preset(band)]]
    preset = blocks.start_preset(band, at_vmid[band], float(numpy.polynomial.polynomial.polyval(end_level, cubic)), target)
    spice.run(folder, "settling", settling_deck(corner, (ringruns.FIT_CONTROL, fitted), levels, preset, lag, args.divide), progress=True)
    ref_edges, fb_edges, time, vctrl = edges_run(folder, vdd)
    period = 1 / FREF
    errors = measure.phase_errors(ref_edges[:STEP_CYCLE], fb_edges, period)
    numpy.savetxt(folder / "phase_errors.txt", errors)
    in_turn = agreement.cycle_errors(ref_edges[:STEP_CYCLE], fb_edges, period, STEP_CYCLE)
    run_slips, run_lock = pull_in_figures(in_turn)
    stepped = agreement.cycle_errors(ref_edges[STEP_CYCLE:], fb_edges, period, RESPONSE_CYCLES)
    start = float(numpy.interp(RELEASE, time, vctrl))
    print(f"# preset band {band}, vmid {levels['vmid']:.3f} V, ring at vmid {at_vmid[band] / 1e6:.1f} MHz (transistors); "
          f"loop closed from the {preset} preset at {start:.3f} V")
    print(f"# fit over {ringruns.FIT_CONTROL[0]} to {ringruns.FIT_CONTROL[-1]} V, worst residual {residual * 100:.2f} %; "
          f"ring step about {vstep:.3f} V")
    print(blocks.describe(fit, levels["vmid"]))
    print(f"# phase error per reference cycle (ps): " + " ".join(f"{e * 1e12:.0f}" for e in errors[:12]) + " ...")
    print(f"# reference delayed by {STEP * 1e12:.0f} ps at cycle {STEP_CYCLE}; phase error from there (ps): "
          + " ".join(f"{e * 1e12:.0f}" for e in stepped[:12]) + " ...")
    print(f"band = {band}")
    print(f"ring_lag_ns = {lag * 1e9:.3f}")
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"final_vctrl_v = {numpy.interp(ref_edges[STEP_CYCLE - 1], time, vctrl):.4f}")
    print(f"cycles_run = {len(errors)}")
    print(f"lock_cycles = {measure.lock_cycles(errors)}")
    print(f"pullin_run_slips = {run_slips}")
    print(f"pullin_run_lock_us = {run_lock * 1e6:.3f}")
    sys.stdout.flush()

    # MODEL
    # The pull-in starts from the run's own first error and the vctrl that preset left, on the model's
    # unlinearised curves. The step response starts in lock from the run's first error after the step.
    # Both detectors are skewed by what the block run shows beyond the pump mismatch, which the model
    # adds itself. The run's figures are printed first, so that a model that cannot follow the run
    # still leaves them.
    try:
        balance = agreement.balance_offset(blocks.BALANCE_SKEWS, charges)
        skew = balance - model.static_offset(fit, levels["vmid"])
        pulled = model.pull_in(fit, band, args.divide, start, float(in_turn[0]), 2 * STEP_CYCLE, offset_s=skew)
        response = model.response(fit, band, args.divide, float(stepped[0]), RESPONSE_CYCLES, offset_s=skew)
    except ValueError as error:
        print(f"loop bench: no model response to compare: {error}", file=sys.stderr)
        return 1
    model_slips, model_lock = pull_in_figures(pulled)
    numpy.savetxt(folder / "agreement.txt", numpy.column_stack([stepped, response]), header="run_s model_s")
    numpy.savetxt(folder / "pull_in.txt", numpy.column_stack([in_turn, pulled[:STEP_CYCLE]]), header="run_s model_s")
    print(f"# no net charge at fb {balance * 1e12:+.1f} ps; model after the step (ps): "
          + " ".join(f"{e * 1e12:.0f}" for e in response[:12]) + " ...")
    print(f"# pull-in over {STEP_CYCLE} cycles, largest difference of model and run "
          f"{numpy.max(numpy.abs(pulled[:STEP_CYCLE] - in_turn)) * 1e12:.1f} ps")
    print(f"pullin_model_slips = {model_slips}")
    print(f"pullin_model_lock_us = {model_lock * 1e6:.3f}")
    print(f"model_error_pct = {agreement.model_error_pct(response, stepped, STEP):.2f}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# bench time {clock.time() - started:.0f} s wall, {sum(u.ru_utime + u.ru_stime for u in usage) / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
