"""Ring-alone bench: settled phase spacing of the drawn ring without mismatch, its nine buffers as load, near 800 MHz."""

import argparse
import os
import sys
from pathlib import Path

import numpy

from .. import corners, measure, spice, tokens, waves
from . import parts, ringruns

CELLS = ["ring", "stage", "v2i"]
FIT_CYCLES = 10
FIT_DRIFT = 0.3e-12
TOLERANCE = 0.02
# The drawn ring may run well below the schematic, so a probe runs long enough for four periods at 250 MHz.
PROBE_NS = 24
SLOW_PROBE_NS = 60   # band 7 at 0.5 V runs near 150 MHz at ss on the drawn ring
CONTROL_RANGE = (0.4, 1.3)

# BAND ENDS
# Band 0 at the top of the control range and band 7 at its bottom, on the netlist under test and,
# for the speed ratio, on the schematic from spice/.
FASTEST = (0, 1.2)
SLOWEST = (7, 0.5)
PHASE_NODES = [f"p{k}" for k in range(parts.PHASES)]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def leaves(schematic):
    return spice.upper(*CELLS) if schematic else spice.netlist(CELLS)


def deck(title, corner, band, vctrl, stop, max_step, saved, schematic=False):
    """The ring's own netlist (the extracted one under signoff, the schematic with schematic) with a
    buffer on every phase and nothing else. The buffers and the bias are not drawn yet, so they come
    from their schematics."""
    vdd = parts.supplies(corner)
    phases = " ".join(f"p{k}" for k in range(parts.PHASES))
    body = [f"Vdd vdd 0 dc {vdd:g}", f"Vctrl vctrl 0 dc {vctrl:.6g}", parts.control_sources(vdd, band), parts.bias_lines(),
            f"Xring vctrl b0 b1 b2 rst ibias_v2i {phases} vdd 0 ring"]
    body += [f"Xbuffer{k} p{k} q{k} vdd 0 buffer" for k in range(parts.PHASES)]
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {max_step / 2:.4g} {stop:.6g} 0 {max_step:.4g}", f"wrdata run.txt {' '.join(saved)}", "quit", ".endc"]
    return "\n".join([f"* {title} at {corner}", corners.header(corner), leaves(schematic), spice.upper("buffer", "bias"), "\n".join(body), ".end", ""])


def probe(folder, corner, band, vctrl, vdd, schematic=False, stop_ns=PROBE_NS):
    """Frequency of the ring from ringruns.PROBE_FROM_NS to stop_ns at one band and control voltage."""
    name = f"probe_b{band}_{vctrl:.4f}" + ("_schematic" if schematic else "")
    spice.run(folder / name, "probe", deck("ring alone probe", corner, band, vctrl, stop_ns * 1e-9, 25e-12, ["v(p0)"], schematic))
    time, p0 = waves.require(waves.read_wrdata(folder / name / "run.txt"), "time", "v(p0)")
    rising = measure.crossings(time, p0, vdd / 2, "rise")
    rising = rising[rising >= ringruns.PROBE_FROM_NS * 1e-9]
    if len(rising) < 4:
        raise measure.MeasureError(f"the probe at band {band}, {vctrl:.3f} V gave {len(rising)} rising edges")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def operating_point(folder, corner, vdd):
    """Band by the control logic's search at vmid, then vctrl by one secant step towards 800 MHz,
    held to the bench's control range. Also returns a frequency that the ring runs at or above there,
    from which the spacing run takes its length."""
    band, seen = ringruns.search_band(lambda band: probe(folder, corner, band, ringruns.VMID, vdd))
    first = seen[band]
    step = ringruns.SECOND_VCTRL_STEP if first < ringruns.TARGET else -ringruns.SECOND_VCTRL_STEP
    second = probe(folder, corner, band, ringruns.VMID + step, vdd)
    if second == first:
        raise measure.MeasureError(f"band {band} does not move with vctrl")
    vctrl = float(numpy.clip(ringruns.VMID + step * (ringruns.TARGET - first) / (second - first), *CONTROL_RANGE))
    return band, vctrl, min(first, second, ringruns.TARGET)


# MEASUREMENTS

def speed_ratio(extracted, schematic):
    """Frequency of the netlist under test over that of the schematic at the same point."""
    if not (numpy.isfinite(extracted) and numpy.isfinite(schematic)) or extracted <= 0 or schematic <= 0:
        raise measure.MeasureError(f"no speed ratio from {extracted:g} Hz and {schematic:g} Hz")
    return extracted / schematic


def spacing_stop(frequency):
    """Run length that leaves 2 FIT_CYCLES + 4 whole cycles after the fit's start at frequency."""
    if not numpy.isfinite(frequency) or frequency <= 0:
        raise measure.MeasureError(f"no run length for a ring at {frequency:g} Hz")
    return max(ringruns.RUN_NS * 1e-9, ringruns.FIT_FROM_NS * 1e-9 + (2 * FIT_CYCLES + 4) / frequency)


