"""Impulse sensitivity and device noise runs for the jitter estimate."""

import math

import numpy

from .. import corners, measure, spice, waves
from ..model import noise
from . import parts

# ISF RUN
# Kicks come every KICK_GAP periods plus the golden fraction of a period, so their phases spread
# evenly over the cycle in any number of kicks. The lasting shift is read over two periods of
# both edges of all nine phases ending just before the next kick, which holds every token twice
# and so leaves out the token offsets.
KICK_SETTLE = 22e-9
KICK_GAP = 3
GOLDEN = (math.sqrt(5) - 1) / 2
KICK_WIDTH = 20e-12
STEPS_A_CYCLE = 200
READ_PERIODS = 2
TOKEN_EDGES = 3


def kick_times(period, count, start=KICK_SETTLE):
    return [start + index * (KICK_GAP + GOLDEN) * period for index in range(count)]


def kick_source(node, times, charge, width=KICK_WIDTH):
    """Triangular current pulses of the given charge into node, one at each time."""
    peak = 2 * charge / width
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6g} 0", f"{start + width / 2:.6g} {peak:.6g}", f"{start + width:.6g} 0"]
    return f"Ikick 0 {node} pwl({' '.join(points)})"


def isf_deck(corner, band, vctrl, period, count, charge, chgtol=None, steps=STEPS_A_CYCLE):
    """The ring with its V2I, bias and nine buffers, kicked on p0 count times."""
    vdd = parts.supplies(corner)
    times = kick_times(period, count)
    stop = times[-1] + (KICK_GAP + GOLDEN) * period
    phases = " ".join(f"p{k}" for k in range(parts.PHASES))
    saved = [f"v(p{k})" for k in range(parts.PHASES)]
    options = ".option method=trap klu" + (f" chgtol={chgtol:g}" if chgtol else "")
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Vctrl vctrl 0 dc {vctrl:.6g}", parts.control_sources(vdd, band), parts.bias_lines(),
            f"Xring vctrl b0 b1 b2 rst ibias_v2i {phases} vdd 0 ring_wired"]
    body += [f"Xbuffer{k} p{k} q{k} vdd 0 buffer" for k in range(parts.PHASES)]
    body += [kick_source("p0", times, charge), options, ".control", "set wr_singlescale",
                                           "set wr_vecnames", f"tran {period / steps / 2:.4g} {stop:.6g} 0 {period / steps:.4g}",
                                           f"wrdata isf.txt {' '.join(saved)}", "quit", ".endc"]
    return parts.deck("ring impulse sensitivity", corner, parts.LEAVES_RING, ["pll", "wires"], "\n".join(body)), times


def read_kicked(path):
    """A wrdata table in which ngspice may write a kick's breakpoint twice: the first of two rows
    at one time is dropped, and any other step back in time is an error."""
    lines = path.read_text().splitlines() if path.is_file() else []
    if len(lines) < 3:
        raise waves.WaveError(f"{path}: missing or empty")
    names = [name.lower() for name in lines[0].split()]
    try:
        table = numpy.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise waves.WaveError(f"{path}: not a number in the table") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not numpy.all(numpy.isfinite(table)):
        raise waves.WaveError(f"{path}: rows do not match the {len(names)} names, or hold NaN")
    keep = numpy.append(numpy.diff(table[:, 0]) != 0, True)
    table = table[keep]
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise waves.WaveError(f"{path}: time steps back")
    return {name: table[:, column] for column, name in enumerate(names)}


def isf_edges(folder, vdd):
    """Both edges of every phase of an ISF run, rising trains first, and the waveforms."""
    table = read_kicked(folder / "isf.txt")
    time = waves.require(table, "time")[0]
    phases = [waves.require(table, f"v(p{k})")[0] for k in range(parts.PHASES)]
    rising = [measure.crossings(time, wave, vdd / 2, "rise") for wave in phases]
    falling = [measure.crossings(time, wave, vdd / 2, "fall") for wave in phases]
    return rising + falling, time, phases


# DEVICE NOISE
# Each noise deck holds its block's schematic under a name of its own, so that it cannot clash with
# the netlist that signoff gives, and reads the noise of a held node as a short-circuit current
# through a 0 V source, turned into a voltage by a current-controlled source for .noise. KLU is
# left out, since it breaks .noise.
NOISE_SWEEP = "dec 10 10k 50meg"
FIT_BAND = noise.BAND


def renamed(cell, name):
    text = spice.subckt(cell, cell)
    return text.replace(f".subckt {cell} ", f".subckt {name} ", 1).replace(f".ends {cell}", f".ends {name}")


def noise_lines(output, source, table):
    """Control lines of one .noise run written to table, with densities squared (unit^2/Hz)."""
    return [f"noise v({output}) {source} {NOISE_SWEEP}", "setplot previous", f"wrdata {table} onoise_spectrum", "setplot const"]


