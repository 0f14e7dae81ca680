"""Model bench: every block measured at one corner, the loop model fitted to them, margins and the logic's cases."""

import argparse
import subprocess
import sys
import time as clock

import numpy

from .. import corners, measure, spice, waves
from ..model import FitError, LoopFit, extract, margins, noise
from ..model.fit import Curve
from ..model.loop import loop_delay, open_loop
from . import noiseruns, parts, ringruns

FREF = 100e6
DIVIDES = [5, 6, 7, 8]
CONTROL = [0.5, 0.675, 0.85, 1.025, 1.2]
LOCK_RANGE = ringruns.LOCK_RANGE
RING_RUN = 16e-9
PUMP_STEP = 0.05
PRESET_START = 0.55
PRESET_AT = 20e-9
BIAS_AT = 10e-9
LEAVES = ["ring", "bias", "buffer", "divider", "pfd", "chargepump", "loopfilter"]
LOGIC_FIGURES = ["cold_lock_flag_us", "cold_lock_phase_us", "lor_flag_ref_periods", "lor_runt_pulses", "lor_lanes_parked_low",
                 "relock_flag_us", "relock_phase_us"]
# A time to lock is the later of the flag and the phase error entering the lock definition for good.
# Each figure is the worst over the runs, and the worst of the later times is the later of the worsts.
LOCK_TIMES = {"cold_lock_us": ("cold_lock_flag_us", "cold_lock_phase_us"), "relock_us": ("relock_flag_us", "relock_phase_us")}
DIODE = "sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"


# RING

def ring_frequencies(folder, count, vdd):
    """Frequency of each point over its last two periods, which cancels the two rising tokens."""
    return ringruns.frequencies(folder, count, vdd, periods=2)


# PUMP

def pump_deck(corner):
    """Pump fed by the bias block, its output held by a swept source, up and then dn steered to it."""
    vdd = parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", "Xbias vdd ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd 0 bias",
            f"Xv2i_load ibias_v2i ibias_v2i 0 0 {parts.V2I_LOAD}",
            *parts.drive("up", "up", 0), *parts.drive("upb", "upb", vdd),
            *parts.drive("dn", "dn", 0), *parts.drive("dnb", "dnb", vdd),
            *parts.drive("hold", "hold", 0), *parts.drive("p0", "preset0", 0), *parts.drive("p1", "preset1", 0),
            "Xpump up upb dn dnb out ibias_cp ibias_amp hold preset0 preset1 vmid vlo vhi vdd 0 chargepump",
            "Vout out 0 dc 0"]
    # The rails themselves are left out, where one of the two currents is zero.
    sweep = f"dc vout {PUMP_STEP:g} {vdd - PUMP_STEP:.4g} {PUMP_STEP:g}"
    body += parts.control_lines(f"alter vup dc = {vdd:g}", f"alter vupb dc = 0", sweep, "wrdata pump_up.txt i(vout)",
                                "alter vup dc = 0", f"alter vupb dc = {vdd:g}", f"alter vdn dc = {vdd:g}", "alter vdnb dc = 0",
                                sweep, "wrdata pump_down.txt i(vout)")
    return parts.deck("pump currents", corner, ["bias", "chargepump"], [], "\n".join(body))


def pump_currents(folder):
    curves = []
    for name, sign in (("pump_up", 1), ("pump_down", -1)):
        table = waves.read_wrdata(folder / f"{name}.txt")
        vctrl, current = waves.require(table, next(iter(table)), "i(vout)")
        current = sign * current
        if numpy.any(current <= 0):
            raise measure.MeasureError(f"{name}: the pump gives no current at {vctrl[current <= 0][0]:.2f} V")
        curves.append([[float(v), float(i)] for v, i in zip(vctrl, current)])
    return curves


# FILTER