def capacitance(word):
    """A SPICE value such as 3.1e-15 or 2.5f, in farads."""
    text, scale = word.lower(), 1.0
    if text[-1:] in SUFFIXES:
        text, scale = text[:-1], SUFFIXES[text[-1]]
    try:
        value = float(text) * scale
    except ValueError:
        raise measure.MeasureError(f"{word!r} is not a capacitance") from None
    if not numpy.isfinite(value) or value < 0:
        raise measure.MeasureError(f"{word!r} is not a capacitance")
    return value


def phase_wiring(text):
    """Wiring (F) on each phase node of an extracted netlist: every capacitor that touches the node,
    to ground or to another net, counted once. None where the netlist holds no capacitor at all."""
    totals = {node: 0.0 for node in PHASE_NODES}
    found = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC" or words[0].startswith("*"):
            continue
        if len(words) < 4:
            raise measure.MeasureError(f"capacitor without a value: {line.strip()}")
        value = capacitance(words[3])
        found = True
        for node in {words[1], words[2]}:
            if node in totals:
                totals[node] += value
    if not found:
        return None
    empty = [node for node, total in totals.items() if total == 0]
    if empty:
        raise measure.MeasureError(f"no wiring on {', '.join(empty)}")
    return totals


def wiring_spread(totals):
    """Smallest phase-node wiring and the spread from it to the largest."""
    values = list(totals.values())
    if len(values) != parts.PHASES or not all(numpy.isfinite(value) and value > 0 for value in values):
        raise measure.MeasureError(f"need wiring on {parts.PHASES} phase nodes, got {values}")
    return min(values), max(values) - min(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    vdd = parts.supplies(args.corner)
    folder = spice.work_folder("ring_alone", args.corner)

    # band ends and speed against the schematic
    fastest = probe(folder, args.corner, *FASTEST, vdd)
    slowest = probe(folder, args.corner, *SLOWEST, vdd, stop_ns=SLOW_PROBE_NS)
    schematic = probe(folder, args.corner, *FASTEST, vdd, schematic=True)
    print(f"band0_1v2_mhz = {fastest / 1e6:.2f}")
    print(f"band7_0v5_mhz = {slowest / 1e6:.2f}")
    print(f"schematic_band0_1v2_mhz = {schematic / 1e6:.2f}")
    print(f"speed_ratio = {speed_ratio(fastest, schematic):.4f}")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    wiring = phase_wiring(Path(netlist).read_text()) if netlist else None
    if wiring:
        print("# phase-node wiring in fF: " + " ".join(f"{node} {value * 1e15:.2f}" for node, value in wiring.items()))
        smallest, spread = wiring_spread(wiring)
        print(f"phase_wiring_min_ff = {smallest * 1e15:.3f}")
        print(f"phase_wiring_spread_ff = {spread * 1e15:.3f}")

    # settled steps at the band and control voltage nearest 800 MHz
    band, vctrl, lowest = operating_point(folder, args.corner, vdd)
    saved = [f"v(p{k})" for k in range(parts.PHASES)]
    max_step = 1 / ringruns.TARGET / ringruns.STEPS_A_CYCLE
    spice.run(folder / "spacing", "spacing", deck("ring alone", args.corner, band, vctrl, spacing_stop(lowest), max_step, saved))
    table = waves.read_wrdata(folder / "spacing" / "run.txt")
    time = table["time"]
    ring = [measure.crossings(time, waves.require(table, f"v(p{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    frequency = measure.frequency(time, waves.require(table, "v(p0)")[0], vdd / 2, 8)
    error, steps, tau = tokens.settled_spacing(ring, ringruns.FIT_FROM_NS * 1e-9, FIT_CYCLES, FIT_DRIFT)
    print(f"# band {band}, vctrl {vctrl:.4f} V, no mismatch")
    print("# settled ring steps in ps: " + " ".join(f"{step * 1e12:.2f}" for step in steps))
    print(f"freq_mhz = {frequency / 1e6:.2f}")
    print(f"step_error_ps = {error * 1e12:.3f}")
    print(f"settle_ns = {tau * 1e9:.2f}")
    if abs(frequency / ringruns.TARGET - 1) <= TOLERANCE:
        print(f"spacing_error_ps = {error * 1e12:.3f}")
    elif vctrl in CONTROL_RANGE:
        print("# 800 MHz lies outside the control range here, so spacing_error_ps is not printed")
    else:
        raise measure.MeasureError(f"the ring ran at {frequency / 1e6:.1f} MHz, over {TOLERANCE:.0%} "
                                   f"from {ringruns.TARGET / 1e6:.0f} MHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError, OSError) as error:
        print(f"ring alone bench failed: {error}", file=sys.stderr)
        sys.exit(1)