def stage_noise_deck(corner, band, bias, levels):
    """Stage 0 alone (schematic) at each instant's (f, r, c) levels, its output held and sensed,
    vbp and vbn held at the V2I's levels, so that only the stage's own devices make noise."""
    vdd = parts.supplies(corner)
    body = [renamed("stage", "noise_stage"), f"Vdd vdd 0 dc {vdd:g}", f"Vbp vbp 0 dc {bias['vbp']:.6g}",
            f"Vbn vbn 0 dc {bias['vbn']:.6g}", "Vf f 0 dc 0", "Vr r 0 dc 0", "Vc held 0 dc 0 ac 1", "Vsense held c dc 0",
            "Hsense sense 0 Vsense 1"]
    body += [f"Vb{bit} b{bit} 0 dc {level * vdd:g}" for bit, level in enumerate(parts.band_bits(band))]
    body += ["Xstage f r c vbp vbn b0 b1 b2 0 0 vdd 0 noise_stage", ".control", "set sqrnoise", "set wr_singlescale",
             "set wr_vecnames"]
    for index, (forward, reverse, output) in enumerate(levels):
        body += [f"alter vf dc = {forward:.6g}", f"alter vr dc = {reverse:.6g}", f"alter vc dc = {output:.6g}",
                 *noise_lines("sense", "vc", f"stage{index}.txt")]
    body += ["quit", ".endc"]
    return "\n".join([f"* stage noise at {corner}", corners.header(corner), "\n".join(body), ".end", ""])


def noise_table(path):
    """Frequencies and densities of a noise table, the fit band only."""
    table = waves.read_wrdata(path)
    frequency, density = waves.require(table, "frequency", "onoise_spectrum")
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    return frequency[inside], density[inside]


def stage_noise(folder, corner, band, bias, levels):
    """White (A^2/Hz) and flicker (A^2) noise current into the stage output at each instant, and the
    worst relative misfit of A/f + B."""
    spice.run(folder, "stage_noise", stage_noise_deck(corner, band, bias, levels))
    white, flicker, misfits = [], [], []
    for index in range(len(levels)):
        amplitude, level, misfit = noise.flicker_fit(*noise_table(folder / f"stage{index}.txt"))
        flicker.append(amplitude)
        white.append(level)
        misfits.append(misfit)
    return numpy.array(white), numpy.array(flicker), max(misfits)


def v2i_noise_deck(corner, vctrl):
    """Bias and V2I (schematics) driving the starving gates of nine stages, with vctrl as the
    noise input; the noise of vbn and of vbp referred to vctrl."""
    vdd = parts.supplies(corner)
    body = [renamed("v2i", "noise_v2i"), f"Vdd vdd 0 dc {vdd:g}", f"Vctrl vctrl 0 dc {vctrl:.6g} ac 1", parts.bias_lines(),
            "Xv2i vctrl ibias_v2i vbp vbn vdd 0 noise_v2i", f"Vdrain drain 0 dc {vdd / 2:g}"]
    for stage in range(parts.PHASES):
        body += [f"XMnst{stage} drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=43.2 l=1 ad=12.53 as=12.53 pd=86.98 ps=86.98",
                 f"XMpst{stage} drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=33.6 l=0.5 ad=9.744 as=9.744 pd=67.78 ps=67.78"]
    body += [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "op", "print v(vbp) v(vbn)",
             f"noise v(vbn) vctrl {NOISE_SWEEP}", "setplot previous", "wrdata v2i_vbn.txt inoise_spectrum", "setplot const",
             f"noise v(vbp) vctrl {NOISE_SWEEP}", "setplot previous", "wrdata v2i_vbp.txt inoise_spectrum", "setplot const",
             "quit", ".endc"]
    return parts.deck("v2i and bias noise", corner, ["bias"], [], "\n".join(body))


def v2i_noise(folder, corner, vctrl):
    """vbp and vbn at vctrl, and the V2I's and bias's noise referred to vctrl (V^2 and V^2/Hz of
    A/f + B), the larger of the two starving references at each frequency, and the fit's misfit."""
    text = spice.run(folder, "v2i_noise", v2i_noise_deck(corner, vctrl))
    levels = spice.values(text.replace("v(", "").replace(")", ""))
    if "vbp" not in levels or "vbn" not in levels:
        raise measure.MeasureError("the V2I noise run printed no vbp or vbn")
    found = []
    for name in ("vbn", "vbp"):
        table = waves.read_wrdata(folder / f"v2i_{name}.txt")
        frequency, density = waves.require(table, "frequency", "inoise_spectrum")
        found.append((frequency, density))
    if not numpy.array_equal(found[0][0], found[1][0]):
        raise measure.MeasureError("the two V2I noise runs swept different frequencies")
    frequency, density = found[0][0], numpy.maximum(found[0][1], found[1][1])
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    flicker, white, misfit = noise.flicker_fit(frequency[inside], density[inside])
    return {"vbp": levels["vbp"], "vbn": levels["vbn"]}, white, flicker, misfit


