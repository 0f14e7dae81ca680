"""Loop bench: the settling run, with the ring and divider fitted from the transistor ring of the same run."""

import argparse
import sys

import numpy

from .. import agreement, corners, measure, model, spice, waves
from . import parts

FREF = 100e6
DIVIDE = 8
# Six points hold the cubic stand-in over the control range; 0.8 V also gives the divider delay.
FIT_CONTROL = [0.4, 0.6, 0.8, 1.0, 1.2, 1.3]
# The runs at vmid only pick the band (loop, inlock and lanes benches): 20 ns, the last four periods.
BAND_RUN = 20e-9
BAND_PERIODS = 4
INITIAL_ERROR = 500e-12
REF_DELAY = 5e-9
RELEASE = REF_DELAY + 2 / FREF - 0.3e-9
# The run starts where the sequencer closes the loop. Every corner's band then runs within 4% of
# 800 MHz at vmid; at ss the loop enters the lock window after about 220 cycles (slipping cycles
# on the way), so the run goes on to 280 to show it held.
CYCLES = 280
LEAVES_FIT = ["stage", "v2i", "bias", "buffer", "divider"]
LEAVES_SETTLING = ["bias", "pfd", "chargepump", "loopfilter"]
PUMP_SWEEP = (0.4, 1.3, 0.05)
BLOCKS_EDGE = 5e-9
BLOCKS_PERIODS = 3
BALANCE_SKEWS = (-100e-12, 0.0, 100e-12)
AGREEMENT_CYCLES = 150

# The phase-step response starts with the bias settled and preset off, so neither start-up time
# enters it. Both are given the sequencer's 64-cycle bias step, inside which they must settle.
START_UP = 64 / FREF


# BIAS LEVELS

def levels_deck(corner, moved=None):
    vdd = (moved or {}).get("vdd") or parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", parts.bias_lines(), "Xv2i_load ibias_v2i ibias_v2i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            ".control", "set wr_singlescale", "set wr_vecnames", "op", "print v(vmid) v(vlo) v(vhi)", "quit", ".endc"]
    return parts.deck("bias levels", corner, ["bias"], [], "\n".join(body), **(moved or {}))


def bias_levels(folder, corner, moved=None):
    text = spice.run(folder, "levels", levels_deck(corner, moved))
    found = spice.values(text.replace("v(", "").replace(")", ""))
    return {name: found[name] for name in ("vmid", "vlo", "vhi")}


# TRANSISTOR RING AND DIVIDER

def ring_deck(corner, points, divider=False, moved=None, run=24e-9):
    """The ring with its buffers, and the divider on phase 0, at each (band, vctrl) point.
    moved holds a supply and temperature in place of the corner's, for checks outside signoff."""
    vdd = (moved or {}).get("vdd") or parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", "Vctrl vctrl 0 dc 0.85", parts.control_sources(vdd, 0), parts.bias_lines(), parts.ring_lines()]
    if divider:
        body += [f"Vn n_drive 0 dc {vdd:g}", "Rn0 n_drive n0 100", "Rn1 n_drive n1 100",
                 f"Vdrst drst_drive 0 pwl(0 {vdd:g} 3n {vdd:g} 3.1n 0)", "Rdrst drst_drive drst 100",
                 "Vquiet quiet 0 dc 0", "Xdivider q0 n0 n1 drst quiet quiet fb lockwin vdd 0 divider"]
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, vctrl) in enumerate(points):
        for bit, level in enumerate(parts.band_bits(band)):
            body.append(f"alter vb{bit} dc = {level * vdd:g}")
        saved = "v(q0) v(fb)" if divider else "v(q0)"
        body += [f"alter vctrl dc = {vctrl:g}", f"tran 5p {run:g} 0 14p", f"wrdata point{index}.txt {saved}", "destroy all"]
    body += ["quit", ".endc"]
    return parts.deck("ring fit", corner, LEAVES_FIT if divider else parts.LEAVES_RING, ["ring", "pll", "wires"], "\n".join(body),
                      **(moved or {}))


def frequencies(folder, count, vdd, periods=8):
    """Ring frequency of each point of a ring_deck run over its last periods."""
    found = []
    for index in range(count):
        time, q0 = waves.require(waves.read_wrdata(folder / f"point{index}.txt"), "time", "v(q0)")
        found.append(measure.frequency(time, q0, vdd / 2, periods))
    return numpy.array(found)


