"""Static phase offset of the whole deck with the lanes cut, from the net pump charge of each cycle.

A run started in lock spends hundreds of cycles in its settling tail, because C1 still holds the
charge of the start and R C1 is 438 ns. The phase error at the end of a short run is therefore not
the static offset. The static offset is the phase error at which the pump leaves no net charge in a
cycle, and that is read here from C1 and C2 against the phase error of each cycle. Outside CI; its
runs are recorded in the design-failure notes.
"""

import argparse
import json
import sys
import time as clock

import numpy

from .. import corners, measure, spice, waves
from . import parts, ringruns, whole

# Schematic values. A common scale on both moves the charges, not their zero.
C1 = 33 * 1.82e-12
C2 = 2 * 1.0e-12 + 25e-15
SAMPLE_AHEAD = 1e-9

SETTINGS = {name: whole.TOLERANCE_SETTINGS[name] for name in ("coarse", "charge")}


# CHARGE PER CYCLE

def cycle_charges(time, ref, fb, zero, vctrl, vdd, period, start=None, c1=C1, c2=C2):
    """Phase error (fb minus ref at vdd/2) of each reference edge after start that has an fb edge within
    half a period, and the net charge that the pump left on the filter from SAMPLE_AHEAD before that edge
    to the same point before the next one."""
    time = measure._increasing(time, "time", 2)
    start = time[0] if start is None else start
    for name, wave in (("ref", ref), ("fb", fb), ("zero", zero), ("vctrl", vctrl)):
        if len(measure._vector(wave, name)) != len(time):
            raise measure.MeasureError(f"{name} has {len(wave)} points, time {len(time)}")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    if not len(ref_edges) or not len(fb_edges):
        raise measure.MeasureError("no rising edge of ref or fb")
    errors, samples = [], []
    for edge in ref_edges:
        nearest = fb_edges[numpy.argmin(numpy.abs(fb_edges - edge))]
        if abs(nearest - edge) > period / 2 or edge - SAMPLE_AHEAD < start or edge + period - SAMPLE_AHEAD > time[-1]:
            continue
        errors.append(nearest - edge)
        samples.append(edge - SAMPLE_AHEAD)
    if len(errors) < 2:
        raise measure.MeasureError(f"{len(errors)} reference cycles with an fb edge, at least 2 needed")
    samples.append(samples[-1] + period)
    charges = c1 * numpy.diff(numpy.interp(samples, time, zero)) + c2 * numpy.diff(numpy.interp(samples, time, vctrl))
    return numpy.array(errors), charges


def zero_charge_error(errors, charges):
    """Phase error at which a straight line through the cycles' charges crosses zero, and its slope."""
    errors = measure._vector(errors, "errors", 3)
    charges = measure._vector(charges, "charges")
    if len(charges) != len(errors):
        raise measure.MeasureError(f"{len(charges)} charges for {len(errors)} errors")
    if numpy.ptp(errors) < 5e-12:
        raise measure.MeasureError(f"the errors span {numpy.ptp(errors) * 1e12:.1f} ps, too little to fit")
    slope, intercept = numpy.polyfit(errors, charges, 1)
    if slope <= 0:
        raise measure.MeasureError("net charge does not rise with the phase error; are up and dn swapped?")
    return float(-intercept / slope), float(slope)


# RUN

def deck(point, vdd, cycles, setting, error):
    """The lanes-cut deck at the lock point, the reference placed error ahead of the first fb edge that the
    lock point's timing runs found (fb late positive). The ring starts a few tens of picoseconds later
    with the lanes cut, so the first cycle's error is only near error."""
    tolerances, max_step = SETTINGS[setting]
    period = 1 / whole.FREF
    ref_delay = point["first_fb"] - error
    release = point["first_fb"] + 1e-9
    stop = release + cycles * period + 2e-9
    vlock = point["vlock"]
    initial = {"xpll.vctrl": vlock, "xpll.xfilter.zero": vlock, "xpll.xpfd.qb_up": vdd, "xpll.xpfd.qb_dn": vdd}
    saved = ["v(ref)", "v(fb)", "v(xpll.xfilter.zero)", "v(xpll.vctrl)", "v(xpll.up)", "v(xpll.dn)"]
    return release, whole.deck(f"static offset {setting}", point["corner"], point["band"], ringruns.DIVIDE, ref_delay,
                               ringruns.RESET_UNTIL, release, 0, stop, saved, initial, max_step=max_step,
                               tolerances=tolerances, lanes="load")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--setting", choices=list(SETTINGS), default="charge")
    parser.add_argument("--cycles", type=int, default=25)
    parser.add_argument("--error", type=float, default=-20.0, help="phase error to start near, ps")
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    point = json.loads((spice.work_folder("convergence", corner) / "lock.json").read_text())
    folder = spice.work_folder("offset", corner) / args.setting
    release, text = deck(point, vdd, args.cycles, args.setting, args.error * 1e-12)
    started = clock.time()
    spice.run(folder, "whole", text, minutes=300)
    wall = clock.time() - started

    table = waves.read_wrdata(folder / "whole.txt")
    time, ref, fb, zero, vctrl = waves.require(table, "time", "v(ref)", "v(fb)", "v(xpll.xfilter.zero)", "v(xpll.vctrl)")
    errors, charges = cycle_charges(time, ref, fb, zero, vctrl, vdd, 1 / whole.FREF, start=release)
    offset, slope = zero_charge_error(errors, charges)
    print("# error (ps) / net charge (fC): " + " ".join(f"{e * 1e12:.1f}:{q * 1e15:+.3f}" for e, q in zip(errors, charges)))
    print(f"# wall time {wall / 60:.1f} min, slope {slope * 1e6:.2f} uA")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError, OSError) as error:
        print(f"offset study failed: {error}", file=sys.stderr)
        sys.exit(1)
