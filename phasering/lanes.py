"""Lane-selector figures from the waveforms of the selector and lanes benches."""

import os
import sys
from pathlib import Path

import numpy

from phasering.measure import PHASES, MeasureError, crossings
from phasering.waves import read_wrdata, require

MOVES = 18
STEP_TOLERANCE = 0.25  # share of one phase step T/9
# The en synchroniser (two flops on phase 0 and one on phase 4 ahead of the enables) started the
# lane 3.0 to 3.8 lane periods after en rose and stopped it 2.3 to 3.0 after en fell, in the
# selector and lanes benches at every corner. A lane still running SYNC_PERIODS after en fell is
# counted as a parked edge.
SYNC_PERIODS = 4
SETTLED_EDGES = 3  # last rising edges of a move window that must sit on the new tap
MOVE_RISES = 6  # rising edges a move window must hold, so a move lands by the fourth
RUNT_LOW, RUNT_HIGH = 0.1, 0.9  # rail bands as shares of the supply
WAVE_FILE = "selector_wave.txt"

CONTROLS = ["v(vdd_lane)", "v(out)", "v(en)", "v(step)", "v(dir)", "v(rst)"]
BUS = [f"v(bus{k})" for k in range(PHASES)]
ENABLES = [f"v(xlane.enable{k})" for k in range(PHASES)]
COLUMNS = ["time"] + CONTROLS + BUS + ENABLES


# INPUT

def read_lane_waves(path, bus=BUS):
    """Vectors of one bench run, with every vector the lane figures need."""
    waves = read_wrdata(path)
    require(waves, *(["time"] + CONTROLS + list(bus) + ENABLES))
    return waves


def control_events(waves, half):
    """Reset release, en edges, the 18 step toggles and the dir level at each toggle."""
    time = waves["time"]
    rst_fall = crossings(time, waves["v(rst)"], half, "fall")
    en_rise = crossings(time, waves["v(en)"], half, "rise")
    en_fall = crossings(time, waves["v(en)"], half, "fall")
    toggles = numpy.sort(numpy.concatenate([crossings(time, waves["v(step)"], half, "rise"),
                                            crossings(time, waves["v(step)"], half, "fall")]))
    if len(rst_fall) != 1 or len(en_rise) != 2 or len(en_fall) != 1:
        raise MeasureError(f"expected one rst release, two en rises and one en fall, found "
                           f"{len(rst_fall)}, {len(en_rise)} and {len(en_fall)}")
    if len(toggles) != MOVES:
        raise MeasureError(f"expected {MOVES} step toggles, found {len(toggles)}")
    if not (rst_fall[0] < en_rise[0] < toggles[0] and toggles[-1] < en_fall[0] < en_rise[1]):
        raise MeasureError("rst, en and step events out of order")

    # dir just after each toggle
    later = numpy.interp(toggles + 1e-12, time, waves["v(dir)"]) > half
    return {"rst_fall": rst_fall[0], "en_rise": en_rise, "en_fall": en_fall[0],
            "toggles": toggles, "later": later}


def bus_edges(waves, half, bus=BUS):
    """Rising edges of bus phase 0."""
    edges = crossings(waves["time"], waves[bus[0]], half, "rise")
    if len(edges) < 10:
        raise MeasureError(f"{len(edges)} rising edges on bus phase 0, need 10")
    return edges


def local_period(bus_rises, times):
    """Period of the bus phase-0 cycle that holds each time, the first or last cycle outside the edges."""
    cycle = numpy.clip(numpy.searchsorted(bus_rises, times, side="right") - 1, 0, len(bus_rises) - 2)
    return bus_rises[cycle + 1] - bus_rises[cycle], cycle


# EDGES AND PULSES

