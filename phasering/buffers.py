"""Rise and fall balance of the nine phase buffers, read from the selector bench's waves, for runs by hand."""

import sys

import numpy

from .measure import PHASES, MeasureError, crossings, high_times, phase_spacings, spacing_error
from .waves import WaveError, read_wrdata, require

BUS = [f"v(bus{k})" for k in range(PHASES)]
SUPPLY = "v(vdd_lane)"
SETTLE = 4e-9  # the bench's sources start at two periods of 800 MHz
SHORTEST_RUN = 20


def worst(values):
    """The value farthest from zero, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise MeasureError("no finite value to pick the worst of")
    return float(values[numpy.argmax(numpy.abs(values))])


def bus_period(time, value, half):
    """Median period of one bus line from its rising crossings after SETTLE."""
    rises = crossings(time, value, half, "rise")
    rises = rises[rises >= SETTLE]
    if len(rises) < SHORTEST_RUN + 1:
        raise MeasureError(f"{len(rises)} rising edges after {SETTLE * 1e9:g} ns, need {SHORTEST_RUN + 1}")
    return float(numpy.median(numpy.diff(rises)))


def duty_errors(time, lines, half):
    """Mean high time less half the period, for each line, after SETTLE."""
    errors = []
    for k, value in enumerate(lines):
        period = bus_period(time, value, half)
        highs = high_times(time, value, half, SETTLE, time[-1])
        if len(highs) < SHORTEST_RUN:
            raise MeasureError(f"bus line {k} has {len(highs)} high pulses, need {SHORTEST_RUN}")
        errors.append(float(numpy.mean(highs)) - period / 2)
    return errors


def buffer_figures(table):
    time, supply = require(table, "time", SUPPLY)
    lines = require(table, *BUS)
    half = float(numpy.median(supply)) / 2
    if not half > 0:
        raise MeasureError("the lane supply is not up")
    errors = duty_errors(time, lines, half)
    period = bus_period(time, lines[0], half)
    steps = phase_spacings([crossings(time, value, half, "rise") for value in lines], period)
    return {"buffer_duty_error_ps": worst(errors) * 1e12, "buffer_duty_spread_ps": (max(errors) - min(errors)) * 1e12,
            "buffer_step_error_ps": spacing_error(steps, period) * 1e12}


def main(argv=None):
    paths = list(sys.argv[1:] if argv is None else argv)
    if len(paths) != 1:
        print("usage: python -m phasering.buffers build/selector/CORNER/selector_wave.txt", file=sys.stderr)
        return 2
    try:
        figures = buffer_figures(read_wrdata(paths[0]))
    except (OSError, ValueError, MeasureError, WaveError) as error:
        print(f"phasering.buffers: {paths[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
