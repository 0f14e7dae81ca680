"""Spacing bench: settled phase spacing of the ring and its buffered phases at 800 MHz, one mismatch sample a run."""

import argparse
import os
import sys

import numpy

from .. import corners, measure, spice, tokens, waves
from . import parts, ringruns

TOLERANCE = 0.02
# The fit accepts a trend left in its residuals up to FIT_DRIFT, 2.5% of the spacing row.
FIT_CYCLES = 10
FIT_DRIFT = 0.3e-12


def seed():
    """signoff's mismatch seed, or None for a run without mismatch."""
    given = os.environ.get("SIGNOFF_SEED", "").strip()
    return int(given) if given else None


# SPACING RUN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--seed", type=int, default=seed(), help="mismatch seed (signoff's SIGNOFF_SEED); none runs without mismatch")
    args = parser.parse_args(argv)
    vdd = parts.supplies(args.corner)
    label = args.corner + ("" if args.seed is None else f"_seed{args.seed}")
    folder = spice.work_folder("spacing", label)

    top = ringruns.LOCK_RANGE[1]
    ringruns.check_reach(ringruns.spacing_probe(folder, args.corner, args.seed, ringruns.REACH_BAND, top, vdd), ringruns.TARGET,
                         TOLERANCE, top)
    band, vctrl = ringruns.operating_point(folder, args.corner, args.seed, vdd)
    # A secant step beyond the control range is probed first, so that a ring too slow for the
    # target stops before the long run. The secant overshoots on the ring's compressing curve.
    if vctrl > ringruns.LOCK_RANGE[1]:
        reached = ringruns.spacing_probe(folder, args.corner, args.seed, band, vctrl, vdd)
        if reached < ringruns.TARGET * (1 - TOLERANCE):
            raise measure.MeasureError(f"band {band} runs at {reached / 1e6:.1f} MHz at {vctrl:.3f} V, above the top of the "
                                       f"control range, over {TOLERANCE:.0%} below {ringruns.TARGET / 1e6:.0f} MHz")
    saved = [f"v(p{k})" for k in range(parts.PHASES)] + [f"v(q{k})" for k in range(parts.PHASES)]
    max_step = 1 / ringruns.TARGET / ringruns.STEPS_A_CYCLE
    text = ringruns.spacing_deck("spacing bench", args.corner, args.seed, band, vctrl, ringruns.RUN_NS * 1e-9, max_step, saved)
    spice.run(folder / "spacing", "spacing", text)
    table = waves.read_wrdata(folder / "spacing" / "run.txt")
    time = table["time"]
    ring = [measure.crossings(time, waves.require(table, f"v(p{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    buffered = [measure.crossings(time, waves.require(table, f"v(q{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    frequency = measure.frequency(time, waves.require(table, "v(q0)")[0], vdd / 2, 8)
    if abs(frequency / ringruns.TARGET - 1) > TOLERANCE:
        raise measure.MeasureError(f"the ring ran at {frequency / 1e6:.1f} MHz, over {TOLERANCE:.0%} "
                                   f"from {ringruns.TARGET / 1e6:.0f} MHz")

    ring_error, ring_steps, ring_tau = tokens.settled_spacing(ring, ringruns.FIT_FROM_NS * 1e-9, FIT_CYCLES, FIT_DRIFT)
    error, steps, tau = tokens.settled_spacing(buffered, ringruns.FIT_FROM_NS * 1e-9, FIT_CYCLES, FIT_DRIFT)
    kind = parts.ring_kind()
    print(f"# band {band}, vctrl {vctrl:.4f} V, seed {args.seed}, {kind}")
    print("# settled ring steps in ps: " + " ".join(f"{step * 1e12:.2f}" for step in ring_steps))
    print("# settled buffered steps in ps: " + " ".join(f"{step * 1e12:.2f}" for step in steps))
    print(f"freq_mhz = {frequency / 1e6:.2f}")
    for phase, step in enumerate(steps):
        print(f"step{phase}_deviation_ps = {(step - numpy.mean(steps)) * 1e12:.3f}")
    print(f"ring_error_ps = {ring_error * 1e12:.3f}")
    print(f"error_ps = {error * 1e12:.3f}")
    print(f"settle_ns = {max(ring_tau, tau) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
