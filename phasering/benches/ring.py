"""Ring bench: frequency of every band over the control range, Kvco and the phase spacings."""

import argparse
import sys

import numpy

from .. import corners, measure, spice, waves
from . import parts

CONTROL = [0.5, 0.6, 0.85, 1.1, 1.2]
VMID = 0.85
RUN_NS = 40
SPACING_RUN_NS = 30


def sweep_deck(corner, points, spacing_at=None):
    """One deck that runs each (band, vctrl) point in turn and writes p0, or all nine phases for spacing_at."""
    vdd = parts.supplies(corner)
    body = [
        f"Vdd vdd 0 dc {vdd:g}",
        "Vctrl vctrl 0 dc 0.85",
        parts.control_sources(vdd, 0),
        parts.bias_lines(),
        parts.ring_lines(),
        ".option method=trap klu",
        ".control", "set wr_singlescale", "set wr_vecnames",
    ]
    for index, (band, vctrl) in enumerate(points):
        for bit, level in enumerate(parts.band_bits(band)):
            body.append(f"alter vb{bit} dc = {level * vdd:g}")
        body += [f"alter vctrl dc = {vctrl:g}", f"tran 5p {RUN_NS}n 0 14p", f"wrdata point{index}.txt v(p0)", "destroy all"]
    if spacing_at is not None:
        band, vctrl = spacing_at
        for bit, level in enumerate(parts.band_bits(band)):
            body.append(f"alter vb{bit} dc = {level * vdd:g}")
        phases = " ".join(f"v(q{k})" for k in range(parts.PHASES))
        body += [f"alter vctrl dc = {vctrl:g}", f"tran 1p {SPACING_RUN_NS}n 0 2p", f"wrdata spacing.txt {phases}"]
    body += ["quit", ".endc"]
    return parts.deck("ring bench", corner, parts.LEAVES_RING, ["ring", "pll", "wires"], "\n".join(body))


def band_spread(freq, middle):
    """Smallest span of a band over the control range, and largest step between adjacent bands at one vctrl."""
    freq = numpy.asarray(freq, dtype=float)
    if freq.ndim != 2 or len(freq) < 2 or numpy.any(freq <= 0):
        raise measure.MeasureError("band_spread needs positive frequencies of two bands or more")
    spans = freq[:, -1] / freq[:, 0]
    steps = freq[:-1, middle] / freq[1:, middle]
    return float(spans.min()), float(steps.max())


def point_frequency(folder, index, vdd):
    time, p0 = waves.require(waves.read_wrdata(folder / f"point{index}.txt"), "time", "v(p0)")
    return measure.frequency(time, p0, vdd / 2, 8)


def spacings(folder, vdd):
    table = waves.read_wrdata(folder / "spacing.txt")
    time = table["time"]
    edges = [measure.crossings(time, waves.require(table, f"v(q{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    period = 1 / measure.frequency(time, waves.require(table, "v(q0)")[0], vdd / 2, 8)
    return measure.phase_spacings(edges, period), period


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--band", type=int, help="one band, with its nine spacings at vmid")
    args = parser.parse_args(argv)
    vdd = parts.supplies(args.corner)
    folder = spice.work_folder("ring", args.corner + ("" if args.band is None else f"_band{args.band}"))
    bands = range(8) if args.band is None else [args.band]
    points = [(band, vctrl) for band in bands for vctrl in CONTROL]
    spacing_at = None if args.band is None else (args.band, VMID)
    spice.run(folder, "ring", sweep_deck(args.corner, points, spacing_at), minutes=25)

    freq = numpy.array([point_frequency(folder, index, vdd) for index in range(len(points))]).reshape(len(bands), len(CONTROL))
    numpy.savetxt(folder / "tuning.csv", numpy.column_stack([list(bands), freq / 1e6]), delimiter=",", fmt="%.3f",
                  header="band," + ",".join(f"{v:g}" for v in CONTROL))
    print(f"# ring frequency in MHz at {args.corner}, schematic with estimated wire loads")
    print("# band " + " ".join(f"{v:7.2f}V" for v in CONTROL))
    for band, row in zip(bands, freq):
        print(f"# {band:4d} " + " ".join(f"{f / 1e6:8.1f}" for f in row))
    print("# Kvco in MHz/V (and Kvco/f in 1/V) at interval midpoints")
    for band, row in zip(bands, freq):
        middle, kvco, relative = measure.kvco_table(CONTROL, row)
        print(f"# {band:4d} " + " ".join(f"{k / 1e6:6.0f}({r:4.2f})" for k, r in zip(kvco, relative)))

    if args.band is None:
        figures = measure.band_figures([(row[0], row[-1]) for row in freq])
        print(f"f_min_mhz = {figures['f_min'] / 1e6:.2f}")
        print(f"f_max_mhz = {figures['f_max'] / 1e6:.2f}")
        print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
        span, step = band_spread(freq, CONTROL.index(VMID))
        print(f"span_min = {span:.3f}")
        print(f"step_max = {step:.3f}")
    else:
        steps, period = spacings(folder, vdd)
        print(f"freq_mhz = {1e-6 / period:.2f}")
        for phase, step in enumerate(steps):
            print(f"spacing{phase}_ps = {step * 1e12:.2f}")
        print(f"spacing_error_ps = {measure.spacing_error(steps, period) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
