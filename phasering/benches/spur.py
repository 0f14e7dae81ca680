"""Spur bench: the reference spur at 800 MHz from the control ripple in lock, with the detector, pump and
filter on transistors around the ring stand-in fitted from the transistor ring of the same run."""

import argparse
import resource
import sys
import time as clock

import numpy

from .. import corners, measure, spice, waves
from . import parts, ringruns

FREF = 100e6
DIVIDE = 8
REF_DELAY = 5e-9
EDGE = 100e-12
# The run starts at the lock point with fb aligned to the reference. The detector block run's
# balance does not give this loop's offset (+4.8 ps there, -5.2 ps here at tt, with the stand-in's
# fb edge), and the fref component moves with the offset, so the loop settles its own offset for
# 40 cycles before the last READ_CYCLES whole periods are read.
SETTLE_CYCLES = 40
READ_CYCLES = 10
LEAVES = ["bias", "pfd", "chargepump", "loopfilter"]


# LOCK POINT

def tangent(vctrl, frequency, kvco, target):
    """Lock point of the line through (vctrl, frequency) with slope kvco (Hz/V), and the line as the
    stand-in's cubic coefficients."""
    if not (kvco > 0 and frequency > 0):
        raise measure.MeasureError(f"the step run gave {frequency / 1e6:.1f} MHz and a gain of {kvco / 1e6:.0f} MHz/V")
    vlock = vctrl + (target - frequency) / kvco
    if abs(vlock - vctrl) > 4 * ringruns.STEP_SIZE:
        raise measure.MeasureError(f"the lock point {vlock:.3f} V lies far from the step run at {vctrl:.3f} V")
    low, high = ringruns.LOCK_RANGE
    if not low <= vlock <= high:
        raise measure.MeasureError(f"the lock point {vlock:.3f} V lies outside the control range, {low:g} to {high:g} V")
    return vlock, numpy.array([frequency - kvco * vctrl, kvco, 0.0, 0.0])


# RUN IN LOCK

