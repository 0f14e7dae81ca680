"""Spacing bench: settled phase spacing of the ring and its buffered phases at 800 MHz, one mismatch sample a run."""

import argparse
import os
import sys

import numpy

from .. import corners, measure, spice, tokens, waves
from . import parts

TARGET = 800e6
VMID = 0.85
TOLERANCE = 0.02

# PROBE AND SPACING RUNS
# The starving references settle in about 3 ns, and the spacing within about 10 ns of the ring's
# start, so the probes read from 6 ns and the fit starts at 10 ns. The fit accepts a trend left in
# its residuals up to FIT_DRIFT, 2.5% of the spacing row.
PROBE_NS = 14
PROBE_FROM_NS = 6
SECOND_VCTRL_STEP = 0.1
RUN_NS = 38
FIT_FROM_NS = 10
FIT_CYCLES = 10
FIT_DRIFT = 0.3e-12
STEPS_A_CYCLE = 200

LANES = 4


def seed():
    """signoff's mismatch seed, or None for a run without mismatch."""
    given = os.environ.get("SIGNOFF_SEED", "").strip()
    return int(given) if given else None


def header(corner, sample):
    """Model lines: signoff's header when it runs the bench, else the corner with the kit's mismatch
    switch on and the sample's seed, or without mismatch where sample is None."""
    text = corners.header(corner)
    if os.environ.get("SIGNOFF_HEADER") or sample is None:
        return text
    if ".param MC_MM_SWITCH=0" not in text or ".option seed=1" not in text:
        raise corners.CornerError("the corner's model lines hold no mismatch switch to turn on")
    return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1").replace(".option seed=1", f".option seed={sample}")


def deck(title, corner, sample, band, vctrl, stop, max_step, saved):
    vdd = parts.supplies(corner)
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Vctrl vctrl 0 dc {vctrl:.6g}", parts.control_sources(vdd, band), parts.bias_lines(),
            parts.ring_lines()]
    # Each phase line carries what it drives in every lane selector. That load is the same whether
    # a lane runs on the phase or is parked, so four copies stand for the four lanes in any state.
    body += [parts.lane_loads("lane_loads", LANES)] + [f"Xlanes{k} q{k} vdd 0 lane_loads" for k in range(parts.PHASES)]
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {max_step / 2:.4g} {stop:.6g} 0 {max_step:.4g}", f"wrdata run.txt {' '.join(saved)}", "quit", ".endc"]
    return "\n".join([f"* {title} at {corner}", header(corner, sample), spice.netlist(parts.LEAVES_RING),
                      spice.upper("ring", "pll", "wires"), "\n".join(body), ".end", ""])


# OPERATING POINT

def probe(folder, corner, sample, band, vctrl, vdd):
    """Frequency of the ring after PROBE_FROM_NS at one band and control voltage."""
    name = f"probe_b{band}_{vctrl:.4f}"
    spice.run(folder / name, "probe", deck("spacing probe", corner, sample, band, vctrl, PROBE_NS * 1e-9, 25e-12, ["v(p0)"]))
    time, p0 = waves.require(waves.read_wrdata(folder / name / "run.txt"), "time", "v(p0)")
    rising = measure.crossings(time, p0, vdd / 2, "rise")
    rising = rising[rising >= PROBE_FROM_NS * 1e-9]
    if len(rising) < 4:
        raise measure.MeasureError(f"the probe at band {band}, {vctrl:.3f} V gave {len(rising)} rising edges")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def checked(frequency, band):
    if not numpy.isfinite(frequency) or frequency <= 0:
        raise measure.MeasureError(f"band {band} gave a frequency of {frequency}")
    return frequency


def search_band(measured):
    """Binary search over band[2:0] at vmid, as the control logic does, with measured(band) the
    frequency of a band. The nearer of the last two probes wins, a tie going to the faster band."""
    low, high, seen = 0, 7, {}
    while low < high:
        middle = (low + high) // 2
        seen[middle] = checked(measured(middle), middle)
        if seen[middle] > TARGET:
            low = middle + 1
        else:
            high = middle
    if low not in seen:
        seen[low] = checked(measured(low), low)
    return min(seen, key=lambda band: (abs(numpy.log(seen[band] / TARGET)), band)), seen


def operating_point(folder, corner, sample, vdd):
    band, seen = search_band(lambda band: probe(folder, corner, sample, band, VMID, vdd))
    first = seen[band]
    step = SECOND_VCTRL_STEP if first < TARGET else -SECOND_VCTRL_STEP
    second = probe(folder, corner, sample, band, VMID + step, vdd)
    if second == first:
        raise measure.MeasureError(f"band {band} does not move with vctrl")
    vctrl = VMID + step * (TARGET - first) / (second - first)
    return band, float(numpy.clip(vctrl, 0.4, 1.3))


# SPACING RUN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--seed", type=int, default=seed(), help="mismatch seed (signoff's SIGNOFF_SEED); none runs without mismatch")
    args = parser.parse_args(argv)
    vdd = parts.supplies(args.corner)
    label = args.corner + ("" if args.seed is None else f"_seed{args.seed}")
    folder = spice.work_folder("spacing", label)

    band, vctrl = operating_point(folder, args.corner, args.seed, vdd)
    saved = [f"v(p{k})" for k in range(parts.PHASES)] + [f"v(q{k})" for k in range(parts.PHASES)]
    max_step = 1 / TARGET / STEPS_A_CYCLE
    spice.run(folder / "spacing", "spacing", deck("spacing bench", args.corner, args.seed, band, vctrl, RUN_NS * 1e-9, max_step, saved))
    table = waves.read_wrdata(folder / "spacing" / "run.txt")
    time = table["time"]
    ring = [measure.crossings(time, waves.require(table, f"v(p{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    buffered = [measure.crossings(time, waves.require(table, f"v(q{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    frequency = measure.frequency(time, waves.require(table, "v(q0)")[0], vdd / 2, 8)
    if abs(frequency / TARGET - 1) > TOLERANCE:
        raise measure.MeasureError(f"the ring ran at {frequency / 1e6:.1f} MHz, over {TOLERANCE:.0%} from {TARGET / 1e6:.0f} MHz")

    ring_error, ring_steps, ring_tau = tokens.settled_spacing(ring, FIT_FROM_NS * 1e-9, FIT_CYCLES, FIT_DRIFT)
    error, steps, tau = tokens.settled_spacing(buffered, FIT_FROM_NS * 1e-9, FIT_CYCLES, FIT_DRIFT)
    print(f"# band {band}, vctrl {vctrl:.4f} V, seed {args.seed}, schematic with estimated wire loads")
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
