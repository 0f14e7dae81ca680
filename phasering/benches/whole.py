"""The whole transistor deck: the pll top level driven as the control logic drives it."""

import threading
import time as clock

import numpy

from .. import measure, spice, waves
from . import blocks, parts

FREF = 100e6
EDGE = 100e-12
LANES = 4
# Tolerance settings of the whole-deck studies, each (.option values, max step). Bench inlock runs
# ngspice's defaults with 12.5 ps steps; make loop runs at chgtol 1e-16.
TOLERANCE_SETTINGS = {
    "loose": ({}, 50e-12),
    "coarse": ({}, 25e-12),
    "charge": ({"chgtol": 1e-16}, 25e-12),
    "mid": ({"reltol": 1e-4, "chgtol": 1e-15}, 10e-12),
    "tight": ({"reltol": 1e-4, "chgtol": 1e-16}, 10e-12),
    "fine": ({"reltol": 1e-5, "chgtol": 1e-16}, 5e-12),
}
LEAVES = ["ring", "bias", "buffer", "divider", "pfd", "chargepump", "loopfilter", "selector"]
PORTS = ("ref b0 b1 b2 n0 n1 rst_ring cp_hold cp_preset0 cp_preset1 lane_en0 lane_en1 lane_en2 lane_en3 "
         "lane_step0 lane_step1 lane_step2 lane_step3 lane_dir0 lane_dir1 lane_dir2 lane_dir3 fb lockwin lane0 lane1 lane2 lane3")


# DECK

def lanes_cut():
    """The pll subcircuit with each selector replaced by the load it puts on the nine phase lines.

    A selector's phase inputs are local inverter copies whose load does not depend on the lane's state,
    and its internals drive no loop node, so a run that reads only the loop can leave them out. The
    selectors are about three quarters of the deck's simulation time. The lane outputs are held low
    through 1 MOhm, and the selector's load on rst_ring is not kept, so the ring starts about 13 ps
    later in the full deck at tt."""
    source = spice.subckt("pll", "pll")
    lines = [parts.lane_loads("pll_lane_load", 1)]
    for line in source.split("\n"):
        if line.startswith(".subckt pll "):
            line = line.replace(".subckt pll ", ".subckt pll_lanes_cut ", 1)
        elif line.startswith(".ends pll"):
            line = ".ends pll_lanes_cut"
        elif line.startswith("Xselector"):
            lane = int(line.split()[0][len("Xselector"):])
            lines += [f"Xlane_load{lane}_{phase} q{phase} vdd vss pll_lane_load" for phase in range(parts.PHASES)]
            line = f"Rlane_park{lane} lane{lane} vss 1meg"
        lines.append(line)
    return "\n".join(lines)


def level(vdd, bit):
    return vdd if bit else 0.0


def step(vdd, high_until, name, node):
    """A control input that is high until a time and low after, through 100 Ohm."""
    return [f"V{name} {node}_drive 0 pwl(0 {vdd:g} {high_until:g} {vdd:g} {high_until + 100e-12:g} 0)", f"R{name} {node}_drive {node} 100"]


def reference(vdd, ref_delay):
    """The reference through 100 Ohm with 100 ps edges, high half a period: a pulse train from ref_delay,
    or where ref_delay is a list, a PWL source with a rising edge starting at each of its times."""
    if numpy.ndim(ref_delay) == 0:
        return [f"Vref ref_drive 0 pulse(0 {vdd:g} {ref_delay:g} 100p 100p {0.5 / FREF - 100e-12:g} {1 / FREF:g})",
                "Rref ref_drive ref 100"]
    rises = numpy.asarray(ref_delay, dtype=float)
    if rises.ndim != 1 or len(rises) == 0 or not numpy.all(numpy.isfinite(rises)) or rises[0] <= 0:
        raise ValueError("reference edges must be a list of positive times")
    if numpy.any(numpy.diff(rises) <= 0.5 / FREF + EDGE):
        raise ValueError("reference edges must be more than half a period and an edge apart")
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.12g} 0", f"{rise + EDGE:.12g} {vdd:g}", f"{rise + 0.5 / FREF:.12g} {vdd:g}",
                   f"{rise + 0.5 / FREF + EDGE:.12g} 0"]
    lines = ["Vref ref_drive 0 pwl("] + ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return lines + ["+ )", "Rref ref_drive ref 100"]


def constant(vdd, bit, name, node):
    return [f"V{name} {node}_drive 0 dc {level(vdd, bit):g}", f"R{name} {node}_drive {node} 100"]


