"""Speed of a ring of nine copies of the extracted stage tile, with node groups' wiring taken out.

Outside CI. The tile is extracted alone (signoff extract on a configuration that holds the stage),
and the ring-alone bench's probe runs the nine copies with the schematic V2I, the bias and the
phase buffers, plus an estimate of the phase channel on each phase node.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phasering import corners, measure, spice  # noqa: E402
from phasering.benches import parts, ring_alone, ringruns  # noqa: E402

GROUPS = {
    "phase": {"c", "f", "r"},
    "xp": {"xp"}, "xn": {"xn"}, "rb": {"rb"}, "pm": {"pm"}, "nm": {"nm"},
    "plates": {"sb0", "sb1", "sb2"},
    "stack": {"u1", "u2", "u3", "d1", "d2", "d3"},
    "keeper": {"cb", "kp", "kn"},
}


def without(text, groups):
    """The extracted stage with every capacitor that touches a node of the groups taken out."""
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise ValueError(f"no node group {', '.join(unknown)}; there are {', '.join(GROUPS)}")
    nodes = set().union(*(GROUPS[group] for group in groups)) if groups else set()
    if ".subckt stage " not in text:
        raise measure.MeasureError("the netlist holds no stage subcircuit")
    kept = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "cC":
            if len(words) < 4:
                raise measure.MeasureError(f"capacitor without a value: {line.strip()}")
            ring_alone.capacitance(words[3])
            if words[1] in nodes or words[2] in nodes:
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def ring_cells(stage, channel_f):
    """Ring, stage and V2I netlist with channel_f to ground on each phase node."""
    if channel_f < 0:
        raise ValueError(f"channel estimate {channel_f:g} F is negative")
    ring = (ROOT / "spice/ring.spice").read_text()
    caps = "\n".join(f"Cchannel{k} p{k} vss {channel_f:g}" for k in range(parts.PHASES))
    if ring.count(".ends ring") != 1:
        raise ValueError("spice/ring.spice holds no single .ends ring")
    ring = ring.replace(".ends ring", caps + "\n.ends ring")
    return "\n".join([ring, stage, (ROOT / "spice/v2i.spice").read_text()])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", help="extracted stage netlist (signoff extract)")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--vctrl", type=float, default=1.2)
    parser.add_argument("--channel-ff", type=float, default=5.0)
    parser.add_argument("--without", nargs="*", default=[], help="groups to run without, one run each ('all' for every group)")
    args = parser.parse_args(argv)
    text = Path(args.stage).read_text()
    runs = [[]] + [list(GROUPS) if name == "all" else [name] for name in args.without]
    vdd = parts.supplies(args.corner)
    base = None
    for groups in runs:
        label = "+".join(groups) or "none"
        folder = ROOT / "build" / "tile_probe" / f"{args.corner}_{label}"
        folder.mkdir(parents=True, exist_ok=True)
        cells = folder / "cells.spice"
        cells.write_text(ring_cells(without(text, groups), args.channel_ff * 1e-15))
        frequency = ringruns.alone_probe(folder, args.corner, args.band, args.vctrl, vdd, cells)
        period = 1e12 / frequency
        base = period if base is None else base
        print(f"without {label}: {frequency / 1e6:.1f} MHz, {period:.1f} ps, {base - period:.1f} ps less", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, corners.CornerError, ValueError, OSError) as error:
        print(f"tile probe failed: {error}", file=sys.stderr)
        sys.exit(1)