def filter_deck(corner, vmid):
    """Admittance at vctrl of the filter with its wire, from a small-signal sweep about vmid."""
    vdd = parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Vtest vctrl 0 dc {vmid:.4f} ac 1", "Xfilter vctrl 0 loopfilter",
            "Xwires vctrl up upb dn dnb fb 0 wires_loop", *parts.control_lines(
                "ac dec 10 1k 1g", "let y = -i(vtest)", "let y_real = real(y)", "let y_imag = imag(y)",
                "let hz = real(frequency)", "wrdata filter.txt hz y_real y_imag")]
    return parts.deck("loop filter admittance", corner, ["loopfilter"], ["wires"], "\n".join(body))


def filter_parts(folder):
    table = waves.read_wrdata(folder / "filter.txt")
    hz, real, imag = waves.require(table, "hz", "y_real", "y_imag")
    return extract.fit_filter(hz, real + 1j * imag)


# DETECTOR

def detector_deck(corner, vmid):
    """Detector driving the pump, the reference 2 ns ahead of fb, both through 100 Ohm with 100 ps edges."""
    vdd = parts.supplies(corner)
    period = 1 / FREF
    pulse = lambda delay: f"pulse(0 {vdd:g} {delay:g} 100p 100p {0.5 * period - 100e-12:g} {period:g})"
    body = [f"Vdd vdd 0 dc {vdd:g}", "Xbias vdd ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd 0 bias",
            f"Xv2i_load ibias_v2i ibias_v2i 0 0 {parts.V2I_LOAD}",
            f"Vref ref_drive 0 {pulse(3e-9)}", "Rref ref_drive ref 100", f"Vfb fb_drive 0 {pulse(5e-9)}", "Rfb fb_drive fb 100",
            "Xpfd ref fb up upb dn dnb vdd 0 pfd",
            *parts.drive("hold", "hold", 0), *parts.drive("p0", "preset0", 0), *parts.drive("p1", "preset1", 0),
            "Xpump up upb dn dnb vctrl ibias_cp ibias_amp hold preset0 preset1 vmid vlo vhi vdd 0 chargepump",
            "Xfilter vctrl 0 loopfilter", "Xwires vctrl up upb dn dnb fb 0 wires_loop",
            f".ic v(xpfd.qb_up)={vdd:g} v(xpfd.qb_dn)={vdd:g} v(vctrl)={vmid:.4f} v(xfilter.zero)={vmid:.4f}",
            *parts.control_lines(f"tran 2p {2 * period + 2e-9:g} 0 5p", "wrdata detector.txt v(ref) v(up) v(dn)")]
    return parts.deck("detector pulses", corner, ["bias", "pfd", "chargepump", "loopfilter"], ["wires"], "\n".join(body))


def detector_figures(folder, vdd):
    """Reference-to-up delay and the width of the dn pulse, which ends with the reset, in the second period."""
    time, ref, up, down = waves.require(waves.read_wrdata(folder / "detector.txt"), "time", "v(ref)", "v(up)", "v(dn)")
    start = 1 / FREF
    ref_edge = measure.crossings(time, ref, vdd / 2, "rise")
    ref_edge = ref_edge[ref_edge > start][0]
    up_rise, _ = extract.pulse_widths(time, up, vdd / 2, start)[0]
    _, reset = extract.pulse_widths(time, down, vdd / 2, start)[0]
    return up_rise - ref_edge, reset


# PRESET AND BIAS

