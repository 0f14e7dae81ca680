"""Dff, Drr and the Charlie delay of a stage driven by stages and loaded as in the ring."""

import math

from .. import measure, spice, waves
from ..model import charlie
from . import parts

# The Charlie decks drive one schematic stage, whatever ring the bench beside them runs on.
STAGE_LEAVES = ["stage", "v2i", "bias", "buffer"]

RAMP = 100e-12
EARLIEST = 1.2e-9     # first input edge, after the reset falls at 0.6 ns
STEPS_A_GAP = 100
WINDOW = 0.75         # of a gap after each slot, in which its edges must cross
SHORTEST_GAP = 1e-9

# Static run, one input edge a gap. Edges 0 and 2 switch c for Dff, edges 4 and 6 for Drr, and the
# others set the level that the next one needs.
STATIC = [("f", 1), ("r", 1), ("f", 0), ("f", 1), ("r", 0), ("f", 0), ("r", 1)]

# Joint run, r set up at slot 0, then a rising c at slot 3 and a falling c at slot 5.
JOINT_SLOTS = (3, 5)


def input_gap(period):
    """Time between input edges at a point whose ring period is known, one period or 1 ns."""
    return max(SHORTEST_GAP, math.ceil(period / 10e-12) * 10e-12)


def start(gap):
    """Time of the first input edge, late enough for the driver's own lead before it."""
    return max(EARLIEST, gap / 2 + 0.2e-9)


def driver_sources(name, edges, vdd, gap):
    """PWL values for the two inputs of the stage that drives node NAME through (time, level) edges.

    The driver's reverse input takes the opposite level half a gap before each edge, so every edge
    it makes is a forward edge of a settled stage."""
    lead = gap / 2
    forward, reverse, level = [0.0, 0.0], [0.0, vdd], 0
    for time, new in edges:
        reverse += [time - lead, vdd * (1 - level), time - lead + RAMP, vdd * (1 - new)]
        forward += [time, vdd * level, time + RAMP, vdd * new]
        level = new
    return {f"v{name}_f": forward, f"v{name}_r": reverse}


def static_edges(gap):
    first = start(gap)
    edges = {"f": [], "r": []}
    for slot, (node, level) in enumerate(STATIC):
        edges[node].append((first + slot * gap, level))
    return edges, first + (len(STATIC) - 1 + WINDOW) * gap


def joint_edges(gap, rise_shift, fall_shift):
    """Set-up of r, then f and r together for a rising and a falling c, f later by each shift.

    A driving stage's delay depends on the time since its last edge, so each joint edge follows its
    driver's last edge by as many gaps as the static edge whose crossing places it."""
    first = start(gap)
    for shift in (rise_shift, fall_shift):
        if abs(shift) >= gap / 4:
            raise measure.MeasureError(f"joint edges {shift * 1e12:.1f} ps apart do not fit a gap of {gap * 1e12:.0f} ps")
    rise, fall = first + JOINT_SLOTS[0] * gap, first + JOINT_SLOTS[1] * gap
    edges = {"f": [(rise + rise_shift / 2, 1), (fall + fall_shift / 2, 0)],
             "r": [(first, 1), (rise - rise_shift / 2, 0), (fall - fall_shift / 2, 1)]}
    return edges, first + (JOINT_SLOTS[1] + WINDOW) * gap


# STAGE BETWEEN STAGES
# Ideal 100 ps input edges on a light load give delays well short of the ring's, because the slow
# ring edges lengthen every delay. So the stage's inputs come from two stages of its own kind, and
# its output and both inputs carry what they carry in the ring: a neighbour's input, the ring wire
# estimate and a phase buffer with the bus load. The V2I carries nine stages as in the ring, four
# of them idle, because the bench's stages switch close together and kick vbp and vbn harder than
# the ring's evenly spread edges do.

