"""Loop bench: the settling run, with the ring and divider fitted from the transistor ring of the same run."""

import argparse
import sys

import numpy

from .. import agreement, corners, measure, model, spice, waves
from . import blocks, parts, ringruns

FREF = 100e6
DIVIDE = 8
INITIAL_ERROR = 500e-12
REF_DELAY = 5e-9
RELEASE = REF_DELAY + 2 / FREF - 0.3e-9
# The run starts where the sequencer closes the loop. Every corner's band then runs within 4% of
# 800 MHz at vmid; at ss the loop enters the lock window after about 220 cycles (slipping cycles
# on the way), so the run goes on to 280 to show it held.
CYCLES = 280
LEAVES_SETTLING = ["bias", "pfd", "chargepump", "loopfilter"]
AGREEMENT_CYCLES = 150


# DIVIDER DELAY

def divider_delay(folder, index, vdd):
    time, q0, fb = waves.require(waves.read_wrdata(folder / f"point{index}.txt"), "time", "v(q0)", "v(fb)")
    return ringruns.clock_to_fb(measure.crossings(time, q0, vdd / 2, "rise"), measure.crossings(time, fb, vdd / 2, "rise"),
                                DIVIDE)


# SETTLING RUN

def settling_deck(corner, fit, levels, preset="mid"):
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
    body = [
        f"Vdd vdd 0 dc {vdd:g}",
        f"Vref ref_drive 0 pulse(0 {vdd:g} {REF_DELAY:g} 100p 100p {0.5 / FREF - 100e-12:g} {1 / FREF:g})",
        "Rref ref_drive ref 100",
        f"Vhold hold_drive 0 pwl(0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 100e-12:g} 0)", "Rhold hold_drive hold 100",
        *(f"Vpreset{bit} preset{bit}_drive 0 " + (f"pwl(0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 100e-12:g} 0)" if on else "dc 0")
          for bit, on in enumerate(blocks.preset_bits(preset))),
        "Rpreset0 preset0_drive preset0 100", "Rpreset1 preset1_drive preset1 100",
        f"Vrun run 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 100e-12:g} {vdd:g})",
        "Xbias vdd ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd 0 bias",
        "Xv2i_load ibias_v2i ibias_v2i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xpfd ref fb up upb dn dnb vdd 0 pfd",
        "Xpump up upb dn dnb vctrl ibias_cp ibias_amp hold preset0 preset1 vmid vlo vhi vdd 0 chargepump",
        "Xfilter vctrl 0 loopfilter",
        "Xloop_wires vctrl up upb dn dnb fb 0 wires_loop",
        f"Xring_standin vctrl run theta 0 ring_standin c0={c0:.9g} c1={c1:.9g} c2={c2:.9g} c3={c3:.9g} ndiv={DIVIDE} fref={FREF:g}",
        f"Xdivider_standin theta fb vdd 0 divider_standin ndiv={DIVIDE} fref={FREF:g} offset={offset:.9g}",
        f".ic v(xpfd.qb_up)={vdd:g} v(xpfd.qb_dn)={vdd:g}",
        ".option method=trap klu",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 10p {stop:g} 0 20p",
        "wrdata settling.txt v(ref) v(fb) v(vctrl) v(theta)",
        "quit",
        ".endc",
    ]
    return parts.deck("settling run", corner, LEAVES_SETTLING, ["standins", "wires"], "\n".join(body))