def preset_deck(corner, levels):
    """Two copies of bias, pump and filter, vctrl and C1 starting 0.55 V below and above vmid, preset to vmid at 20 ns."""
    vdd = parts.supplies(corner)
    body, starts = [f"Vdd vdd 0 dc {vdd:g}"], []
    for copy, sign in (("a", -1), ("b", 1)):
        start = levels["vmid"] + sign * PRESET_START
        body += [f"Xbias_{copy} vdd ibias_cp_{copy} ibias_amp_{copy} ibias_v2i_{copy} vmid_{copy} vlo_{copy} vhi_{copy} vdd 0 bias",
                 f"Xv2i_load_{copy} ibias_v2i_{copy} ibias_v2i_{copy} 0 0 {parts.V2I_LOAD}",
                 *parts.drive(f"up_{copy}", f"up_{copy}", 0), *parts.drive(f"upb_{copy}", f"upb_{copy}", vdd),
                 *parts.drive(f"dn_{copy}", f"dn_{copy}", 0), *parts.drive(f"dnb_{copy}", f"dnb_{copy}", vdd),
                 *parts.drive(f"hold_{copy}", f"hold_{copy}", 0), *parts.drive(f"p1_{copy}", f"preset1_{copy}", 0),
                 f"Vp0_{copy} preset0_{copy}_drive 0 pwl(0 0 {PRESET_AT:g} 0 {PRESET_AT + 100e-12:g} {vdd:g})",
                 f"Rp0_{copy} preset0_{copy}_drive preset0_{copy} 100",
                 f"Xpump_{copy} up_{copy} upb_{copy} dn_{copy} dnb_{copy} vctrl_{copy} ibias_cp_{copy} ibias_amp_{copy} hold_{copy} "
                 f"preset0_{copy} preset1_{copy} vmid_{copy} vlo_{copy} vhi_{copy} vdd 0 chargepump",
                 f"Xfilter_{copy} vctrl_{copy} 0 loopfilter"]
        starts.append(f"v(vctrl_{copy})={start:.4f} v(xfilter_{copy}.zero)={start:.4f}")
    body += [".ic " + " ".join(starts), *parts.control_lines(
        "tran 20p 200n 0 100p", "wrdata preset.txt v(vctrl_a) v(vmid_a) v(vctrl_b) v(vmid_b)")]
    return parts.deck("preset settling", corner, ["bias", "chargepump", "loopfilter"], [], "\n".join(body))


def preset_settle(folder):
    table = waves.read_wrdata(folder / "preset.txt")
    found = []
    for copy in ("a", "b"):
        time, vctrl, vmid = waves.require(table, "time", f"v(vctrl_{copy})", f"v(vmid_{copy})")
        found.append(extract.settle_time(time, vctrl, vmid[-1], 0.01, PRESET_AT))
    return max(found)


def bias_deck(corner):
    """Bias block enabled at 10 ns through 100 Ohm, every output loaded as in the PLL."""
    vdd = parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Ven en_drive 0 pwl(0 0 {BIAS_AT:g} 0 {BIAS_AT + 100e-12:g} {vdd:g})", "Ren en_drive en 100",
            "Xbias en ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd 0 bias",
            f"Xcp_load ibias_cp ibias_cp 0 0 {DIODE}", f"Xamp_load ibias_amp ibias_amp 0 0 {DIODE}",
            f"Xv2i_load ibias_v2i ibias_v2i 0 0 {parts.V2I_LOAD}",
            *parts.control_lines("tran 1n 3u 0 2n", "wrdata bias.txt v(vmid) v(vlo) v(vhi) v(ibias_cp) v(ibias_amp) v(ibias_v2i)")]
    return parts.deck("bias start-up", corner, ["bias"], [], "\n".join(body))


def bias_settle(folder):
    """Last time after enable that a level leaves 5 mV of its final value (a bias current about 2%)."""
    table = waves.read_wrdata(folder / "bias.txt")
    names = ["v(vmid)", "v(vlo)", "v(vhi)", "v(ibias_cp)", "v(ibias_amp)", "v(ibias_v2i)"]
    time = table["time"]
    return max(extract.settle_time(time, value, value[-1], 0.005, BIAS_AT) for value in waves.require(table, *names))


# MARGINS