def pump_noise_deck(corner, vctrl):
    """Pump fed by the bias block with up and dn both on, as during the detector's reset pulse in
    lock, its output held at vctrl and sensed."""
    vdd = parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", "Xbias vdd ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd 0 bias",
            f"Xv2i_load ibias_v2i ibias_v2i 0 0 {parts.V2I_LOAD}",
            *parts.drive("up", "up", vdd), *parts.drive("upb", "upb", 0), *parts.drive("dn", "dn", vdd), *parts.drive("dnb", "dnb", 0),
            *parts.drive("hold", "hold", 0), *parts.drive("p0", "preset0", 0), *parts.drive("p1", "preset1", 0),
            "Xpump up upb dn dnb out ibias_cp ibias_amp hold preset0 preset1 vmid vlo vhi vdd 0 chargepump",
            f"Vout held 0 dc {vctrl:.6g} ac 1", "Vsense held out dc 0", "Hsense sense 0 Vsense 1",
            ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", *noise_lines("sense", "vout", "pump.txt"),
            "quit", ".endc"]
    return parts.deck("pump noise", corner, ["bias", "chargepump"], [], "\n".join(body))


def pump_noise(folder, corner, vctrl):
    """White (A^2/Hz) and flicker (A^2) noise of the pump's output current with both currents on."""
    spice.run(folder, "pump_noise", pump_noise_deck(corner, vctrl))
    flicker, white, misfit = noise.flicker_fit(*noise_table(folder / "pump.txt"))
    return white, flicker, misfit


# RING SOURCES
# The ISF run's kicks and tolerances come from the convergence run (jitter notes, Convergence).
ISF_KICKS = 20
ISF_CHARGE = 2.7e-15
ISF_CHGTOL = None
ISF_SKIP = 2.0  # periods left out after each kick
ISF_FROM = 2    # periods before the first kick that the fit reads
INSTANTS = 24


def cycle_instants(time, phases, rising, first_kick, period, count=INSTANTS):
    """(f, r, c) levels of stage 0 (forward input p7, reverse input p2, output p0) at count
    instants of the last whole cycle of p0 before the first kick, and their phases."""
    starts = rising[rising + period < first_kick]
    if not len(starts):
        raise measure.MeasureError("no whole cycle of p0 before the first kick")
    fractions = (numpy.arange(count) + 0.5) / count
    instants = starts[-1] + fractions * period
    levels = [tuple(float(numpy.interp(instant, time, phases[k])) for k in (7, 2, 0)) for instant in instants]
    return fractions, levels


def ring_sources(folder, corner, band, vctrl, frequency, charge=ISF_CHARGE, chgtol=ISF_CHGTOL, kicks=ISF_KICKS):
    """The ring's timing-rate noise at one band and vctrl from one ISF run and .noise of stage 0 at
    instants along its cycle, for all nine stages, with the figures behind it.

    A kick into p0 moves the token in flight. A share of that move stays with all four tokens (the
    lasting shift, the common mode that sets phase noise), and the rest sets the two rising tokens
    of the phase apart, which the Charlie action alone restores with the token decay time. Both
    shares are read from the same run: the lasting shift against the ring's unkicked edge trains,
    the difference from the rising edges of p0 after each kick."""
    vdd = parts.supplies(corner)
    period = 1 / frequency
    deck, times = isf_deck(corner, band, vctrl, period, kicks, charge, chgtol)
    spice.run(folder, "isf", deck)
    edges, time, phases = isf_edges(folder, vdd)
    start = times[0] - ISF_FROM * period
    fit = noise.lasting_shifts(edges, times, period, ISF_SKIP * period, start)
    rising = edges[0][edges[0] >= start]
    differences, tau, alternating = noise.token_kicks(fit, 0, rising, times, TOKEN_EDGES)
    middles = numpy.array(times) + KICK_WIDTH / 2
    kick_phase = noise.kick_phases(middles, edges[0], fit.period)

    bias, vctrl_white, vctrl_flicker, v2i_misfit = v2i_noise(folder, corner, vctrl)
    fractions, levels = cycle_instants(time, phases, edges[0], times[0], fit.period)
    white, flicker, stage_misfit = stage_noise(folder, corner, band, bias, levels)
    common = noise.periodic(kick_phase, fit.shifts / charge, fractions)
    token = noise.periodic(kick_phase, differences / charge, fractions)
    ring_white, ring_flicker = noise.cyclostationary(common, white, flicker)
    token_white, token_flicker = noise.cyclostationary(token, white, flicker)
    return {"period": fit.period, "fit_rms": fit.rms, "phases": kick_phase, "isf": fit.shifts / charge,
            "token_isf": differences / charge, "token_tau": tau, "token_alternating": alternating, "fractions": fractions, "white": white, "flicker": flicker,
            "ring_white": noise.STAGES * ring_white, "ring_flicker": noise.STAGES * ring_flicker,
            "token_white": noise.STAGES * token_white, "token_flicker": noise.STAGES * token_flicker,
            "vctrl_white": vctrl_white, "vctrl_flicker": vctrl_flicker, "bias": bias,
            "misfit": max(v2i_misfit, stage_misfit)}
