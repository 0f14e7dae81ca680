"""Lanes bench: the ring, its buffers and the phase bus driving one selector through start-up, 18 moves, park and restart."""

import argparse
import sys
import time

import numpy

from .. import corners, lanes, measure, spice, waves
from . import parts, ringruns

FREF = 100e6
DIVIDES = (8, 5)
LEAVES = ["ring", "bias", "buffer", "selector", "loopfilter"]
BUS = [f"v(q{k})" for k in range(parts.PHASES)]
SAVED = lanes.CONTROLS + BUS + lanes.ENABLES


# BAND AND VCTRL RUNS
# The short band runs only pick the band. vctrl comes from runs read over their last two periods,
# which run five target periods past the ring's settling, so a point up to 5/3 of the target
# period still reads settled periods.
VCTRL_CYCLES = 5
VCTRL_PERIODS = 2
PROBE_GAIN = 1.0  # Kvco/f per volt, first guess for the second vctrl probe
PROBE_MIN_STEP = 0.05
FREQUENCY_TOLERANCE = 0.03

# LANE RUN TIMING
# Times are in periods of N x 100 MHz. The control logic toggles at most every four reference
# cycles and holds dir far longer than the selector needs; the moves here are packed as close as
# the selector allows, which costs less run time and leaves the selector less slack. A move lands
# on the third or fourth lane rise after its toggle, and its window must hold lanes.MOVE_RISES
# rises, so the spacing is six periods, plus T/9 for a move to the later phase and 3 % for the
# bus frequency tolerance, rounded up. It is not a whole number of periods, so the toggles land
# at a new place in the lane cycle each time. The en synchroniser starts and stops the lane
# within lanes.SYNC_PERIODS, so the first toggle comes 2.5 periods after that bound, the end of
# the run two periods after it and the restart 1.4 periods after it.
RESET_UNTIL = 1e-9
EN_AFTER = 4
FIRST_STEP_AFTER = lanes.SYNC_PERIODS + 2.5
MOVE_SPACING = 6.3
DIR_HOLD = 3
PARK_PERIODS = lanes.SYNC_PERIODS + 1.4
RESTART_PERIODS = lanes.SYNC_PERIODS + 2
STEPS_PER_CYCLE = 50
# The step also stays within 25 ps, the N = 8 value. At N = 5 the 40 ps of 50 steps a cycle made
# the solver reject about 30 % of its time points on the ring's edges at ff, which cost 2.3 times
# the run time of 25 ps steps.
MAX_STEP = 25e-12
EDGE = 100e-12


# BAND AND VCTRL

