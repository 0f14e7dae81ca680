"""Cross-check of the ring's ISF estimate against a transient with seeded noise currents."""

import argparse
import math
import re
import sys
import time as clock
from pathlib import Path

import numpy

from .. import corners, measure, spice, waves
from ..model import noise
from . import noiseruns, parts

# The noise is the stage's white short-circuit noise from .noise, averaged over the cycle, raised
# by SCALE in power so that the ring's timing walk (about 0.3 ps a period unscaled) stands well
# above the solver's own error while it stays small against the period.
SCALE = 10
SAMPLE = 20e-12
RUN = 150e-9
LAGS = range(2, 11)


def isf_kicks(deck):
    """Kick start times of an ISF deck, read from its pwl source."""
    match = re.search(r"^Ikick \S+ \S+ pwl\(([^)]*)\)", Path(deck).read_text(), re.M)
    if not match:
        raise measure.MeasureError(f"{deck} holds no kick source")
    values = [float(word) for word in match[1].split()]
    times = values[2::2]
    if len(times) % 3:
        raise measure.MeasureError(f"{deck}: the kick source is not a train of triangles")
    return numpy.array(times[0::3])


def predicted_rate(folder, vdd, period_guess):
    """Timing-rate density (1/Hz) that stationary white noise of the cycle's mean level, on each of
    the nine phase nodes, gives through the ISF of the run in folder, and that level (A^2/Hz)."""
    kicks = isf_kicks(folder / "isf.sp")
    edges, _, _ = noiseruns.isf_edges(folder, vdd)
    start = kicks[0] - noiseruns.ISF_FROM * period_guess
    fit = noise.lasting_shifts(edges, kicks, period_guess, noiseruns.ISF_SKIP * period_guess, start)
    charge = kick_charge(folder / "isf.sp")
    phases = noise.kick_phases(kicks + noiseruns.KICK_WIDTH / 2, edges[0], fit.period)
    grid = (numpy.arange(noiseruns.INSTANTS) + 0.5) / noiseruns.INSTANTS
    sensitivity = noise.periodic(phases, fit.shifts / charge, grid)
    levels = [noise.flicker_fit(*noiseruns.noise_table(folder / f"stage{index}.txt"))[1] for index in range(noiseruns.INSTANTS)]
    level = float(numpy.mean(levels))
    return noise.STAGES * float(numpy.mean(sensitivity ** 2)) * level, level, fit.period


def kick_charge(deck):
    match = re.search(r"^Ikick \S+ \S+ pwl\(([^)]*)\)", Path(deck).read_text(), re.M)
    values = [float(word) for word in match[1].split()]
    start, peak, end = values[2], values[5], values[6]
    return peak * (end - start) / 2


def check_deck(corner, band, vctrl, level, period, seed=1):
    """Two rings on the same time steps, one with a seeded gaussian current on every phase node."""
    vdd = parts.supplies(corner)
    deviation = math.sqrt(SCALE * level / (2 * SAMPLE))
    body = parts.twin_lines(vdd, band, vctrl, ("reference", "noisy"))
    body += [f"Inoise{k} 0 noisy_p{k} dc 0 trrandom(2 {SAMPLE:g} 0 {deviation:.6g} 0)" for k in range(parts.PHASES)]
    saved = [f"v({name}_p{k})" for name in ("reference", "noisy") for k in range(parts.PHASES)]
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {period / noiseruns.STEPS_A_CYCLE / 2:.4g} {RUN:g} 0 {period / noiseruns.STEPS_A_CYCLE:.4g}",
             f"wrdata check.txt {' '.join(saved)}", "quit", ".endc"]
    text = parts.deck("ring noise cross-check", corner, parts.LEAVES_RING, ["pll", "wires"], "\n".join(body))
    if ".option seed=1" not in text:
        raise corners.CornerError("the corner's model lines hold no seed to set")
    return text.replace(".option seed=1", f".option seed={seed}")