def phase_error_run(folder, vdd):
    time, ref, fb, vctrl = waves.require(waves.read_wrdata(folder / "settling.txt"), "time", "v(ref)", "v(fb)", "v(vctrl)")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    after = ref_edges[ref_edges > RELEASE]
    errors = measure.phase_errors(after, fb_edges, 1 / FREF)
    return errors, time, vctrl, agreement.cycle_errors(after, fb_edges, 1 / FREF, AGREEMENT_CYCLES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    folder = spice.work_folder("loop", corner)
    target = DIVIDE * FREF

    levels = ringruns.bias_levels(folder, corner)
    at_vmid = ringruns.bands_at_vmid(folder, corner, levels, vdd)
    band = ringruns.choose_band(at_vmid, target)

    (folder / "fit").mkdir(exist_ok=True)
    spice.run(folder / "fit", "fit", ringruns.ring_deck(corner, [(band, v) for v in ringruns.FIT_CONTROL], divider=True))
    fitted = ringruns.frequencies(folder / "fit", len(ringruns.FIT_CONTROL), vdd)
    delay = divider_delay(folder / "fit", ringruns.FIT_CONTROL.index(0.8), vdd)
    cubic = numpy.polynomial.polynomial.polyfit(ringruns.FIT_CONTROL, fitted, 3)
    residual = numpy.max(numpy.abs(numpy.polynomial.polynomial.polyval(ringruns.FIT_CONTROL, cubic) / fitted - 1))

    figures, charges = blocks.run_blocks(folder / "blocks", corner, levels["vmid"])
    fit = blocks.loop_fit(corner, levels, band, list(zip(ringruns.FIT_CONTROL, fitted)), at_vmid, figures, delay,
                          f"loop bench at {corner}, schematic with estimated wire loads")
    fit.to_json(folder / "fit.json")

    end_level = levels[blocks.PRESET_LEVELS[blocks.end_preset(band)]]
    preset = blocks.start_preset(band, at_vmid[band], float(numpy.polynomial.polynomial.polyval(end_level, cubic)), target)
    spice.run(folder, "settling", settling_deck(corner, (ringruns.FIT_CONTROL, fitted), levels, preset))
    errors, time, vctrl, run = phase_error_run(folder, vdd)
    numpy.savetxt(folder / "phase_errors.txt", errors)
    print(f"# preset band {band}, vmid {levels['vmid']:.3f} V, ring at vmid {at_vmid[band] / 1e6:.1f} MHz (transistors); "
          f"loop closed from the {preset} preset at {numpy.interp(RELEASE, time, vctrl):.3f} V")
    print(f"# fit over {ringruns.FIT_CONTROL[0]} to {ringruns.FIT_CONTROL[-1]} V, worst residual {residual * 100:.2f} %; "
          f"divider delay {delay * 1e12:.0f} ps")
    print(blocks.describe(fit, levels["vmid"]))
    print(f"# phase error per reference cycle (ps): " + " ".join(f"{e * 1e12:.0f}" for e in errors[:12]) + " ...")
    print(f"band = {band}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"final_vctrl_v = {vctrl[-1]:.4f}")
    print(f"cycles_run = {len(errors)}")
    print(f"lock_cycles = {measure.lock_cycles(errors)}")

    # The model starts from the run's own first error and from the frequency that the stand-in gives
    # at the vctrl that preset left, since the preset band misses N x fref at vmid by a few percent.
    # Its detector is skewed by what the block run shows beyond the pump mismatch, which it adds itself.
    # The run's figures are printed first, so that a model that cannot follow the run still leaves them.
    try:
        balance = agreement.balance_offset(blocks.BALANCE_SKEWS, charges)
        start = float(numpy.interp(RELEASE, time, vctrl))
        frequency_error = float(numpy.polynomial.polynomial.polyval(start, cubic) / target - 1)
        skew = balance - model.static_offset(fit, levels["vmid"])
        response = model.response(fit, band, DIVIDE, float(run[0]), AGREEMENT_CYCLES, frequency_error=frequency_error,
                                  offset_s=skew)
    except ValueError as error:
        print(f"loop bench: no model response to compare: {error}", file=sys.stderr)
        return 1
    numpy.savetxt(folder / "agreement.txt", numpy.column_stack([run, response]), header="run_s model_s")
    print(f"# no net charge at fb {balance * 1e12:+.1f} ps; model from {frequency_error * 100:+.2f} % (ps): "
          + " ".join(f"{e * 1e12:.0f}" for e in response[:12]) + " ...")
    print(f"model_error_pct = {agreement.model_error_pct(response, run, run[0]):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
