"""Phase-step error of the extracted ring traced by subtraction: the ring-alone spacing deck as extracted,
with every phase node's wiring equalised to the largest, and equalised with the coupling moved to ground."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .. import corners, measure, spice, waves
from . import parts, ringruns

SUPPLIES = ("vdd", "vss", "0")
GROUND = "vss"
PHASE_NODES = [f"p{k}" for k in range(parts.PHASES)]
INNER_NODES = ["xp", "xn", "rb", "pm", "nm", "sb0", "sb1", "sb2"]
CONFIG = corners.ROOT / "signoff" / "ring.toml"
# Coupling moved to ground slows the ring to about 715 MHz at ff, where the bench's 38 ns leave 19
# whole cycles after the fit start against the 20 it needs, so every variant runs 48 ns.
RUN = 48e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?f?", re.I)


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


# READING

def value(word):
    """A SPICE number with its scale suffix, in base units (3.1f and 3.1e-15 alike)."""
    match = NUMBER.fullmatch(word)
    if not match:
        raise ExtractionError(f"{word!r} is not a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtractionError("the netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def ring_span(lines):
    """Indices of the ring's .subckt and .ends lines."""
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+ring\s", line, re.I)]
    if len(starts) != 1:
        raise ExtractionError(f"the netlist holds {len(starts)} subcircuits named ring, need one")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[index], re.I):
            return starts[0], index
    raise ExtractionError("the ring's subcircuit has no .ends")


def read_capacitors(text):
    """Every capacitor of the ring's subcircuit, with net names in lower case."""
    lines = logical_lines(text)
    start, end = ring_span(lines)
    found = []
    for line in lines[start + 1:end]:
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise ExtractionError(f"capacitor line {line!r} has no value")
        farads = value(words[3])
        if not math.isfinite(farads) or farads <= 0:
            raise ExtractionError(f"capacitor {words[0]} has a value of {farads:g} F")
        found.append(Capacitor(words[0], words[1].lower(), words[2].lower(), farads))
    if not found:
        raise ExtractionError("the ring's subcircuit holds no capacitor")
    return found


def neighbours(capacitors):
    """{net: {other net: farads}} over every capacitor, both ways."""
    found = defaultdict(lambda: defaultdict(float))
    for capacitor in capacitors:
        found[capacitor.first][capacitor.second] += capacitor.farads
        found[capacitor.second][capacitor.first] += capacitor.farads
    return found


def wiring(capacitors, nodes):
    """Total wiring (ground and coupling) of each node, in the order given."""
    found = neighbours(capacitors)
    missing = [node for node in nodes if node not in found]
    if missing:
        raise ExtractionError(f"the extraction has no wiring on {', '.join(missing)}")
    return {node: sum(found[node].values()) for node in nodes}


def stage_outputs():
    """Each stage instance of the ring's schematic, in lower case, and the phase node its output c drives."""
    ports = logical_lines(spice.subckt("stage", "stage"))[0].split()[2:]
    found = []
    for line in logical_lines(spice.subckt("ring", "ring")):
        words = line.split()
        if words[0][0] in "xX" and words[-1] == "stage":
            found.append((words[0].lower(), words[1 + ports.index("c")]))
    if len(found) != parts.PHASES:
        raise ExtractionError(f"the ring's schematic holds {len(found)} stages, need {parts.PHASES}")
    return found


# VARIANTS

def equalising(capacitors, nodes):
    """Ground capacitance to add to each node so that its wiring equals the largest."""
    totals = wiring(capacitors, nodes)
    largest = max(totals.values())
    return {node: largest - total for node, total in totals.items()}


def equalised(capacitors, nodes):
    added = [Capacitor(f"Cequal_{node}", node, GROUND, farads) for node, farads in equalising(capacitors, nodes).items() if farads > 0]
    return list(capacitors) + added


def grounded(capacitors):
    """Every coupling capacitor replaced by one of the same value to ground on each of its nets."""
    found = []
    for capacitor in capacitors:
        if capacitor.first in SUPPLIES or capacitor.second in SUPPLIES:
            found.append(capacitor)
        else:
            found += [Capacitor(f"{capacitor.name}_first", capacitor.first, GROUND, capacitor.farads),
                      Capacitor(f"{capacitor.name}_second", capacitor.second, GROUND, capacitor.farads)]
    return found