def spur_deck(corner, cubic, vlock, ring_lag):
    """Bias, detector, pump and filter on transistors around the ring and divider stand-ins, started at
    the lock point with fb aligned. Steps and tolerances are the loop bench's settling run's."""
    vdd = parts.supplies(corner)
    c0, c1, c2, c3 = cubic
    stop = REF_DELAY + (SETTLE_CYCLES + READ_CYCLES) / FREF
    offset = (FREF * (REF_DELAY + EDGE / 2)) % 1

    # The ring reads vctrl through its V2I, so the stand-in follows vctrl through the measured lag,
    # buffered so that vctrl carries no extra load.
    body = [
        f"Vdd vdd 0 dc {vdd:g}",
        f"Vref ref_drive 0 pulse(0 {vdd:g} {REF_DELAY:g} {EDGE:g} {EDGE:g} {0.5 / FREF - EDGE:g} {1 / FREF:g})",
        "Rref ref_drive ref 100",
        *parts.drive("hold", "hold", 0), *parts.drive("preset0", "preset0", 0), *parts.drive("preset1", "preset1", 0),
        f"Vrun run 0 dc {vdd:g}",
        "Xbias vdd ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd 0 bias",
        f"Xv2i_load ibias_v2i ibias_v2i 0 0 {parts.V2I_LOAD}",
        "Xpfd ref fb up upb dn dnb vdd 0 pfd",
        "Xpump up upb dn dnb vctrl ibias_cp ibias_amp hold preset0 preset1 vmid vlo vhi vdd 0 chargepump",
        "Xfilter vctrl 0 loopfilter",
        "Xloop_wires vctrl up upb dn dnb fb 0 wires_loop",
        "Blag lag_drive 0 v = v(vctrl)", "Rlag lag_drive vring 1k", f"Clag vring 0 {max(ring_lag, 1e-15) / 1e3:.6g}",
        f"Xring_standin vring run theta 0 ring_standin c0={c0:.9g} c1={c1:.9g} c2={c2:.9g} c3={c3:.9g} ndiv={DIVIDE} fref={FREF:g}",
        f"Xdivider_standin theta fb vdd 0 divider_standin ndiv={DIVIDE} fref={FREF:g} offset={offset:.9g}",
        # theta is held at zero for the operating point, where the stand-in's leak would otherwise
        # turn a few Hz of error in the cubic into a phase offset.
        f".ic v(theta)=0 v(vctrl)={vlock:.6g} v(xfilter.zero)={vlock:.6g} v(xpfd.qb_up)={vdd:g} v(xpfd.qb_dn)={vdd:g}",
        ".option method=trap klu",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 10p {stop:g} 0 20p",
        "wrdata spur.txt v(ref) v(fb) v(vctrl) v(vring)",
        "quit",
        ".endc",
    ]
    return parts.deck("spur run in lock", corner, LEAVES, ["standins", "wires"], "\n".join(body))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    folder = spice.work_folder("spur", corner)
    target = DIVIDE * FREF
    started = clock.time()
    ringruns.reach(folder / "reach", corner, vdd, target, ringruns.REACH_TOLERANCE)

    # BAND, KVCO AND LAG
    # The run stays within microvolts of its lock point, so the stand-in is the ring's tangent there,
    # taken from a step run that straddles a first guess of the lock point.
    levels = ringruns.bias_levels(folder, corner)
    band, guess = ringruns.band_and_guess(folder / "bands", corner, levels["vmid"], vdd, target)
    start = round(guess - 0.5 * ringruns.STEP_SIZE, 4)
    spice.run(folder / "step", "step", ringruns.step_deck(corner, band, start))
    _, lag = ringruns.step_figures(folder / "step", vdd)
    below, kvco = ringruns.step_line(folder / "step", vdd, start)
    vlock, cubic = tangent(start, below, kvco, target)

    # RUN IN LOCK
    spice.run(folder, "spur", spur_deck(corner, cubic, vlock, lag))
    time, ref, fb, vctrl, vring = waves.require(waves.read_wrdata(folder / "spur.txt"), "time", "v(ref)", "v(fb)", "v(vctrl)",
                                                "v(vring)")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    errors = measure.phase_errors(ref_edges, measure.crossings(time, fb, vdd / 2, "rise"), 1 / FREF)
    # The spur is read where the stand-in reads its control, after the V2I's lag, because the
    # transistor ring has that lag too. vctrl's own component is printed beside it.
    at_ring = measure.reference_spur(time, vring, FREF, kvco, READ_CYCLES)
    at_vctrl = measure.reference_spur(time, vctrl, FREF, kvco, READ_CYCLES)

    print(f"# band {band}, lock point {vlock:.4f} V on the ring's tangent from the step run at {start:.4f} V, "
          f"ring lag {lag * 1e9:.2f} ns")
    print(f"# phase error per reference cycle (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    print(f"# vctrl: fref component {at_vctrl['amplitude_v'] * 1e6:.1f} uV peak, {at_vctrl['dbc']:.2f} dBc without the "
          f"ring lag, drift {at_vctrl['slope_v_s'] * 1e-3:.2f} mV/us, periods within {at_vctrl['departure'] * 100:.1f} %")
    print(f"# ring control: fref component {at_ring['amplitude_v'] * 1e6:.1f} uV peak, "
          f"periods within {at_ring['departure'] * 100:.1f} %")
    print(f"band = {band}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"lock_vctrl_v = {vlock:.4f}")
    print(f"ring_lag_ns = {lag * 1e9:.3f}")
    print(f"vctrl_ripple_uv = {at_vctrl['amplitude_v'] * 1e6:.2f}")
    print(f"vctrl_ripple_pp_mv = {numpy.ptp(vctrl[time >= time[-1] - READ_CYCLES / FREF]) * 1e3:.3f}")
    print(f"ring_ripple_uv = {at_ring['amplitude_v'] * 1e6:.2f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"ref_spur_dbc = {at_ring['dbc']:.2f}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# bench time {clock.time() - started:.0f} s wall, {sum(u.ru_utime + u.ru_stime for u in usage) / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
