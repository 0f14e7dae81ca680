"""Ring frequency against wiring added to every phase node, above the schematic's wire estimate.

Outside CI. It tells how much wire load the drawn ring can carry before the band plan's corner
points move, and its runs are recorded in the layout notes.
"""

import argparse
import sys

from .. import corners, measure, spice
from . import parts, ringruns

# Band 0 at the nominal and top control levels, band 7 at the bottom one.
POINTS = [(0, 0.85), (0, 1.2), (7, 0.5)]
EXTRA_F = [0.0, 20e-15, 40e-15, 80e-15]
RUN = 20e-9
PERIODS = 4


def deck(corner, extra, points=POINTS):
    """The ring deck of the band runs with extra capacitance to ground on each of the nine stage outputs."""
    if extra < 0:
        raise ValueError(f"added wiring {extra:g} F is negative")
    text = ringruns.ring_deck(corner, points, run=RUN)
    marker = ".option method=trap klu"
    if text.count(marker) != 1:
        raise ValueError("the ring deck has no single .option line to insert the added wiring before")
    caps = "\n".join(f"Cadded{stage} p{stage} 0 {extra:g}" for stage in range(parts.PHASES))
    return text.replace(marker, caps + "\n" + marker)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--extra-ff", type=float, nargs="+", default=[value * 1e15 for value in EXTRA_F])
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    print("# added fF  " + "  ".join(f"band {band} at {vctrl:.2f} V (MHz)" for band, vctrl in POINTS))
    for extra_ff in args.extra_ff:
        folder = spice.work_folder("wireload", f"{corner}_{extra_ff:g}ff")
        spice.run(folder, "ring", deck(corner, extra_ff * 1e-15))
        found = []
        for index in range(len(POINTS)):
            try:
                found.append(f"{ringruns.frequencies(folder, index + 1, vdd, PERIODS)[index] / 1e6:.1f}")
            except measure.MeasureError as error:
                found.append(f"failed: {error}")
        print(f"{extra_ff:10g}  " + "  ".join(found), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"wire-load study failed: {error}", file=sys.stderr)
        sys.exit(1)