def ring_frequencies(folder, corner, points, vdd, run, periods):
    """Ring frequency over the last periods of a run at each (band, vctrl) point, from one ngspice run."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(folder, "ring", ringruns.ring_deck(corner, points, run=run))
    return ringruns.frequencies(folder, len(points), vdd, periods, ringruns.SETTLE)


def probe(vmid, at_vmid, target):
    """Second vctrl to try, from the frequency at vmid and a typical gain, far enough from vmid for a secant."""
    change = numpy.log(target / at_vmid) / PROBE_GAIN
    if abs(change) < PROBE_MIN_STEP:
        change = numpy.copysign(PROBE_MIN_STEP, change)
    return float(numpy.clip(vmid + change, ringruns.FIT_CONTROL[0], ringruns.FIT_CONTROL[-1]))


def lock_vctrl(first, second, target):
    """vctrl where the frequency meets the target, by a secant in log frequency through two points."""
    (v1, f1), (v2, f2) = first, second
    if not (f1 > 0 and f2 > 0) or f1 == f2:
        raise measure.MeasureError(f"ring frequencies {f1:g} and {f2:g} Hz give no secant")
    return v1 + (v2 - v1) * numpy.log(target / f1) / numpy.log(f2 / f1)


# LANE RUN

def schedule(period):
    """Times of the control edges for one lane run."""
    en = RESET_UNTIL + EN_AFTER * period
    toggles = en + FIRST_STEP_AFTER * period + MOVE_SPACING * period * numpy.arange(lanes.MOVES)
    park = toggles[-1] + MOVE_SPACING * period
    restart = park + PARK_PERIODS * period
    return {"en": en, "toggles": toggles, "dir": toggles[lanes.MOVES // 2 - 1] + DIR_HOLD * period,
            "park": park, "restart": restart, "stop": restart + RESTART_PERIODS * period}


def pwl(name, node, vdd, start, edges):
    """A control input through 100 Ohm, starting at level start (0 or 1) and changing at each time."""
    points, level = ["0", f"{start * vdd:g}"], start
    for when in edges:
        points += [f"{when:.6g}", f"{level * vdd:g}", f"{when + EDGE:.6g}", f"{(1 - level) * vdd:g}"]
        level = 1 - level
    return [f"V{name} {node}_drive 0 pwl({' '.join(points)})", f"R{name} {node}_drive {node} 100"]


def lane_deck(corner, band, vctrl, period, saved):
    vdd = parts.supplies(corner)
    times = schedule(period)
    bus = " ".join(f"q{k}" for k in range(parts.PHASES))
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Vlane vdd_lane 0 dc {vdd:g}",
            f"Vctrl vctrl_drive 0 dc {vctrl:.6g}", "Rctrl vctrl_drive vctrl 100", "Xfilter vctrl 0 loopfilter",
            parts.bias_lines(), parts.ring_lines()]
    for bit, level in enumerate(parts.band_bits(band)):
        body += [f"Vb{bit} b{bit}_drive 0 dc {level * vdd:g}", f"Rb{bit} b{bit}_drive b{bit} 100"]

    # CONTROL INPUTS
    body += pwl("rst", "rst", vdd, 1, [RESET_UNTIL])
    body += pwl("en", "en", vdd, 0, [times["en"], times["park"], times["restart"]])
    body += pwl("dir", "dir", vdd, 1, [times["dir"]])
    body += pwl("step", "step", vdd, 0, times["toggles"])

    # LANE UNDER TEST
    body += [f"Xlane {bus} en step dir rst out vdd_lane 0 selector", "Cout out 0 50f"]

    # OTHER LANES
    # The three other lanes load every phase line with the inputs that the selector hangs on it; their
    # flip-flops, which do not touch the bus, are left out, since in earlier runs they cost most of
    # the lane run's time.
    body += [parts.lane_loads("other_lane_inputs", 3)] + [f"Xother{k} q{k} vdd 0 other_lane_inputs" for k in range(parts.PHASES)]

    step = min(period / STEPS_PER_CYCLE, MAX_STEP)
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.4g} {times['stop']:.6g} 0 {step:.4g}", f"wrdata lanes.txt {' '.join(saved)}", "quit", ".endc"]
    return parts.deck("lanes", corner, LEAVES, ["pll", "wires"], "\n".join(body))


def lane_run(folder, corner, band, vctrl, period):
    spice.run(folder, "lanes", lane_deck(corner, band, vctrl, period, SAVED))
    found = lanes.read_lane_waves(folder / "lanes.txt", bus=BUS)
    return found, lanes.lane_figures(found, bus=BUS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    folder = spice.work_folder("lanes", corner)
    began = time.monotonic()
    ringruns.reach(folder / "reach", corner, vdd, max(DIVIDES) * FREF, FREQUENCY_TOLERANCE)

    # BAND SEARCH AT VMID
    # A band probed for one N is not run again for the other.
    levels = ringruns.bias_levels(folder, corner)
    vmid = levels["vmid"]
    at_vmid = {}

    def measured(band):
        if band not in at_vmid:
            at_vmid[band] = ringruns.band_probe(folder / "bands", corner, band, vmid, vdd)
        return at_vmid[band]

    targets = {divide: divide * FREF for divide in DIVIDES}
    bands = {divide: ringruns.search_band(measured, target)[0] for divide, target in targets.items()}
    print(f"# ring at vmid {vmid:.3f} V, first cycles (MHz): "
          + ", ".join(f"band {band} {at_vmid[band] / 1e6:.0f}" for band in sorted(at_vmid)))

    # VCTRL FOR EACH N
    vctrls = {}
    for divide, target in targets.items():
        points = [(bands[divide], vmid), (bands[divide], probe(vmid, at_vmid[bands[divide]], target))]
        run = ringruns.SETTLE + VCTRL_CYCLES / target
        first, second = ring_frequencies(folder / f"vctrl_n{divide}", corner, points, vdd, run, VCTRL_PERIODS)
        vctrls[divide] = float(lock_vctrl((points[0][1], first), (points[1][1], second), target))
    print(f"# band and vctrl runs took {time.monotonic() - began:.0f} s")

    # LANE RUNS
    results = {}
    for divide in DIVIDES:
        started = time.monotonic()
        run_folder = folder / f"n{divide}"
        found, figures = lane_run(run_folder, corner, bands[divide], vctrls[divide], 1 / targets[divide])
        bus_mhz = 1e-6 / float(numpy.median(numpy.diff(lanes.bus_edges(found, vdd / 2, BUS))))
        print(f"# N = {divide}: band {bands[divide]}, vctrl {vctrls[divide]:.4f} V, bus at {bus_mhz:.1f} MHz, "
              f"run took {time.monotonic() - started:.0f} s")
        if abs(bus_mhz * 1e6 / targets[divide] - 1) > FREQUENCY_TOLERANCE:
            raise measure.MeasureError(f"N = {divide}: the bus runs at {bus_mhz:.1f} MHz, more than "
                                       f"{FREQUENCY_TOLERANCE:.0%} from {targets[divide] / 1e6:.0f} MHz")
        results[divide] = figures

    for divide in DIVIDES:
        print("\n".join(lanes.format_figures({f"{name}_n{divide}": value for name, value in results[divide].items()})))
    print("\n".join(lanes.format_figures(lanes.worst_figures(list(results.values())))))
    print(f"# whole bench took {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"lanes bench failed: {error}", file=sys.stderr)
        sys.exit(1)