def margin_table(fit):
    """Margins at each lock point of N x fref in every band that holds it, and at both ends of the band."""
    rows = []
    for divide in DIVIDES:
        for band in range(8):
            vlock = fit.lock_point(band, divide * fit.fref, *LOCK_RANGE)
            if vlock is None:
                continue
            for where, vctrl in (("lock", vlock), ("low end", LOCK_RANGE[0]), ("high end", LOCK_RANGE[1])):
                rows.append({"divide": divide, "band": band, "where": where, "vctrl": vctrl, **margins(fit, band, divide, vctrl)})
    if not rows:
        raise FitError("no band holds any N x fref inside the control range")
    return rows


def worst(rows):
    return min(rows, key=lambda row: row["phase_margin_deg"])


def print_table(rows):
    print("# phase margin (deg), crossover and closed-loop bandwidth (MHz) by N and band: at the lock point, at 0.5 V and at 1.2 V")
    print("#  N band vlock_V  kvco/f_1/V  icp_uA   pm_lock fc_lock bw_lock   pm_0.5V fc_0.5V   pm_1.2V fc_1.2V")
    for divide in DIVIDES:
        for band in range(8):
            group = {row["where"]: row for row in rows if row["divide"] == divide and row["band"] == band}
            if not group:
                continue
            lock = group["lock"]
            cells = "   ".join(f"{group[where]['phase_margin_deg']:7.1f} {group[where]['crossover_hz'] / 1e6:7.2f}"
                               + (f" {lock['bandwidth_hz'] / 1e6:7.2f}" if where == "lock" else "")
                               for where in ("lock", "low end", "high end"))
            print(f"# {divide:2d} {band:4d} {lock['vctrl']:7.3f} {lock['kvco_hz_v'] / lock['frequency_hz']:11.2f} "
                  f"{lock['icp_a'] * 1e6:7.2f}   {cells}")


# JITTER
# The row is held at ss, so the estimate runs there in signoff's runs; --jitter runs it by hand at
# the lock points named, with the step at the highest of them.
JITTER_CORNER = "ss"


def jitter_points(fit, at_vmid, divides):
    """Band and lock point of each N in the band that the search picks, None where it holds none."""
    points = {}
    for divide in divides:
        band = ringruns.choose_band(at_vmid, divide * FREF)
        vlock = fit.lock_point(band, divide * FREF, *LOCK_RANGE)
        points[divide] = None if vlock is None else (band, vlock)
    return points


def jitter_sources(folder, corner, fit, divide, band, vlock):
    """The noise sources of one lock point: the ring's from its ISF run and .noise of a stage, the
    V2I's and bias's referred to vctrl, and the pump's with both currents on."""
    ring = noiseruns.ring_sources(folder, corner, band, vlock, fit.ring(band)(vlock))
    pump_white, pump_flicker, pump_misfit = noiseruns.pump_noise(folder, corner, vlock)
    sources = noise.Sources(divide=divide, fref=FREF, kvco_hz_v=fit.ring(band).derivative(vlock), icp_a=fit.icp(vlock),
                            reset_s=fit.pfd_reset_s, r_ohm=fit.r_ohm, c1_f=fit.c1_f, c2_f=fit.c2_f,
                            temp_c=corners.corner(corner)["temp"], ring_white=ring["ring_white"], ring_flicker=ring["ring_flicker"],
                            token_white=ring["token_white"], token_flicker=ring["token_flicker"], token_tau_s=ring["token_tau"],
                            token_alternating=ring["token_alternating"],
                            vctrl_white=ring["vctrl_white"], vctrl_flicker=ring["vctrl_flicker"], pump_white=pump_white,
                            pump_flicker=pump_flicker)
    gain = open_loop(sources.icp_a, sources.kvco_hz_v, divide, fit.r_ohm, fit.c1_f, fit.c2_f, loop_delay(fit), fit.ring_lag_s)
    return sources, gain, ring, max(ring["misfit"], pump_misfit)


