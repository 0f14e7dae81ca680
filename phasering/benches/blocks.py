"""Pump, detector and filter runs for the loop model, and the sequencer's preset levels."""

import numpy

from .. import agreement, measure, model, spice, waves
from . import parts

FREF = 100e6
PUMP_SWEEP = (0.4, 1.3, 0.05)
BLOCKS_EDGE = 5e-9
BLOCKS_PERIODS = 3
BALANCE_SKEWS = (-100e-12, 0.0, 100e-12)

# The phase-step response starts with the bias settled and preset off, so neither start-up time
# enters it. Both are given the sequencer's 64-cycle bias step, inside which they must settle.
START_UP = 64 / FREF

# The sequencer's preset codes on cp_preset[1:0], and the bias levels they select.
PRESETS = {"mid": 1, "low": 2, "high": 3}
PRESET_LEVELS = {"mid": "vmid", "low": "vlo", "high": "vhi"}


# PUMP, DETECTOR AND FILTER

def block_lines(copy, vdd, vctrl):
    """A bias block and its pump's quiet controls, with the pump output held at vctrl."""
    return [f"Vdd vdd 0 dc {vdd:g}", "Vquiet quiet 0 dc 0",
            f"Xbias_{copy} vdd icp_{copy} iamp_{copy} iv2i_{copy} vmid_{copy} vlo_{copy} vhi_{copy} vdd 0 bias",
            f"Xv2i_load_{copy} iv2i_{copy} iv2i_{copy} 0 0 {parts.V2I_LOAD}",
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


def run_blocks(folder, corner, vctrl, skews=BALANCE_SKEWS):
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

def loop_fit(corner, levels, band, curve, at_vmid, figures, divider_delay, source, ring_lag_s=0.0):
    """The model's figures from this run. Every other band is the measured band's curve scaled to its own
    frequency at vmid, since a phase-step response in one band reads no other. ring_lag_s is the ring's
    lag measured by the same bench, where it has one."""
    bands = [[[float(v), float(f * at_vmid[other] / at_vmid[band])] for v, f in curve] for other in range(len(at_vmid))]
    bands[band] = [[float(v), float(f)] for v, f in curve]
    return model.LoopFit(corner=corner, fref=FREF, vdd=parts.supplies(corner), bands=bands, divider_delay_s=divider_delay,
                         vmid=levels["vmid"], vlo=levels["vlo"], vhi=levels["vhi"], preset_settle_s=START_UP,
                         bias_settle_s=START_UP, ring_lag_s=ring_lag_s, source=source, **figures)


def describe(fit, vctrl):
    up, down = fit.pump()
    return (f"# model fit: R {fit.r_ohm / 1e3:.2f} kOhm, C1 {fit.c1_f * 1e12:.1f} pF, C2 {fit.c2_f * 1e12:.2f} pF, "
            f"up {up(vctrl) * 1e6:.2f} uA, down {down(vctrl) * 1e6:.2f} uA at {vctrl:.3f} V, reset pulse "
            f"{fit.pfd_reset_s * 1e12:.0f} ps, detector delay {fit.pfd_delay_s * 1e12:.0f} ps, "
            f"divider delay {fit.divider_delay_s * 1e12:.0f} ps, ring lag {fit.ring_lag_s * 1e9:.2f} ns")


# PRESET LEVELS

def start_preset(band, at_vmid, at_end, target, bands=8, window=64):
    """The level that the sequencer closes the loop from: vmid, or in an end band the end level (vhi in
    band 0, vlo in band 7) when its recount came nearer the target than the count at vmid. The
    sequencer recounts only when the count at vmid puts the target beyond the band. Both are the
    counts of a window of reference cycles, and a tie closes from vmid."""
    if not 0 <= band < bands:
        raise ValueError(f"band {band} is not one of 0 to {bands - 1}")
    if band not in (0, bands - 1):
        return "mid"
    if not (at_vmid > 0 and at_end > 0 and target > 0):
        raise ValueError(f"frequencies {at_vmid}, {at_end} and target {target} must be positive")
    counts = {level: int(window * frequency / target) for level, frequency in (("mid", at_vmid), ("end", at_end))}
    beyond = counts["mid"] < window if band == 0 else counts["mid"] > window
    if not beyond:
        return "mid"
    distance = {level: abs(count - window) for level, count in counts.items()}
    return end_preset(band) if distance["end"] < distance["mid"] else "mid"


def end_preset(band):
    """The preset of an end band's recount: vhi in the fastest band 0, vlo in the slowest."""
    return "high" if band == 0 else "low"


def preset_bits(preset):
    """(preset0, preset1) of a preset level."""
    code = PRESETS[preset]
    return code & 1, code >> 1
