"""Ring-alone bench: settled phase spacing of the drawn ring without mismatch, its nine buffers as load, near 800 MHz."""

import argparse
import sys

import numpy

from .. import corners, measure, spice, tokens, waves
from . import parts, ringruns

CELLS = ["ring", "stage", "v2i"]
FIT_CYCLES = 10
FIT_DRIFT = 0.3e-12
TOLERANCE = 0.02
# The drawn ring may run well below the schematic, so a probe runs long enough for four periods at 250 MHz.
PROBE_NS = 24


def deck(title, corner, band, vctrl, stop, max_step, saved):
    """The ring's own netlist (the extracted one under signoff) with a buffer on every phase and nothing else.
    The buffers and the bias are not drawn yet, so they come from their schematics."""
    vdd = parts.supplies(corner)
    phases = " ".join(f"p{k}" for k in range(parts.PHASES))
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Vctrl vctrl 0 dc {vctrl:.6g}", parts.control_sources(vdd, band), parts.bias_lines(),
            f"Xring vctrl b0 b1 b2 rst ibias_v2i {phases} vdd 0 ring"]
    body += [f"Xbuffer{k} p{k} q{k} vdd 0 buffer" for k in range(parts.PHASES)]
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {max_step / 2:.4g} {stop:.6g} 0 {max_step:.4g}", f"wrdata run.txt {' '.join(saved)}", "quit", ".endc"]
    return "\n".join([f"* {title} at {corner}", corners.header(corner), spice.netlist(CELLS), spice.upper("buffer", "bias"), "\n".join(body), ".end", ""])


def probe(folder, corner, band, vctrl, vdd):
    """Frequency of the ring from ringruns.PROBE_FROM_NS to PROBE_NS at one band and control voltage."""
    name = f"probe_b{band}_{vctrl:.4f}"
    spice.run(folder / name, "probe", deck("ring alone probe", corner, band, vctrl, PROBE_NS * 1e-9, 25e-12, ["v(p0)"]))
    time, p0 = waves.require(waves.read_wrdata(folder / name / "run.txt"), "time", "v(p0)")
    rising = measure.crossings(time, p0, vdd / 2, "rise")
    rising = rising[rising >= ringruns.PROBE_FROM_NS * 1e-9]
    if len(rising) < 4:
        raise measure.MeasureError(f"the probe at band {band}, {vctrl:.3f} V gave {len(rising)} rising edges")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def operating_point(folder, corner, vdd):
    """Band by the control logic's search at vmid, then vctrl by one secant step towards 800 MHz."""
    band, seen = ringruns.search_band(lambda band: probe(folder, corner, band, ringruns.VMID, vdd))
    first = seen[band]
    step = ringruns.SECOND_VCTRL_STEP if first < ringruns.TARGET else -ringruns.SECOND_VCTRL_STEP
    second = probe(folder, corner, band, ringruns.VMID + step, vdd)
    if second == first:
        raise measure.MeasureError(f"band {band} does not move with vctrl")
    vctrl = ringruns.VMID + step * (ringruns.TARGET - first) / (second - first)
    return band, float(numpy.clip(vctrl, 0.4, 1.3))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    vdd = parts.supplies(args.corner)
    folder = spice.work_folder("ring_alone", args.corner)

    band, vctrl = operating_point(folder, args.corner, vdd)
    saved = [f"v(p{k})" for k in range(parts.PHASES)]
    max_step = 1 / ringruns.TARGET / ringruns.STEPS_A_CYCLE
    spice.run(folder / "spacing", "spacing", deck("ring alone", args.corner, band, vctrl, ringruns.RUN_NS * 1e-9, max_step, saved))
    table = waves.read_wrdata(folder / "spacing" / "run.txt")
    time = table["time"]
    ring = [measure.crossings(time, waves.require(table, f"v(p{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    frequency = measure.frequency(time, waves.require(table, "v(p0)")[0], vdd / 2, 8)
    if abs(frequency / ringruns.TARGET - 1) > TOLERANCE:
        raise measure.MeasureError(f"the ring ran at {frequency / 1e6:.1f} MHz, over {TOLERANCE:.0%} "
                                   f"from {ringruns.TARGET / 1e6:.0f} MHz")
    error, steps, tau = tokens.settled_spacing(ring, ringruns.FIT_FROM_NS * 1e-9, FIT_CYCLES, FIT_DRIFT)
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
