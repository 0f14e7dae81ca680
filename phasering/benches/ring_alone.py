"""Ring-alone bench: settled phase spacing of the drawn ring without mismatch, its nine buffers as load, near 800 MHz."""

import argparse
import os
import sys
from pathlib import Path

import numpy

from .. import corners, measure, spice, waves
from . import parts, ringruns

TOLERANCE = 0.02
SLOW_PROBE_NS = 60   # band 7 at 0.5 V runs near 150 MHz at ss on the drawn ring

# BAND ENDS
# Band 0 at the top of the control range and band 7 at its bottom, on the netlist under test and,
# for the speed ratio, on the schematic from spice/.
FASTEST = (0, 1.2)
SLOWEST = (7, 0.5)
PHASE_NODES = [f"p{k}" for k in range(parts.PHASES)]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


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
    return max(ringruns.RUN_NS * 1e-9, ringruns.FIT_FROM_NS * 1e-9 + (2 * ringruns.ALONE_FIT_CYCLES + 4) / frequency)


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

    # BAND ENDS AND SPEED AGAINST THE SCHEMATIC
    fastest = ringruns.alone_probe(folder, args.corner, *FASTEST, vdd)
    slowest = ringruns.alone_probe(folder, args.corner, *SLOWEST, vdd, stop_ns=SLOW_PROBE_NS)
    schematic = ringruns.alone_probe(folder, args.corner, *FASTEST, vdd, schematic=True)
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

    # SETTLED STEPS NEAREST 800 MHZ
    band, vctrl, lowest = ringruns.alone_operating_point(folder, args.corner, vdd)
    frequency, error, steps, tau = ringruns.alone_spacing(folder / "spacing", args.corner, band, vctrl, vdd,
                                                          stop=spacing_stop(lowest))
    print(f"# band {band}, vctrl {vctrl:.4f} V, no mismatch")
    print("# settled ring steps in ps: " + " ".join(f"{step * 1e12:.2f}" for step in steps))
    print(f"freq_mhz = {frequency / 1e6:.2f}")
    print(f"step_error_ps = {error * 1e12:.3f}")
    print(f"settle_ns = {tau * 1e9:.2f}")
    if abs(frequency / ringruns.TARGET - 1) <= TOLERANCE:
        print(f"spacing_error_ps = {error * 1e12:.3f}")
    elif vctrl in ringruns.CONTROL_RANGE:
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