def divider_delay(folder, index, vdd):
    time, q0, fb = waves.require(waves.read_wrdata(folder / f"point{index}.txt"), "time", "v(q0)", "v(fb)")
    return clock_to_fb(measure.crossings(time, q0, vdd / 2, "rise"), measure.crossings(time, fb, vdd / 2, "rise"), DIVIDE)


def clock_to_fb(clock, divided, divide):
    """Mean delay from the clock edge that ends a count to the rising edge of fb, once the count is right."""
    if measure.count_errors(clock, divided, divide):
        raise measure.MeasureError(f"the transistor divider did not divide by {divide} in the fit run")
    delays = [edge - clock[clock < edge][-1] for edge in divided[1:]]
    return float(numpy.mean(delays))


def bands_at_vmid(folder, corner, levels, vdd):
    """Frequency of every band at vmid from short runs, for the band choice."""
    spice.run(folder, "bands", ring_deck(corner, [(band, levels["vmid"]) for band in range(8)], run=BAND_RUN))
    return frequencies(folder, 8, vdd, BAND_PERIODS)


def choose_band(at_vmid, target):
    """The band nearest the target at vmid, ties to the faster band, as the band search picks."""
    distance = numpy.abs(numpy.log(at_vmid / target))
    return int(min(range(len(at_vmid)), key=lambda band: (round(distance[band], 4), band)))


# PUMP, DETECTOR AND FILTER

def block_lines(copy, vdd, vctrl):
    """A bias block and its pump's quiet controls, with the pump output held at vctrl."""
    return [f"Vdd vdd 0 dc {vdd:g}", "Vquiet quiet 0 dc 0",
            f"Xbias_{copy} vdd icp_{copy} iamp_{copy} iv2i_{copy} vmid_{copy} vlo_{copy} vhi_{copy} vdd 0 bias",
            f"Xv2i_load_{copy} iv2i_{copy} iv2i_{copy} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"Rhold_{copy} quiet hold_{copy} 100", f"Rpreset0_{copy} quiet preset0_{copy} 100",
            f"Rpreset1_{copy} quiet preset1_{copy} 100", f"Vout_{copy} out_{copy} 0 dc {vctrl:.6g}"]


def pump_text(copy, switches):
    return (f"Xpump_{copy} {switches} out_{copy} icp_{copy} iamp_{copy} hold_{copy} preset0_{copy} preset1_{copy} "
            f"vmid_{copy} vlo_{copy} vhi_{copy} vdd 0 chargepump")


def pump_deck(corner, vctrl):
    """Up and down pump currents over the control range, and the filter's admittance around vctrl."""
    vdd = parts.supplies(corner)
    body = block_lines("steer", vdd, vctrl)
    body += ["Vup up_drive 0 dc 0", "Rup up_drive up 100", f"Vupb upb_drive 0 dc {vdd:g}", "Rupb upb_drive upb 100",
             "Vdn dn_drive 0 dc 0", "Rdn dn_drive dn 100", f"Vdnb dnb_drive 0 dc {vdd:g}", "Rdnb dnb_drive dnb 100",
             pump_text("steer", "up upb dn dnb"),
             f"Vfilter filter_in 0 dc {vctrl:.6g} ac 1", "Xfilter filter_in 0 loopfilter"]
    sweep = f"dc vout_steer {PUMP_SWEEP[0]:g} {PUMP_SWEEP[1]:g} {PUMP_SWEEP[2]:g}"
    body += [".control", "set wr_singlescale", "set wr_vecnames",
             f"alter vup dc = {vdd:g}", "alter vupb dc = 0", sweep, "wrdata pump_up.txt i(vout_steer)",
             "alter vup dc = 0", f"alter vupb dc = {vdd:g}", f"alter vdn dc = {vdd:g}", "alter vdnb dc = 0", sweep,
             "wrdata pump_down.txt i(vout_steer)",
             "ac dec 10 1e4 1e9", "let admittance_real = -real(i(vfilter))", "let admittance_imag = -imag(i(vfilter))",
             "wrdata filter.txt admittance_real admittance_imag", "quit", ".endc"]
    return parts.deck("pump currents and filter", corner, ["bias", "chargepump", "loopfilter"], [], "\n".join(body))