def runt_times(time, value, supply):
    """Start times of excursions that leave one rail band and return to it without reaching the other."""
    found = []
    for low, high, sign in ((RUNT_LOW, RUNT_HIGH, 1), (RUNT_HIGH, RUNT_LOW, -1)):
        outside = sign * value > sign * low * supply
        changes = numpy.flatnonzero(numpy.diff(outside.astype(int)))
        for start in changes[outside[changes + 1]] + 1:
            back = numpy.flatnonzero(~outside[start:])
            if len(back) == 0:
                continue
            segment = value[start:start + back[0]]
            peak = segment.max() if sign > 0 else segment.min()
            if sign * peak < sign * high * supply:
                found.append(time[start])
    return numpy.sort(numpy.array(found))


def tap_positions(rises, bus_rises, reference, reference_phase):
    """Tap index (0 to 8) of each lane rising edge and its distance from that tap in phase steps.

    Each edge is placed within its own cycle of bus phase 0, so a ring that drifts by a few
    per cent over the run does not pile up an error over a hundred cycles."""
    def within(times):
        period, cycle = local_period(bus_rises, times)
        return (times - bus_rises[cycle]) / period * PHASES

    position = within(numpy.asarray(rises, dtype=float)) - within(numpy.array([reference]))[0] + reference_phase
    nearest = numpy.round(position)
    return numpy.mod(nearest, PHASES).astype(int), numpy.abs(position - nearest)


def high_low_times(rises, falls):
    """High time after each rise and low time after each fall that is followed by a rise."""
    high = numpy.array([falls[falls > rise][0] - rise for rise in rises if numpy.any(falls > rise)])
    low = numpy.array([rises[rises > fall][0] - fall for fall in falls if numpy.any(rises > fall)])
    return high, low


# FIGURES

def start_phase(waves, first_rise, half):
    """Index of the one enable high at the first lane rising edge, or -1 when not exactly one is."""
    levels = numpy.array([numpy.interp(first_rise, waves["time"], waves[name]) for name in ENABLES])
    on = numpy.flatnonzero(levels > half)
    return int(on[0]) if len(on) == 1 else -1


def move_is_clean(rises, falls, begin, end, later, taps, distance, step, runts):
    """Whether the toggle at begin moved the lane by one step the way dir asked, by the next toggle at end."""
    before = rises < begin
    inside = (rises > begin) & (rises < end)
    if not numpy.any(before) or numpy.count_nonzero(inside) < MOVE_RISES:
        return False
    if numpy.any((runts > begin) & (runts < end)):
        return False
    expected = (taps[before][-1] + (1 if later else -1)) % PHASES
    if not (numpy.all(taps[inside][-SETTLED_EDGES:] == expected)
            and numpy.all(distance[inside][-SETTLED_EDGES:] < STEP_TOLERANCE)):
        return False

    # The lane moves while it is low, so exactly one low time grows or shrinks by T/9 and
    # every high time stays as it was.
    window_rises = numpy.concatenate([rises[before][-1:], rises[inside]])
    window_falls = falls[(falls > window_rises[0]) & (falls < window_rises[-1])]
    high, low = high_low_times(window_rises, window_falls)
    if len(low) != len(window_rises) - 1:
        return False
    tolerance = STEP_TOLERANCE * step
    shift = low - numpy.median(low)
    moved = numpy.abs(shift - (step if later else -step)) < tolerance
    kept = numpy.abs(shift) < tolerance
    return bool(numpy.all(numpy.abs(high - numpy.median(high)) < tolerance)
                and numpy.count_nonzero(moved) == 1 and numpy.all(moved | kept))


def park_start(low_falls, events, period):
    """Time from which the lane must stay low after en falls, from its falls into the low rail band."""
    settled = events["en_fall"] + SYNC_PERIODS * period
    last = low_falls[(low_falls > events["en_fall"]) & (low_falls < events["en_rise"][1])]
    return min(float(last[-1]), settled) if len(last) else settled


def park_edges(time, out, supply, windows):
    """Excursions of the lane above the low rail band inside the parked windows."""
    count = 0
    level = RUNT_LOW * supply
    for begin, end in windows:
        inside = (time >= begin) & (time <= end)
        if numpy.count_nonzero(inside) < 2:
            raise MeasureError(f"parked window [{begin}, {end}] holds fewer than two samples")
        count += int(out[inside][0] >= level)
        count += len(crossings(time[inside], out[inside], level, "rise"))
    return count