def print_jitter(folder, corner, fit, at_vmid, divides, row):
    """Jitter estimate at the lock point of each N. The row's figure is printed only where it is
    the row's (row) and every N of the frequency plan has a lock point, since a worst over fewer
    points would claim the ones not reached."""
    print("# ESTIMATE: random jitter and phase noise from simulated sensitivities and device noise; ngspice has no periodic "
          "noise analysis and its devices are silent in transient")
    print(f"# estimate: reference assumed at {noise.REFERENCE_FLOOR_DBC:g} dBc/Hz with a flicker corner of "
          f"{noise.REFERENCE_CORNER_HZ / 1e3:g} kHz; {parts.ring_kind()}")
    points = jitter_points(fit, at_vmid, divides)
    found = {}
    frequency = noise.offsets()
    print("# estimate:  N band vlock_V  f0_MHz   ring  token v2i_bias  pump resistor reference  total_ps  "
          "free ring at 1 MHz (dBc/Hz)  ISF kicks  token decay (ns)")
    for divide, point in points.items():
        if point is None:
            print(f"# estimate: N = {divide} has no lock point inside {LOCK_RANGE[0]} to {LOCK_RANGE[1]} V")
            continue
        band, vlock = point
        sources, gain, ring, misfit = jitter_sources(folder / f"jitter_n{divide}", corner, fit, divide, band, vlock)
        shares = noise.estimate(sources, gain, frequency)
        found[divide] = shares
        cells = " ".join(f"{shares[name] * 1e12:6.2f}" for name in noise.SOURCES)
        print(f"# estimate: {divide:2d} {band:4d} {vlock:7.3f} {sources.f0 / 1e6:7.1f} {cells} {shares['total'] * 1e12:9.2f}  "
              f"{float(noise.free_ring_dbc(sources, 1e6)):27.1f}  {len(ring['isf']):9d}  {ring['token_tau'] * 1e9:16.3f}")
        print(f"# estimate: N = {divide}: ISF from {ring['isf'].min() * 1e-15 * 1e12:+.3f} to {ring['isf'].max() * 1e-15 * 1e12:+.3f} "
              f"ps/fC, fit residual {ring['fit_rms'] * 1e15:.1f} fs; token offset "
              f"{'alternating' if ring['token_alternating'] else 'of one sign'}; noise fits within {misfit * 100:.0f} %")
        write_densities(folder / f"phase_noise_n{divide}.csv", sources, gain, frequency)
    if not found:
        print("# estimate: no N has a lock point, so there is no jitter estimate")
        return
    divide, shares = noise.worst(found)
    print(f"# estimate: worst at N = {divide}, {shares['total'] * 1e12:.2f} ps rms over {noise.BAND[0] / 1e3:g} kHz to "
          f"{noise.BAND[1] / 1e6:g} MHz")
    missing = [divide for divide in DIVIDES if divide not in found]
    if not row:
        print("# estimate: run by hand, so jitter_ps is not printed")
    elif missing:
        print(f"# estimate: N = {', '.join(map(str, missing))} without a lock point, so jitter_ps is not printed")
    else:
        print(f"jitter_ps = {shares['total'] * 1e12:.3f}")


def write_densities(path, sources, gain, frequency):
    """Phase noise (dBc/Hz) of each source at the output, with the loop closed, for the plot."""
    found = noise.densities(sources, gain, frequency)
    names = list(found)
    columns = [frequency] + [noise.dbc(found[name], sources.f0) for name in names]
    columns.append(noise.dbc(sum(found.values()), sources.f0))
    numpy.savetxt(path, numpy.column_stack(columns), delimiter=",", fmt="%.6g",
                  header=f"estimate at N = {sources.divide}, f0 {sources.f0:g} Hz\noffset_hz," + ",".join(names) + ",total")


# LOGIC CASES

def logic_cases(fit_path):
    """Cold start and loss of reference through the control logic's runner, its figures passed through."""
    runner = corners.ROOT / "phasering" / "logicbench.py"
    if not runner.is_file():
        print("# phasering.logicbench is not built, so this bench prints no cold-start or loss-of-reference figure")
        return
    done = subprocess.run([sys.executable, "-m", "phasering.logicbench", "--fit", str(fit_path), "--cases", "cold,lor"],
                          cwd=corners.ROOT, capture_output=True, text=True, timeout=20 * 60)
    if done.returncode != 0:
        raise spice.SpiceError(f"the logic runner failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")
    print("\n".join(logic_lines(done.stdout)))