def detector_deck(corner, vctrl, skews=BALANCE_SKEWS):
    """The detector driving a pump held at vctrl through the loop's wire loads, once for each fb skew."""
    vdd = parts.supplies(corner)
    width = 0.5 / FREF - 100e-12
    body = block_lines("detect", vdd, vctrl)
    body += [f"Vref ref_drive 0 pulse(0 {vdd:g} {BLOCKS_EDGE:g} 100p 100p {width:g} {1 / FREF:g})", "Rref ref_drive ref 100",
             f"Vfb fb_drive 0 pulse(0 {vdd:g} {BLOCKS_EDGE:g} 100p 100p {width:g} {1 / FREF:g})", "Rfb fb_drive fb 100",
             "Xpfd ref fb up upb dn dnb vdd 0 pfd", pump_text("detect", "up upb dn dnb"),
             "Xloop_wires out_detect up upb dn dnb fb 0 wires_loop"]
    body += [f".ic v(xpfd.qb_up)={vdd:g} v(xpfd.qb_dn)={vdd:g}", ".option method=trap", ".control", "set wr_singlescale",
             "set wr_vecnames"]
    for index, skew in enumerate(skews):
        body += [f"alter @vfb[pulse] = [ 0 {vdd:g} {BLOCKS_EDGE + skew:g} 100p 100p {width:g} {1 / FREF:g} ]",
                 f"tran 5p {BLOCKS_EDGE + BLOCKS_PERIODS / FREF:g} 0 5p",
                 f"wrdata detector{index}.txt v(ref) v(up) v(dn) i(vout_detect)", "destroy all"]
    body += ["quit", ".endc"]
    return parts.deck("detector on the pump", corner, ["bias", "pfd", "chargepump"], ["wires"], "\n".join(body))


def blocks(folder, corner, vctrl, skews=BALANCE_SKEWS):
    """Pump, filter and detector figures for the loop model from short runs at vctrl, and the pump's net
    charge per cycle at each fb skew. The figures need only the aligned run."""
    if 0.0 not in skews:
        raise ValueError("the detector runs must hold the aligned case")
    spice.run(folder, "pump", pump_deck(corner, vctrl))
    spice.run(folder, "detector", detector_deck(corner, vctrl, skews))
    return block_figures(folder, parts.supplies(corner), skews)


def block_figures(folder, vdd, skews=BALANCE_SKEWS):
    """Pump currents, filter values and detector timing from the tables of the block runs, and the net charges."""
    figures = {}
    for name, key, sign in (("up", "icp_up", 1), ("down", "icp_dn", -1)):
        sweep, current = waves.require(waves.read_wrdata(folder / f"pump_{name}.txt"), "v-sweep", "i(vout_steer)")
        figures[key] = agreement.current_table(sweep, sign * current, f"{name} current")

    frequency, real, imag = waves.require(waves.read_wrdata(folder / "filter.txt"), "frequency", "admittance_real",
                                          "admittance_imag")
    figures["r_ohm"], figures["c1_f"], figures["c2_f"] = agreement.filter_values(frequency, real + 1j * imag)

    # The first period is passed over, since the flip-flops start from their .ic there. The charge is
    # taken over the period around the last edge pair.
    charges = []
    period = 1 / FREF
    for index, skew in enumerate(skews):
        table = waves.read_wrdata(folder / f"detector{index}.txt")
        time, ref, up, dn, current = waves.require(table, "time", "v(ref)", "v(up)", "v(dn)", "i(vout_detect)")
        last = BLOCKS_EDGE + (BLOCKS_PERIODS - 1) * period
        charges.append(agreement.charge(time, current, last - period / 2, last + period / 2))
        if skew != 0:
            continue
        later = time > BLOCKS_EDGE + period / 2
        widths = [agreement.pulse_widths(time[later], wave[later], vdd / 2) for wave in (up, dn)]
        if len(widths[0]) != len(widths[1]):
            raise measure.MeasureError(f"the detector gave {len(widths[0])} up and {len(widths[1])} dn pulses with ref and fb aligned")
        figures["pfd_reset_s"] = float(numpy.mean(numpy.concatenate(widths)))
        figures["pfd_delay_s"] = float(numpy.mean(agreement.edge_delays(
            measure.crossings(time, ref, vdd / 2, "rise"), measure.crossings(time[later], up[later], vdd / 2, "rise"))))
    if "pfd_reset_s" not in figures:
        raise measure.MeasureError("no detector run with ref and fb aligned")
    return figures, charges


# LOOP MODEL

def loop_fit(corner, levels, band, curve, at_vmid, figures, divider_delay, source):
    """The model's figures from this run. Every other band is the measured band's curve scaled to its own
    frequency at vmid, since a phase-step response in one band reads no other."""
    bands = [[[float(v), float(f * at_vmid[other] / at_vmid[band])] for v, f in curve] for other in range(len(at_vmid))]
    bands[band] = [[float(v), float(f)] for v, f in curve]
    return model.LoopFit(corner=corner, fref=FREF, vdd=parts.supplies(corner), bands=bands, divider_delay_s=divider_delay,
                         vmid=levels["vmid"], vlo=levels["vlo"], vhi=levels["vhi"], preset_settle_s=START_UP,
                         bias_settle_s=START_UP, source=source, **figures)