def charlie_lines(vdd, sources):
    """The stage between its two driving stages, each of the three nodes loaded as in the ring."""
    lines = [f"Vdd vdd 0 dc {vdd:g}", "Vctrl vctrl 0 dc 0.85", parts.control_sources(vdd, 0), parts.bias_lines(),
             "Xv2i vctrl ibias_v2i vbp vbn vdd 0 v2i"]
    for source, values in sources.items():
        node = source[1:]
        lines += [f"{source} {node}_drive 0 pwl({' '.join(f'{value:.6g}' for value in values)})",
                  f"R{node} {node}_drive {node} 100"]
    lines += [
        "Xprevious previous_f previous_r f vbp vbn b0 b1 b2 0 rst vdd 0 stage",
        "Xnext next_f next_r r vbp vbn b0 b1 b2 0 rst vdd 0 stage",
        "Xstage f r c vbp vbn b0 b1 b2 0 rst vdd 0 stage",
        "Xforward_load c f forward_load_c vbp vbn b0 b1 b2 0 rst vdd 0 stage $ next stage's f on c, f is a reverse input two back",
        "Xreverse_load r c reverse_load_c vbp vbn b0 b1 b2 0 rst vdd 0 stage $ previous stage's r on c, r is a forward input two on",
        "Xwires c f r 0 0 0 0 0 0 0 wires_ring",
        "Xidle_high0 vdd 0 idle_high0 vbp vbn b0 b1 b2 rst 0 vdd 0 stage",
        "Xidle_high1 vdd 0 idle_high1 vbp vbn b0 b1 b2 rst 0 vdd 0 stage",
        "Xidle_low0 0 vdd idle_low0 vbp vbn b0 b1 b2 0 rst vdd 0 stage",
        "Xidle_low1 0 vdd idle_low1 vbp vbn b0 b1 b2 0 rst vdd 0 stage",
    ]
    for node in ("c", "f", "r"):
        lines += [f"Xbuffer_{node} {node} q_{node} vdd 0 buffer", f"Xclock_load_{node} q_{node} vdd 0 pll_clock_dummy"]
    lines.append("Xbus q_c q_f q_r 0 0 0 0 0 0 0 wires_phase")
    return lines


