"""Drift check: a band picked at one temperature and supply extreme must still hold its target at the other."""

import argparse
import sys

import numpy

from .. import corners, measure, spice, waves
from . import parts, ringruns

EXTREMES = {"cold": {"vdd": 1.71, "temp": -40.0}, "hot": {"vdd": 1.89, "temp": 125.0}}
TARGETS = (500e6, 800e6)
# The band is picked from runs at vmid, and the picked band's range at the other extreme is read
# from runs at 0.5 and 1.2 V, each over its last two periods, which cancels the two rising tokens.
# The points at 0.5 V run near 150 MHz on the drawn ring and settle last, so they run longest, and
# band 7 of the drawn ring runs near 230 MHz at vmid at either extreme.
PICK_RUN = 24e-9
RANGE = (0.5, 1.2)
RANGE_RUNS = (32e-9, 20e-9)
PERIODS = 2


def held(target, low, high):
    """How far the target lies inside a band's range, as a share; negative outside."""
    if not 0 < low < high:
        raise measure.MeasureError(f"a band from {low:g} to {high:g} Hz is no range")
    return min(target / low, high / target) - 1


def run_points(folder, corner, moved, points, runs):
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(folder, "ring", ringruns.ring_deck(corner, points, moved=moved, runs=runs))
    return ringruns.frequencies(folder, len(points), moved["vdd"], PERIODS, ringruns.SETTLE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    folder = spice.work_folder("drift", args.corner)
    vmid = {name: ringruns.bias_levels(folder / name, args.corner, moved)["vmid"] for name, moved in EXTREMES.items()}
    at_vmid = {name: run_points(folder / name / "bands", args.corner, moved, [(band, vmid[name]) for band in range(8)], [PICK_RUN] * 8)
               for name, moved in EXTREMES.items()}

    worst = numpy.inf
    kind = parts.ring_kind()
    print(f"# drift at {args.corner} process, {kind}, with the bias block: band picked at vmid, range at the other extreme")
    for picked, other in (("cold", "hot"), ("hot", "cold")):
        for target in TARGETS:
            band = ringruns.choose_band(at_vmid[picked], target)
            low, high = run_points(folder / f"{picked}_{target / 1e6:.0f}", args.corner, EXTREMES[other],
                                   [(band, vctrl) for vctrl in RANGE], RANGE_RUNS)
            margin = held(target, low, high)
            worst = min(worst, margin)
            print(f"# {target / 1e6:.0f} MHz picked {picked}: band {band} ({at_vmid[picked][band] / 1e6:.0f} MHz at vmid), "
                  f"{low / 1e6:.0f} to {high / 1e6:.0f} MHz {other}, margin {margin * 100:+.1f} %")
    print(f"drift_margin_pct = {worst * 100:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"drift check failed: {error}", file=sys.stderr)
        sys.exit(1)