def describe(fit, vctrl):
    up, down = fit.pump()
    return (f"# model fit: R {fit.r_ohm / 1e3:.2f} kOhm, C1 {fit.c1_f * 1e12:.1f} pF, C2 {fit.c2_f * 1e12:.2f} pF, "
            f"up {up(vctrl) * 1e6:.2f} uA, down {down(vctrl) * 1e6:.2f} uA at {vctrl:.3f} V, reset pulse "
            f"{fit.pfd_reset_s * 1e12:.0f} ps, detector delay {fit.pfd_delay_s * 1e12:.0f} ps, "
            f"divider delay {fit.divider_delay_s * 1e12:.0f} ps")


# SETTLING RUN

# The sequencer's preset codes on cp_preset[1:0], and the bias levels they select.
PRESETS = {"mid": 1, "low": 2, "high": 3}
PRESET_LEVELS = {"mid": "vmid", "low": "vlo", "high": "vhi"}


def start_preset(band, at_vmid, at_end, target, bands=8, window=64):
    """The level that the sequencer closes the loop from: vmid, or in an end band the end level (vhi in
    band 0, vlo in band 7) when its recount came nearer the target than the count at vmid. Both are
    the counts of a window of reference cycles, and a tie closes from vmid."""
    if not 0 <= band < bands:
        raise ValueError(f"band {band} is not one of 0 to {bands - 1}")
    if band not in (0, bands - 1):
        return "mid"
    if not (at_vmid > 0 and at_end > 0 and target > 0):
        raise ValueError(f"frequencies {at_vmid}, {at_end} and target {target} must be positive")
    distance = {level: abs(int(window * frequency / target) - window) for level, frequency in (("mid", at_vmid), ("end", at_end))}
    return end_preset(band) if distance["end"] < distance["mid"] else "mid"


def end_preset(band):
    """The preset of an end band's recount: vhi in the fastest band 0, vlo in the slowest."""
    return "high" if band == 0 else "low"


def preset_bits(preset):
    """(preset0, preset1) of a preset level."""
    code = PRESETS[preset]
    return code & 1, code >> 1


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
          for bit, on in enumerate(preset_bits(preset))),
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

    levels = bias_levels(folder, corner)
    at_vmid = bands_at_vmid(folder, corner, levels, vdd)
    band = choose_band(at_vmid, target)

    (folder / "fit").mkdir(exist_ok=True)
    spice.run(folder / "fit", "fit", ring_deck(corner, [(band, v) for v in FIT_CONTROL], divider=True))
    fitted = frequencies(folder / "fit", len(FIT_CONTROL), vdd)
    delay = divider_delay(folder / "fit", FIT_CONTROL.index(0.8), vdd)
    cubic = numpy.polynomial.polynomial.polyfit(FIT_CONTROL, fitted, 3)
    residual = numpy.max(numpy.abs(numpy.polynomial.polynomial.polyval(FIT_CONTROL, cubic) / fitted - 1))

    figures, charges = blocks(folder / "blocks", corner, levels["vmid"])
    fit = loop_fit(corner, levels, band, list(zip(FIT_CONTROL, fitted)), at_vmid, figures, delay,
                   f"loop bench at {corner}, schematic with estimated wire loads")
    fit.to_json(folder / "fit.json")

    end_level = levels[PRESET_LEVELS[end_preset(band)]]
    preset = start_preset(band, at_vmid[band], float(numpy.polynomial.polynomial.polyval(end_level, cubic)), target)
    spice.run(folder, "settling", settling_deck(corner, (FIT_CONTROL, fitted), levels, preset))
    errors, time, vctrl, run = phase_error_run(folder, vdd)
    numpy.savetxt(folder / "phase_errors.txt", errors)
    print(f"# preset band {band}, vmid {levels['vmid']:.3f} V, ring at vmid {at_vmid[band] / 1e6:.1f} MHz (transistors); "
          f"loop closed from the {preset} preset at {numpy.interp(RELEASE, time, vctrl):.3f} V")
    print(f"# fit over {FIT_CONTROL[0]} to {FIT_CONTROL[-1]} V, worst residual {residual * 100:.2f} %; divider delay {delay * 1e12:.0f} ps")
    print(describe(fit, levels["vmid"]))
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
        balance = agreement.balance_offset(BALANCE_SKEWS, charges)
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