VARIANTS = {
    "extracted": lambda capacitors: list(capacitors),
    "equalised": lambda capacitors: equalised(capacitors, PHASE_NODES),
    "grounded": lambda capacitors: grounded(equalised(capacitors, PHASE_NODES)),
}


def rewritten(text, capacitors):
    """The netlist with the ring's capacitors replaced by those given."""
    lines = logical_lines(text)
    start, end = ring_span(lines)
    body = [line for line in lines[start + 1:end] if line[0] not in "cC"]
    body += [f"{capacitor.name} {capacitor.first} {capacitor.second} {capacitor.farads:.6e}" for capacitor in capacitors]
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


# EXTRACTION

def extract(folder):
    """The ring's netlist from signoff's extraction of the layout that make draw left."""
    layout = corners.ROOT / tomllib.loads(CONFIG.read_text())["library"]["layout"]
    if not layout.is_file():
        raise ExtractionError(f"{layout} is missing; run make draw first")
    done = subprocess.run(["signoff", "extract", str(CONFIG), "ring", "-j", "1", "--to", str(folder), "--out", str(folder / "log")],
                          cwd=corners.ROOT, capture_output=True, text=True)
    netlist = folder / "ring.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise ExtractionError(f"signoff extract failed: {(done.stderr or done.stdout).strip()[-400:]}")
    return netlist


# REPORT

def femto(farads):
    return f"{farads * 1e15:7.2f}"


def print_wiring(capacitors):
    found = neighbours(capacitors)
    added = equalising(capacitors, PHASE_NODES)
    print("# phase-node wiring in fF: total, to supplies, to other phases, to other nets, added to equalise")
    for node in PHASE_NODES:
        supplies = sum(found[node].get(net, 0.0) for net in SUPPLIES)
        phases = sum(found[node].get(net, 0.0) for net in PHASE_NODES)
        total = sum(found[node].values())
        print(f"# {node:>5} {femto(total)} {femto(supplies)} {femto(phases)} {femto(total - supplies - phases)} {femto(added[node])}")

    print("# stage inner-node wiring in fF: c (its phase node), " + ", ".join(INNER_NODES))
    for instance, phase in stage_outputs():
        totals = wiring(capacitors, [phase] + [f"{instance}_{node}" for node in INNER_NODES])
        print(f"# {instance:>5} {phase:>3}" + "".join(f" {femto(total)}" for total in totals.values()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--netlist", type=Path, help="the ring's extracted netlist (default: signoff's extraction of build/layout)")
    args = parser.parse_args(argv)
    if (args.band is None) != (args.vctrl is None):
        parser.error("give --band and --vctrl together, or neither to find them as the ring-alone bench does")
    vdd = parts.supplies(args.corner)
    folder = spice.work_folder("subtraction", args.corner)

    netlist = args.netlist.resolve() if args.netlist else extract(folder / "extraction")
    if not netlist.is_file():
        raise ExtractionError(f"{netlist}: no such file")
    text = netlist.read_text()
    capacitors = read_capacitors(text)
    print(f"# extraction {netlist}, {len(capacitors)} capacitors")
    print_wiring(capacitors)

    # OPERATING POINT
    if args.band is None:
        band, vctrl, _ = ringruns.alone_operating_point(folder, args.corner, vdd, netlist)
    else:
        band, vctrl = args.band, args.vctrl
    print(f"# band {band}, vctrl {vctrl:.4f} V, no mismatch")

    # VARIANT RUNS
    for name, variant in VARIANTS.items():
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        (where / "ring.spice").write_text(rewritten(text, variant(capacitors)))
        frequency, error, steps, _ = ringruns.alone_spacing(where, args.corner, band, vctrl, vdd, where / "ring.spice", RUN)
        print(f"# {name}: {frequency / 1e6:.2f} MHz, settled steps in ps: " + " ".join(f"{step * 1e12:.2f}" for step in steps))
        print(f"{name}_error_ps = {error * 1e12:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ExtractionError, ValueError) as error:
        print(f"subtraction failed: {error}", file=sys.stderr)
        sys.exit(1)