def logic_lines(text):
    """The runner's output for this bench: its figures as printed, every other line as a comment, and
    each time to lock from its flag and phase times.

    A case that never locks gives inf, which is printed as inf: its row cannot be met, and the
    margins printed above still stand. A figure missing, repeated or not a number is an error."""
    lines, seen, numbers = [], set(), {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if name in LOGIC_FIGURES:
            value = value.strip()
            try:
                number = float(value)
            except ValueError:
                raise spice.SpiceError(f"the logic runner printed {name} = {value!r}") from None
            if numpy.isnan(number):
                raise spice.SpiceError(f"the logic runner printed {name} = {value!r}")
            if name in seen:
                raise spice.SpiceError(f"the logic runner printed {name} twice")
            seen.add(name)
            numbers[name] = number
            if numpy.isinf(number):
                lines.append(f"# logic: {name} is infinite, the case never reached it")
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"# logic: {line}")
    missing = [name for name in LOGIC_FIGURES if name not in seen]
    if missing:
        raise spice.SpiceError(f"the logic runner printed no {missing}")
    for name, (flag, phase) in LOCK_TIMES.items():
        later = measure.later_time(numbers[flag], numbers[phase])
        if numpy.isinf(later):
            lines.append(f"# logic: {name} is infinite, the case never reached it")
        lines.append(f"{name} = {later:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--no-logic", action="store_true", help="stop after the margins")
    parser.add_argument("--jitter", type=int, nargs="+", choices=DIVIDES, metavar="N",
                        help="by hand: the jitter estimate at these N, with the step at the highest, and no row figures")
    parser.add_argument("--step-divide", type=int, default=8, choices=DIVIDES, help="N of the step run and the nominal figures")
    args = parser.parse_args(argv)
    step_divide = max(args.jitter) if args.jitter else args.step_divide
    corner, vdd = args.corner, parts.supplies(args.corner)
    target = step_divide * FREF
    folder = spice.work_folder("model", corner)
    started = clock.process_time(), clock.time()
    ringruns.reach(folder / "reach", corner, vdd, target, ringruns.REACH_TOLERANCE)

    # BLOCK RUNS
    levels = ringruns.bias_levels(folder, corner)
    points = [(band, vctrl) for band in range(8) for vctrl in CONTROL]
    (folder / "bands").mkdir(exist_ok=True)
    spice.run(folder / "bands", "bands", ringruns.ring_deck(corner, points, run=RING_RUN))
    frequency = ring_frequencies(folder / "bands", len(points), vdd).reshape(8, len(CONTROL))
    bands = [[[v, float(f)] for v, f in zip(CONTROL, row)] for row in frequency]

    spice.run(folder, "pump", pump_deck(corner))
    icp_up, icp_dn = pump_currents(folder)
    spice.run(folder, "filter", filter_deck(corner, levels["vmid"]))
    r_ohm, c1_f, c2_f, misfit = filter_parts(folder)
    spice.run(folder, "detector", detector_deck(corner, levels["vmid"]))
    pfd_delay, pfd_reset = detector_figures(folder, vdd)
    spice.run(folder, "preset", preset_deck(corner, levels))
    preset_time = preset_settle(folder)
    spice.run(folder, "bias", bias_deck(corner))
    bias_time = bias_settle(folder)

    # The step runs in the band the search would pick for its target (800 MHz in signoff's runs), about its lock point.
    at_vmid = numpy.array([numpy.interp(levels["vmid"], CONTROL, row) for row in frequency])
    band = ringruns.choose_band(at_vmid, target)
    curve = Curve(bands[band])
    vstep = curve.solve(target, CONTROL[0], CONTROL[-1])
    if vstep is None:
        raise FitError(f"band {band} does not reach {target / 1e6:.0f} MHz inside {CONTROL[0]} to {CONTROL[-1]} V")
    spice.run(folder, "step", ringruns.step_deck(corner, band, round(vstep - 0.5 * ringruns.STEP_SIZE, 4), step_divide))
    divider_delay, lag = ringruns.step_figures(folder, vdd, step_divide)

    fit = LoopFit(corner=corner, fref=FREF, vdd=vdd, bands=bands, icp_up=icp_up, icp_dn=icp_dn, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f,
                  pfd_reset_s=pfd_reset, pfd_delay_s=pfd_delay, divider_delay_s=divider_delay, vmid=levels["vmid"],
                  vlo=levels["vlo"], vhi=levels["vhi"], preset_settle_s=preset_time, bias_settle_s=bias_time, ring_lag_s=lag,
                  source=f"model bench at {corner}, {parts.ring_kind()}")
    fit_path = folder / "fit.json"
    fit.to_json(fit_path)

    if args.jitter:
        print_table(margin_table(fit))
        print_jitter(folder, corner, fit, at_vmid, args.jitter, row=False)
        print(f"# bench time {clock.time() - started[1]:.0f} s wall")
        return 0

    # MARGINS
    rows = margin_table(fit)
    lowest = worst(rows)
    vlock = fit.lock_point(band, target, *LOCK_RANGE)
    if vlock is None:
        raise FitError(f"band {band} does not hold {target / 1e6:.0f} MHz inside the control range")
    nominal = margins(fit, band, step_divide, vlock)
    print(f"# loop model at {corner}, fitted to block runs with the {parts.ring_kind()}")
    print(f"# filter R {r_ohm / 1e3:.3f} kOhm, C1 {c1_f * 1e12:.2f} pF, C2 {c2_f * 1e12:.3f} pF (worst misfit {misfit * 100:.2f} %)")
    print(f"# detector delay {pfd_delay * 1e12:.0f} ps, reset pulse {pfd_reset * 1e12:.0f} ps; divider delay {divider_delay * 1e12:.0f} ps; "
          f"ring lag {lag * 1e9:.2f} ns")
    print(f"# bias levels vlo {levels['vlo']:.3f}, vmid {levels['vmid']:.3f}, vhi {levels['vhi']:.3f} V; "
          f"preset settles in {preset_time * 1e9:.1f} ns, bias in {bias_time * 1e9:.0f} ns")
    print_table(rows)
    print(f"# smallest margin at N = {lowest['divide']}, band {lowest['band']}, {lowest['where']} ({lowest['vctrl']:.3f} V)")
    print(f"# {target / 1e6:.0f} MHz in band {band} at {vlock:.3f} V: Icp {nominal['icp_a'] * 1e6:.2f} uA, Kvco {nominal['kvco_hz_v'] / 1e6:.0f} MHz/V")
    print(f"phase_margin_deg = {lowest['phase_margin_deg']:.2f}")
    print(f"crossover_mhz = {nominal['crossover_hz'] / 1e6:.3f}")
    print(f"bandwidth_mhz = {nominal['bandwidth_hz'] / 1e6:.3f}")
    print(f"nominal_margin_deg = {nominal['phase_margin_deg']:.2f}")
    print(f"icp_ua = {nominal['icp_a'] * 1e6:.3f}")
    print(f"ring_lag_ns = {lag * 1e9:.3f}")
    sys.stdout.flush()

    # LOGIC
    if not args.no_logic:
        logic_cases(fit_path)
    if corner == JITTER_CORNER:
        sys.stdout.flush()
        print_jitter(folder, corner, fit, at_vmid, DIVIDES, row=True)
    print(f"# bench time {clock.time() - started[1]:.0f} s wall, model and logic {clock.process_time() - started[0]:.1f} s CPU in Python")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