def deck(title, corner, band, divide, ref_delay, reset_until, hold_until, preset_until, stop, saved, initial=None,
         lanes_on=True, max_step=10e-12, preset="mid", tolerances=None, lanes="transistors"):
    """The pll with its inputs; preset selects its level until preset_until, initial holds .ic values and
    tolerances any .option values (reltol, chgtol, ...) beyond ngspice's defaults. With lanes="load" the
    four selectors are cut to the load they put on the phase lines (see lanes_cut). ref_delay is the
    first reference edge, or a list of every reference edge for a reference that steps."""
    if lanes not in ("transistors", "load"):
        raise ValueError(f"lanes must be 'transistors' or 'load', not {lanes!r}")
    vdd = parts.supplies(corner)
    n = divide - 5
    body = [f"Vdd vdd 0 dc {vdd:g}", *reference(vdd, ref_delay)]
    for bit, value in enumerate(parts.band_bits(band)):
        body += constant(vdd, value, f"b{bit}", f"b{bit}")
    body += constant(vdd, n & 1, "n0", "n0") + constant(vdd, n >> 1, "n1", "n1")
    body += step(vdd, reset_until, "rst", "rst_ring") + step(vdd, hold_until, "hold", "cp_hold")
    for bit, on in enumerate(blocks.preset_bits(preset)):
        if preset_until and on:
            body += step(vdd, preset_until, f"preset{bit}", f"cp_preset{bit}")
        else:
            body += constant(vdd, 0, f"preset{bit}", f"cp_preset{bit}")
    for lane in range(LANES):
        body += constant(vdd, lanes_on, f"en{lane}", f"lane_en{lane}")
        body += constant(vdd, 0, f"step{lane}", f"lane_step{lane}") + constant(vdd, 1, f"dir{lane}", f"lane_dir{lane}")
        body.append(f"Cload{lane} lane{lane} 0 50f")
    if lanes == "load":
        body += [lanes_cut(), f"Xpll {PORTS} vdd 0 pll_lanes_cut"]
    else:
        body.append(f"Xpll {PORTS} vdd 0 pll")
    if initial:
        body.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()))
    # Only the written vectors are kept, since ngspice otherwise holds every node of the deck in memory
    # (7.5 GB for 190 ns at 10 ps steps).
    body.append(".save " + " ".join(saved))
    options = "".join(f" {name}={value:g}" for name, value in (tolerances or {}).items())
    body += [f".option method=trap klu{options}", ".control", "set wr_singlescale", "set wr_vecnames", f"tran {max_step / 2:g} {stop:.12g} 0 {max_step:g}", f"wrdata whole.txt {' '.join(saved)}", "quit", ".endc"]
    return parts.deck(title, corner, LEAVES, ["pll", "wires"], "\n".join(body))


# RUN PROGRESS AND FIGURES

def mean_high_time(table, name, vdd, window):
    (time, node) = waves.require(table, "time", name)
    widths = measure.high_times(time, node, vdd / 2, *window)
    if not len(widths):
        raise measure.MeasureError(f"{name} has no pulse in the window")
    return float(numpy.mean(widths)) * 1e12


def spacing_per_cycle(folder, table, vdd, edges, ring_period):
    """Spacing error of the nine phases in the last ring cycle before each reference edge, written to a file."""
    names = [f"v(xpll.q{k})" for k in range(parts.PHASES)]
    time, *nodes = waves.require(table, "time", *names)
    phases = [measure.crossings(time, node, vdd / 2, "rise") for node in nodes]
    errors = []
    for edge in edges:
        steps = measure.phase_spacings([rises[rises < edge] for rises in phases], ring_period)
        errors.append(measure.spacing_error(steps, ring_period))
    numpy.savetxt(folder / "spacing_errors.txt", numpy.column_stack([edges, errors]))
    return numpy.array(errors)


class Progress:
    """Prints simulated time, reference cycles done and the time left once a minute while ngspice runs."""

    def __init__(self, log, stop, release, period, every=60):
        self.log, self.stop, self.release, self.period, self.every = log, stop, release, period, every
        self.done = threading.Event()

    def __enter__(self):
        self.started = clock.time()
        self.thread = threading.Thread(target=self.report, daemon=True)
        self.thread.start()
        return self

    def __exit__(self, *exc):
        self.done.set()
        self.thread.join()

    def report(self):
        while not self.done.wait(self.every):
            now = spice.progress_ns(self.log)
            elapsed = clock.time() - self.started
            if now is None:
                print(f"# {elapsed / 60:.0f} min: no simulated time yet", flush=True)
                continue
            cycles = max(0.0, (now * 1e-9 - self.release) / self.period)
            left = (self.stop * 1e9 - now) / (now / elapsed) if now > 0 else float("inf")
            print(f"# {elapsed / 60:.0f} min: {now:.1f} of {self.stop * 1e9:.1f} ns, {cycles:.0f} reference cycles done, "
                  f"about {left / 60:.0f} min left", flush=True)

