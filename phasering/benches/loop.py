"""Loop bench: the settling run, with the ring and divider fitted from the transistor ring of the same run."""

import argparse
import sys

import numpy

from .. import corners, measure, spice, waves
from . import parts

FREF = 100e6
DIVIDE = 8
FIT_CONTROL = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
INITIAL_ERROR = 500e-12
REF_DELAY = 5e-9
RELEASE = REF_DELAY + 2 / FREF - 0.3e-9
CYCLES = 300
LEAVES_FIT = ["stage", "v2i", "bias", "buffer", "divider"]
LEAVES_SETTLING = ["bias", "pfd", "chargepump", "loopfilter"]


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

def ring_deck(corner, points, divider=False, moved=None, run=40e-9):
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


def frequencies(folder, count, vdd):
    found = []
    for index in range(count):
        time, q0 = waves.require(waves.read_wrdata(folder / f"point{index}.txt"), "time", "v(q0)")
        found.append(measure.frequency(time, q0, vdd / 2, 8))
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


def choose_band(at_vmid, target):
    """The band nearest the target at vmid, ties to the faster band, as the band search picks."""
    distance = numpy.abs(numpy.log(at_vmid / target))
    return int(min(range(len(at_vmid)), key=lambda band: (round(distance[band], 4), band)))


# SETTLING RUN

def settling_deck(corner, fit, levels):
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
        f"Vpreset preset_drive 0 pwl(0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 100e-12:g} 0)", "Rpreset preset_drive preset0 100",
        "Vpreset1 preset1_drive 0 dc 0", "Rpreset1 preset1_drive preset1 100",
        f"Vrun run 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 100e-12:g} {vdd:g})",
        "Xbias vdd ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd 0 bias",
        "Xv2i_load ibias_v2i ibias_v2i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xpfd ref fb up upb dn dnb vdd 0 pfd",
        "Xpump up upb dn dnb vctrl ibias_cp ibias_amp hold preset0 preset1 vmid vlo vhi vdd 0 chargepump",
        "Xfilter vctrl 0 loopfilter",
        f"Xring_standin vctrl run theta 0 ring_standin c0={c0:.9g} c1={c1:.9g} c2={c2:.9g} c3={c3:.9g} ndiv={DIVIDE} fref={FREF:g}",
        f"Xdivider_standin theta fb vdd 0 divider_standin ndiv={DIVIDE} fref={FREF:g} offset={offset:.9g}",
        f".ic v(xpfd.qb_up)={vdd:g} v(xpfd.qb_dn)={vdd:g}",
        ".option method=trap",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 10p {stop:g} 0 20p",
        "wrdata settling.txt v(ref) v(fb) v(vctrl) v(theta)",
        "quit",
        ".endc",
    ]
    return parts.deck("settling run", corner, LEAVES_SETTLING, ["standins"], "\n".join(body))


def phase_error_run(folder, vdd):
    time, ref, fb, vctrl = waves.require(waves.read_wrdata(folder / "settling.txt"), "time", "v(ref)", "v(fb)", "v(vctrl)")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    after = ref_edges[ref_edges > RELEASE]
    errors = measure.phase_errors(after, fb_edges, 1 / FREF)
    return errors, time, vctrl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    folder = spice.work_folder("loop", corner)
    target = DIVIDE * FREF

    levels = bias_levels(folder, corner)
    spice.run(folder, "bands", ring_deck(corner, [(band, levels["vmid"]) for band in range(8)]))
    at_vmid = frequencies(folder, 8, vdd)
    band = choose_band(at_vmid, target)

    (folder / "fit").mkdir(exist_ok=True)
    spice.run(folder / "fit", "fit", ring_deck(corner, [(band, v) for v in FIT_CONTROL], divider=True))
    fitted = frequencies(folder / "fit", len(FIT_CONTROL), vdd)
    delay = divider_delay(folder / "fit", FIT_CONTROL.index(0.8), vdd)
    residual = numpy.max(numpy.abs(numpy.polynomial.polynomial.polyval(FIT_CONTROL, numpy.polynomial.polynomial.polyfit(FIT_CONTROL, fitted, 3)) / fitted - 1))

    spice.run(folder, "settling", settling_deck(corner, (FIT_CONTROL, fitted), levels), minutes=25)
    errors, time, vctrl = phase_error_run(folder, vdd)
    print(f"# preset band {band}, vmid {levels['vmid']:.3f} V, ring at vmid {at_vmid[band] / 1e6:.1f} MHz (transistors)")
    print(f"# fit over {FIT_CONTROL[0]} to {FIT_CONTROL[-1]} V, worst residual {residual * 100:.2f} %; divider delay {delay * 1e12:.0f} ps")
    print(f"# phase error per reference cycle (ps): " + " ".join(f"{e * 1e12:.0f}" for e in errors[:12]) + " ...")
    print(f"band = {band}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"final_vctrl_v = {vctrl[-1]:.4f}")
    print(f"cycles_run = {len(errors)}")
    print(f"lock_cycles = {measure.lock_cycles(errors)}")
    numpy.savetxt(folder / "phase_errors.txt", errors)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
