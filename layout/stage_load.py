"""Speed of a ring of nine schematic stages carrying the extracted tile's wiring times a factor."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phasering import corners, measure, spice  # noqa: E402
from phasering.benches import parts, ring_alone, ringruns  # noqa: E402


def subckt_lines(text, name):
    """Lines of one subcircuit, from its .subckt line to its .ends line."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise measure.MeasureError(f"the netlist holds {len(starts)} subcircuits {name}")
    for end in range(starts[0] + 1, len(lines)):
        words = lines[end].split()
        if words and words[0] == ".ends":
            return lines[starts[0]:end + 1]
    raise measure.MeasureError(f"subcircuit {name} has no .ends")


def nodes(lines):
    """Every net of a subcircuit: its ports and the nodes of its devices."""
    found = set(lines[0].split()[2:])
    for line in lines[1:-1]:
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            found.update(word for word in words[1:-1] if "=" not in word)
    return found


def wiring(extracted):
    """(node, node, farads) for every capacitor of the extracted stage."""
    caps = []
    for line in subckt_lines(extracted, "stage")[1:-1]:
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise measure.MeasureError(f"capacitor without a value: {line.strip()}")
        caps.append((words[1], words[2], ring_alone.capacitance(words[3])))
    if not caps:
        raise measure.MeasureError("the extracted stage holds no capacitor")
    return caps


def loaded_stage(schematic, extracted, factor):
    """The schematic stage with the extracted wiring times factor added before its .ends."""
    if factor < 0:
        raise ValueError(f"wiring factor {factor:g} is negative")
    lines = subckt_lines(schematic, "stage")
    known = nodes(lines)
    added = []
    for index, (first, second, value) in enumerate(wiring(extracted)):
        stray = {first, second} - known
        if stray:
            raise measure.MeasureError(f"the extraction has nets {', '.join(sorted(stray))} that the schematic stage lacks")
        if factor:
            added.append(f"Cwire{index} {first} {second} {value * factor:.6g}")
    return "\n".join(lines[:-1] + added + lines[-1:]) + "\n"


def ring_cells(stage, v2i, channel_f):
    """Ring from spice/, the given stage and V2I, and channel_f to ground on each phase node."""
    if channel_f < 0:
        raise ValueError(f"channel estimate {channel_f:g} F is negative")
    ring = (ROOT / "spice/ring.spice").read_text()
    if ring.count(".ends ring") != 1:
        raise ValueError("spice/ring.spice holds no single .ends ring")
    if channel_f:
        caps = "\n".join(f"Cchannel{k} p{k} vss {channel_f:g}" for k in range(parts.PHASES))
        ring = ring.replace(".ends ring", caps + "\n.ends ring")
    return "\n".join([ring, stage, v2i])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="stage tile extracted alone (signoff extract)")
    parser.add_argument("--stage", default=str(ROOT / "spice/stage.spice"), help="schematic stage to load")
    parser.add_argument("--v2i", default=str(ROOT / "spice/v2i.spice"))
    parser.add_argument("--factor", type=float, nargs="+", default=[0.5, 1.0])
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--vctrl", type=float, default=1.2)
    parser.add_argument("--channel-ff", type=float, default=5.0, help="to ground on each phase node where the factor is not 0")
    parser.add_argument("--label", default="present", help="run folder name under build/stage_load")
    args = parser.parse_args(argv)
    extracted = Path(args.extracted).read_text()
    schematic = Path(args.stage).read_text()
    v2i = "\n".join(subckt_lines(Path(args.v2i).read_text(), "v2i")) + "\n"
    vdd = parts.supplies(args.corner)

    for factor in args.factor:
        folder = ROOT / "build" / "stage_load" / f"{args.label}_{args.corner}_b{args.band}_{args.vctrl:g}_x{factor:g}"
        folder.mkdir(parents=True, exist_ok=True)
        channel = args.channel_ff * 1e-15 if factor else 0.0
        cells = folder / "cells.spice"
        cells.write_text(ring_cells(loaded_stage(schematic, extracted, factor), v2i, channel))
        frequency = ringruns.alone_probe(folder, args.corner, args.band, args.vctrl, vdd, cells)
        print(f"{args.label} x{factor:g}: {frequency / 1e6:.1f} MHz, {1e12 / frequency:.1f} ps", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, corners.CornerError, ValueError, OSError) as error:
        print(f"stage load failed: {error}", file=sys.stderr)
        sys.exit(1)