def walk_rate(reference, noisy, period, lags=LAGS):
    """Timing-rate density (1/Hz) from the walk of the noisy ring's edges against the reference's:
    the mean square of the walk over a lag of k periods grows as rate k T / 2, and a constant takes
    the token offsets, which do not grow. The mean step is not taken off, since over a short run
    that would take part of the walk with it."""
    times, shifts = edge_pairs(reference, noisy, period)
    spread = []
    for lag in lags:
        steps = shifts[lag:] - shifts[:-lag]
        spread.append(float(numpy.mean(steps ** 2)))
    slope, _ = numpy.polyfit(numpy.array(list(lags)) * period, spread, 1)
    if slope <= 0:
        raise measure.MeasureError("the noisy ring's edges do not walk away from the reference's")
    return 2 * slope, len(shifts)


def edge_pairs(reference, noisy, period):
    """Shift of each noisy edge from its reference edge, edges matched within a quarter period."""
    reference = numpy.asarray(reference, dtype=float)
    noisy = numpy.asarray(noisy, dtype=float)
    nearest = numpy.clip(numpy.searchsorted(noisy, reference), 1, len(noisy) - 1)
    pick = numpy.where(numpy.abs(noisy[nearest] - reference) < numpy.abs(noisy[nearest - 1] - reference), nearest, nearest - 1)
    shifts = noisy[pick] - reference
    if numpy.any(numpy.abs(shifts) > period / 4):
        raise measure.MeasureError("a noisy edge strayed more than a quarter period from its reference edge")
    return reference, shifts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--isf", required=True, help="an ISF run's folder at the same point, for example build/model/ss/jitter_n6")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1])
    parser.add_argument("--reread", action="store_true", help="read the seeds' earlier runs instead of running them")
    args = parser.parse_args(argv)
    vdd = parts.supplies(args.corner)
    started = clock.time()
    isf = Path(args.isf)
    table = noiseruns.read_kicked(isf / "isf.txt")
    rising = measure.crossings(table["time"], table["v(p0)"], vdd / 2, "rise")
    rate, level, period = predicted_rate(isf, vdd, float(numpy.median(numpy.diff(rising[-20:]))))
    print(f"# ESTIMATE check at {args.corner}, band {args.band}, vctrl {args.vctrl:.4f} V, {parts.ring_kind()}: stationary white "
          f"current noise of {level:.3g} A^2/Hz x {SCALE:g} on every phase node; predicted from the ISF: timing rate "
          f"{rate * SCALE:.4g} /Hz")

    found = []
    for seed in args.seeds:
        folder = spice.work_folder("noisecheck", f"{args.corner}_seed{seed}")
        if not args.reread:
            spice.run(folder, "check", check_deck(args.corner, args.band, args.vctrl, level, period, seed))
        waves_found = noiseruns.read_kicked(folder / "check.txt")
        time = waves_found["time"]
        measured = []
        for k in range(parts.PHASES):
            reference = measure.crossings(time, waves_found[f"v(reference_p{k})"], vdd / 2, "rise")
            noisy = measure.crossings(time, waves_found[f"v(noisy_p{k})"], vdd / 2, "rise")
            measured.append(walk_rate(reference[reference > noiseruns.KICK_SETTLE], noisy, period)[0])
        found.append(float(numpy.mean(measured)))
        print(f"# seed {seed}: transient {found[-1]:.4g} /Hz (phases {min(measured):.3g} to {max(measured):.3g}), "
              f"ratio {found[-1] / (rate * SCALE):.3f}")
    spread = numpy.std(found) / math.sqrt(len(found)) if len(found) > 1 else float("nan")
    print(f"# mean of {len(found)} seeds: ratio {numpy.mean(found) / (rate * SCALE):.3f}, standard error "
          f"{spread / (rate * SCALE):.3f}; {RUN * 1e9:g} ns a seed at {noiseruns.STEPS_A_CYCLE} steps a cycle; "
          f"check time {clock.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, noise.FitError, ValueError) as error:
        print(f"noise check failed: {error}", file=sys.stderr)
        sys.exit(1)