def min_pulse_t(rises, falls, running, runts, bus_rises):
    """Shortest lane high or low time while the lane runs, in periods of the bus cycle it starts in,
    a runt counting as zero."""
    if any(numpy.any((runts > begin) & (runts < end)) for begin, end in running):
        return 0.0
    edges = numpy.sort(numpy.concatenate([rises, falls]))
    pulses = [(start, stop - start) for start, stop in zip(edges[:-1], edges[1:])
              if any(begin < start and stop <= end for begin, end in running)]
    if not pulses:
        raise MeasureError("no complete lane pulse while the lane runs")
    starts, widths = numpy.array(pulses).T
    return float(numpy.min(widths / local_period(bus_rises, starts)[0]))


def lane_figures(waves, bus=BUS):
    """The four lane figures of one bench run; bus names the nine phase vectors in phase order."""
    time = waves["time"]
    supply = float(numpy.median(waves["v(vdd_lane)"]))
    if supply <= 0:
        raise MeasureError(f"lane supply {supply} V")
    half = supply / 2
    out = waves["v(out)"]
    bus_rises = bus_edges(waves, half, bus)
    period = float(numpy.median(numpy.diff(bus_rises)))
    step = period / PHASES
    events = control_events(waves, half)
    en_rise, en_fall, toggles = events["en_rise"], events["en_fall"], events["toggles"]

    rises = crossings(time, out, half, "rise")
    falls = crossings(time, out, half, "fall")
    started = rises[rises > en_rise[0]]
    if len(started) == 0 or started[0] > toggles[0]:
        raise MeasureError("the lane does not start between en rising and the first step toggle")
    first = float(started[0])
    runts = runt_times(time, out, supply)

    phase = start_phase(waves, first, half)
    taps, distance = tap_positions(rises, bus_rises, first, max(phase, 0))
    ends = list(toggles[1:]) + [en_fall]
    bad = sum(not move_is_clean(rises, falls, begin, end, later, taps, distance, step, runts)
              for begin, end, later in zip(toggles, ends, events["later"]))

    parked_from = park_start(crossings(time, out, RUNT_LOW * supply, "fall"), events, period)
    parked = [(time[0], en_rise[0]), (parked_from, en_rise[1])]
    running = [(en_rise[0], parked_from), (en_rise[1], time[-1])]
    return {
        "min_pulse_t": min_pulse_t(rises, falls, running, runts, bus_rises),
        "bad_moves": int(bad),
        "start_phase": phase,
        "park_edges": park_edges(time, out, supply, parked),
    }


def worst_figures(runs):
    """The worst of several runs: shortest pulse, most bad moves and park edges, start phase farthest from 0."""
    if not runs:
        raise MeasureError("no run to take the worst of")
    for run in runs:
        missing = {"min_pulse_t", "bad_moves", "start_phase", "park_edges"} - set(run)
        if missing:
            raise MeasureError(f"a run lacks {sorted(missing)}")
    return {
        "min_pulse_t": min(run["min_pulse_t"] for run in runs),
        "bad_moves": max(run["bad_moves"] for run in runs),
        "start_phase": max((run["start_phase"] for run in runs), key=abs),
        "park_edges": max(run["park_edges"] for run in runs),
    }


# COMMAND

def format_figures(figures):
    """One "name = value" line a figure."""
    return [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in figures.items()]


def main(argv=None):
    """Print the figures of the wrdata files named, or of the one in $SIGNOFF_DIR, and return the exit status."""
    paths = list(sys.argv[1:] if argv is None else argv)
    if not paths:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("usage: python -m phasering.lanes FILE... (or set SIGNOFF_DIR)", file=sys.stderr)
            return 2
        paths = [Path(folder) / WAVE_FILE]

    # Every file is measured before anything is printed, so a failure prints no figure.
    lines = []
    for path in paths:
        try:
            lines += format_figures(lane_figures(read_lane_waves(path)))
        except (OSError, ValueError) as error:
            where = "" if str(path) in str(error) else f"{path}: "
            print(f"phasering.lanes: {where}{error}", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