def charlie_deck(corner, runs):
    """One deck for a list of (name, band, vctrl, gap, edges, stop), each a transient written to NAME.txt."""
    if not runs:
        raise measure.MeasureError("no Charlie run to make a deck of")
    vdd = parts.supplies(corner)
    body = charlie_lines(vdd, driver_sources("previous", runs[0][4]["f"], vdd, runs[0][3])
                         | driver_sources("next", runs[0][4]["r"], vdd, runs[0][3]))
    body += [".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, band, vctrl, gap, edges, stop in runs:
        for bit, level in enumerate(parts.band_bits(band)):
            body.append(f"alter vb{bit} dc = {level * vdd:g}")
        body.append(f"alter vctrl dc = {vctrl:g}")
        sources = driver_sources("previous", edges["f"], vdd, gap) | driver_sources("next", edges["r"], vdd, gap)
        for source, values in sources.items():
            body.append(f"alter @{source}[pwl] = [ {' '.join(f'{value:.6g}' for value in values)} ]")
        body += [f"tran 5p {stop:.6g} 0 {gap / STEPS_A_GAP:.4g}", f"wrdata {name}.txt v(f) v(r) v(c)", "destroy all"]
    body += ["quit", ".endc"]
    return parts.deck("stage between stages", corner, STAGE_LEAVES, ["pll", "wires"], "\n".join(body))


def _crossings(table, vdd, gap, first, rises, falls):
    """Edge times by slot, after a check that c made exactly the edges the run asks of it."""
    time, f, r, c = waves.require(table, "time", "v(f)", "v(r)", "v(c)")
    found = (len(measure.crossings(time, c, vdd / 2, "rise")), len(measure.crossings(time, c, vdd / 2, "fall")))
    if found != (rises, falls):
        raise measure.MeasureError(f"c rose {found[0]} and fell {found[1]} times, expected {rises} and {falls}")

    def at(name, edge, slot):
        value = {"f": f, "r": r, "c": c}[name]
        middle = first + slot * gap
        return measure.crossing_in(time, value, vdd / 2, edge, middle - gap / 4, middle + WINDOW * gap)
    return at


def static_delays(table, vdd, gap):
    """Dff and Drr of a rising and a falling c, and each driven input's crossing after its slot."""
    first = start(gap)
    at = _crossings(table, vdd, gap, first, 2, 2)
    return {
        "dff_rise": at("c", "rise", 0) - at("f", "rise", 0),
        "dff_fall": at("c", "fall", 2) - at("f", "fall", 2),
        "drr_rise": at("c", "rise", 4) - at("r", "fall", 4),
        "drr_fall": at("c", "fall", 6) - at("r", "rise", 6),
        "f_rise": at("f", "rise", 0) - first,
        "f_fall": at("f", "fall", 2) - (first + 2 * gap),
        "r_rise": at("r", "rise", 6) - (first + 6 * gap),
        "r_fall": at("r", "fall", 4) - (first + 4 * gap),
    }


def joint_shifts(static):
    """Shifts of f's driving edge after r's that put the inputs of c at 2 smin = Drr - Dff apart."""
    return (static["drr_rise"] - static["dff_rise"] - static["f_rise"] + static["r_fall"],
            static["drr_fall"] - static["dff_fall"] - static["f_fall"] + static["r_rise"])


def joint_delays(table, vdd, gap, static):
    """Dcharlie of a rising and a falling c, each from its joint edge by equation 3-6.

    The joint edges land a few ps off smin (up to about 12 ps at tt), because a driving stage's
    edge depends on what its load does when both inputs move. Equation 3-6 takes the miss out,
    which moves Dcharlie by about 2% at a miss of a fifth of it, and a miss over half fails."""
    at = _crossings(table, vdd, gap, start(gap), 1, 1)
    found = {}
    for edge, slot, forward, reverse in (("rise", JOINT_SLOTS[0], "rise", "fall"), ("fall", JOINT_SLOTS[1], "fall", "rise")):
        tf, tr, tc = at("f", forward, slot), at("r", reverse, slot), at("c", edge, slot)
        dff, drr = static[f"dff_{edge}"], static[f"drr_{edge}"]
        miss = (tf - tr) / 2 - (drr - dff) / 2
        above = tc - (tf + tr) / 2 - (drr + dff) / 2
        if abs(miss) > above / 2:
            raise measure.MeasureError(f"the joint edges of a {edge} of c lie {miss * 1e12:.2f} ps from smin, "
                                       f"over half of the {above * 1e12:.2f} ps above Dmean")
        found[edge] = charlie.dcharlie_from_edge(dff, drr, (tf - tr) / 2, tc - (tf + tr) / 2)
    return found


def stage_figures(static, joint):
    """The stage's Dff, Drr and Dcharlie, each the mean of a rising and a falling c."""
    return charlie.Stage(dff=(static["dff_rise"] + static["dff_fall"]) / 2, drr=(static["drr_rise"] + static["drr_fall"]) / 2,
                         dcharlie=(joint["rise"] + joint["fall"]) / 2)


def stage_delays(corner, folder, points, gaps):
    """Stage figures at each (band, vctrl) of points, from two decks of one run each a point."""
    vdd = parts.supplies(corner)
    if len(gaps) != len(points):
        raise measure.MeasureError(f"{len(gaps)} gaps for {len(points)} points")
    runs = [(f"static{index}", band, vctrl, gap, *static_edges(gap)) for index, ((band, vctrl), gap) in enumerate(zip(points, gaps))]
    spice.run(folder, "charlie_static", charlie_deck(corner, runs))
    statics = [static_delays(waves.read_wrdata(folder / f"static{index}.txt"), vdd, gap) for index, gap in enumerate(gaps)]

    runs = [(f"joint{index}", band, vctrl, gap, *joint_edges(gap, *joint_shifts(static)))
            for index, ((band, vctrl), gap, static) in enumerate(zip(points, gaps, statics))]
    spice.run(folder, "charlie_joint", charlie_deck(corner, runs))
    joints = [joint_delays(waves.read_wrdata(folder / f"joint{index}.txt"), vdd, gap, static)
              for index, (gap, static) in enumerate(zip(gaps, statics))]
    return [stage_figures(static, joint) for static, joint in zip(statics, joints)], statics, joints
