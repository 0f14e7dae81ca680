"""Ring-alone bench: settled phase spacing of the drawn ring without mismatch, its nine buffers as load, near 800 MHz."""

import argparse
import sys

from .. import corners, measure, spice, waves
from . import parts, ringruns

TOLERANCE = 0.02


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    vdd = parts.supplies(args.corner)
    folder = spice.work_folder("ring_alone", args.corner)

    band, vctrl = ringruns.alone_operating_point(folder, args.corner, vdd)
    frequency, error, steps, tau = ringruns.alone_spacing(folder / "spacing", args.corner, band, vctrl, vdd)
    if abs(frequency / ringruns.TARGET - 1) > TOLERANCE:
        raise measure.MeasureError(f"the ring ran at {frequency / 1e6:.1f} MHz, over {TOLERANCE:.0%} "
                                   f"from {ringruns.TARGET / 1e6:.0f} MHz")
    print(f"# band {band}, vctrl {vctrl:.4f} V, no mismatch")
    print("# settled ring steps in ps: " + " ".join(f"{step * 1e12:.2f}" for step in steps))
    print(f"freq_mhz = {frequency / 1e6:.2f}")
    print(f"spacing_error_ps = {error * 1e12:.3f}")
    print(f"settle_ns = {tau * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"ring alone bench failed: {error}", file=sys.stderr)
        sys.exit(1)
