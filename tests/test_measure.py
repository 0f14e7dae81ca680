"""Tests of the waveform measurements."""

from pathlib import Path

import numpy
import pytest

from phasering import measure
from phasering.measure import MeasureError
from phasering.waves import read_wrdata

CASES = Path(__file__).parent / "cases"
PS = 1e-12
T = 1.25e-9  # 800 MHz
NAN = float("nan")


def sine(frequency, phase=0.3, cycles=10, points=200):
    time = numpy.arange(cycles * points) / (frequency * points)
    return time, 0.9 + 0.9 * numpy.sin(2 * numpy.pi * frequency * time + phase)


def nine_phases(offsets, cycles):
    return [numpy.arange(cycles) * T + offset for offset in offsets]


# CROSSINGS AND FREQUENCY

@pytest.mark.parametrize("edge, shift", [("rise", 0.0), ("fall", 0.5)])
def test_crossings_of_sine(edge, shift):
    frequency = 640e6
    time, value = sine(frequency)
    first = (1 - 0.3 / (2 * numpy.pi) + shift) % 1 / frequency

    times = measure.crossings(time, value, 0.9, edge)

    assert len(times) == 10 if edge == "rise" else 9
    assert times == pytest.approx(first + numpy.arange(len(times)) / frequency, abs=0.01 * PS)


def test_crossings_of_ngspice_pulse():
    waves = read_wrdata(CASES / "pulse.txt")

    rises = measure.crossings(waves["time"], waves["v(p0)"], 0.9, "rise")
    falls = measure.crossings(waves["time"], waves["v(p0)"], 0.9, "fall")

    assert rises == pytest.approx([0.05e-9, 1.25e-9, 2.45e-9, 3.65e-9, 4.85e-9], abs=0.01 * PS)
    assert falls == pytest.approx([0.65e-9, 1.85e-9, 3.05e-9, 4.25e-9], abs=0.01 * PS)
    assert measure.frequency(waves["time"], waves["v(p0)"], 0.9, 4) == pytest.approx(1 / 1.2e-9, rel=1e-6)


@pytest.mark.parametrize("time, value, edge", [
    pytest.param([0, 1, 2], [0, 1], "rise", id="lengths differ"),
    pytest.param([0], [0], "rise", id="one point"),
    pytest.param([0, 1, 2], [0, NAN, 1], "rise", id="nan value"),
    pytest.param([0, NAN, 2], [0, 1, 0], "rise", id="nan time"),
    pytest.param([0, 2, 1], [0, 1, 0], "rise", id="time falls"),
    pytest.param([0, 1, 1], [0, 1, 0], "rise", id="time repeats"),
    pytest.param([0, 1, 2], [0, 1, 0], "up", id="unknown edge"),
])
def test_crossings_bad_input(time, value, edge):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5, edge)


def test_frequency_uses_last_periods():
    time = numpy.linspace(0, 40e-9, 40001)
    cycles = numpy.where(time < 20e-9, 500e6 * time, 10 + 800e6 * (time - 20e-9))
    value = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * cycles + 0.3)

    assert measure.frequency(time, value, 0.9, 10) == pytest.approx(800e6, rel=1e-5)
    assert measure.frequency(*sine(640e6), 0.9, 9) == pytest.approx(640e6, rel=1e-6)


@pytest.mark.parametrize("periods", [10, 0, 2.5])
def test_frequency_bad_periods(periods):
    with pytest.raises(MeasureError):
        measure.frequency(*sine(640e6), 0.9, periods)


# PHASE SPACING

UNEVEN = numpy.arange(9) * T / 9 + numpy.array([0, 3, -2, 5, 0, -7, 1, 4, -1]) * PS


def test_phase_spacings_take_last_complete_cycle():
    edges = nine_phases(numpy.arange(9) * T / 9, 3)
    for k in range(9):
        edges[k] = numpy.append(edges[k], 3 * T + UNEVEN[k])
    for k in range(5):
        edges[k] = numpy.append(edges[k], 4 * T + UNEVEN[k])
    edges[0] = numpy.append(edges[0], 5 * T)

    steps = measure.phase_spacings(edges, T)

    assert steps == pytest.approx(numpy.diff(numpy.append(UNEVEN, T)), abs=1e-6 * PS)


def test_phase_spacings_wrap_swapped_phases():
    offsets = numpy.arange(9) * T / 9
    offsets[[3, 4]] = offsets[[4, 3]]

    steps = measure.phase_spacings(nine_phases(offsets, 3), T)

    assert steps == pytest.approx(numpy.array([1, 1, 2, 8, 2, 1, 1, 1, 1]) * T / 9, abs=1e-6 * PS)


def test_phase_spacings_pass_over_lost_phase_0_edge():
    edges = nine_phases(UNEVEN, 3)
    edges[0] = numpy.append(numpy.delete(edges[0], 2), 4 * T)

    steps = measure.phase_spacings(edges, T)

    assert steps == pytest.approx(numpy.diff(numpy.append(UNEVEN, T)), abs=1e-6 * PS)


@pytest.mark.parametrize("change", ["eight phases", "phase 5 empty", "nan", "unsorted", "zero period"])
def test_phase_spacings_bad_input(change):
    edges = nine_phases(UNEVEN, 3)
    period = T
    if change == "eight phases":
        edges.pop()
    elif change == "phase 5 empty":
        edges[5] = numpy.array([])
    elif change == "nan":
        edges[2][1] = NAN
    elif change == "unsorted":
        edges[7] = edges[7][::-1]
    else:
        period = 0
    with pytest.raises(MeasureError):
        measure.phase_spacings(edges, period)


@pytest.mark.parametrize("deviations, worst", [
    pytest.param([9, -3, -2, -1, 0, 0, -1, -1, -1], 9, id="early"),
    pytest.param([-1, -1, -1, 0, 0, -1, -2, -3, 9], 9, id="late"),
    pytest.param([2, 1, 1, 0, -10, 2, 2, 1, 1], 10, id="negative"),
    pytest.param([0, 0, 0, 0, 0, 0, 0, 0, 4], 4, id="long cycle"),
])
def test_spacing_error(deviations, worst):
    steps = T / 9 + numpy.array(deviations) * PS

    assert measure.spacing_error(steps, T) == pytest.approx(worst * PS, abs=1e-6 * PS)


def test_spacing_error_sorts_by_time():
    offsets = numpy.arange(9) * T / 9
    offsets[[3, 4]] = offsets[[4, 3]]
    offsets[4] += 5 * PS
    steps = numpy.mod(numpy.diff(numpy.append(offsets, T)), T)

    assert measure.spacing_error(steps, T) == pytest.approx(5 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("steps", [
    pytest.param([T / 9] * 8, id="eight steps"),
    pytest.param([T / 9] * 8 + [NAN], id="nan"),
    pytest.param([-T / 9] + [T / 9] * 8, id="negative step"),
    pytest.param([T] + [0] * 8, id="step of a period"),
])
def test_spacing_error_bad_input(steps):
    with pytest.raises(MeasureError):
        measure.spacing_error(steps, T)


# LOOP

REF = numpy.arange(20) * 10e-9 + 3e-9


def test_phase_errors_sign_and_size():
    errors = numpy.linspace(-300, 200, 20) * PS

    assert measure.phase_errors(REF, REF + errors, 10e-9) == pytest.approx(errors, abs=1e-6 * PS)
    assert measure.phase_errors(REF + errors, REF, 10e-9) == pytest.approx(-errors, abs=1e-6 * PS)


def test_phase_errors_pick_nearest_and_skip_unpaired():
    fb = numpy.sort(numpy.concatenate((REF[:10] - 1e-9, REF[:10] + 2e-9)))

    assert measure.phase_errors(REF, fb, 10e-9) == pytest.approx([-1e-9] * 10, abs=1e-6 * PS)


def test_phase_errors_too_few_pairs():
    with pytest.raises(MeasureError):
        measure.phase_errors(REF, REF[:9] + 1e-9, 10e-9)


@pytest.mark.parametrize("ref, fb, period", [
    pytest.param([], REF, 10e-9, id="no reference"),
    pytest.param(REF, [], 10e-9, id="no feedback"),
    pytest.param(REF[::-1], REF, 10e-9, id="unsorted"),
    pytest.param(REF, REF + NAN, 10e-9, id="nan"),
    pytest.param(REF, REF, 0, id="zero period"),
])
def test_phase_errors_bad_input(ref, fb, period):
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, fb, period)


@pytest.mark.parametrize("errors, cycles", [
    pytest.param([300, 200, 100, 40, 30, 31, 32, 33], 3, id="settling"),
    pytest.param([10, 10, 10, 10], 3, id="first cannot count"),
    pytest.param([0, 0, 0, 60], 0, id="last outside window"),
    pytest.param([-40, -41, -42], 2, id="negative"),
    pytest.param([50, 50], 1, id="on window"),
    pytest.param([0, 5], 0, id="on step"),
    pytest.param([7], 0, id="one cycle"),
])
def test_lock_cycles(errors, cycles):
    assert measure.lock_cycles(numpy.array(errors) * PS) == cycles


def test_lock_cycles_own_limits():
    errors = numpy.array([90, 80, 70, 75]) * PS

    assert measure.lock_cycles(errors, window=100 * PS, step=12 * PS) == 3
    assert measure.lock_cycles(errors, window=100 * PS, step=8 * PS) == 1


@pytest.mark.parametrize("errors", [[], [0, NAN]])
def test_lock_cycles_bad_input(errors):
    with pytest.raises(MeasureError):
        measure.lock_cycles(errors)


# LOCK ENTRY, SLIPS AND LOCK TIMES

@pytest.mark.parametrize("errors, entry", [
    pytest.param([300, 200, 100, 40, 30, 31, 32, 33], 5, id="settling"),
    pytest.param([-300, -200, -100, -40, -30, -31, -32, -33], 5, id="settling from early"),
    pytest.param([0, 0, 0, 60], None, id="last outside window"),
    pytest.param([0, 0, 200, 0, 0, 0, 0], 4, id="left and came back"),
    pytest.param([10, 10, 10, 10], 1, id="in from the start"),
])
def test_lock_entry(errors, entry):
    assert measure.lock_entry(numpy.array(errors) * PS) == entry


def test_lock_entry_bad_input():
    with pytest.raises(MeasureError):
        measure.lock_entry([])
    with pytest.raises(MeasureError):
        measure.lock_entry([0, NAN, 0])


def test_slipped_cycles_give_the_whole_periods_lost_or_gained():
    period = 10e-9
    slow = numpy.array([0.3, 3, 6, 9, 10.2, 10.1, 10.0]) * 1e-9
    assert measure.slipped_cycles(slow, period) == 1
    assert measure.slipped_cycles(-slow, period) == -1
    assert measure.slipped_cycles(numpy.array([0.3, 6, 16, 26, 24, 20.02]) * 1e-9, period) == 2
    assert measure.slipped_cycles(numpy.array([0.5, 7.9, 4.0, 0.01]) * 1e-9, period) == 0


def test_slipped_cycles_bad_input():
    with pytest.raises(MeasureError):
        measure.slipped_cycles([0, NAN], 10e-9)
    with pytest.raises(MeasureError):
        measure.slipped_cycles([0, 1e-9], 0)


@pytest.mark.parametrize("flag, phase, later", [(3.0, 4.5, 4.5), (4.5, 3.0, 4.5), (2.0, None, float("inf")),
                                                (None, 2.0, float("inf")), (float("inf"), 1.0, float("inf"))])
def test_later_time_takes_the_later_of_both_orders(flag, phase, later):
    assert measure.later_time(flag, phase) == later


def test_later_time_garbled_fails():
    with pytest.raises(MeasureError):
        measure.later_time(NAN, 1.0)
    with pytest.raises(ValueError):
        measure.later_time("soon", 1.0)


CLK = numpy.arange(80) * T + 0.1e-9


@pytest.mark.parametrize("delay, n, wrong", [(0.0, 8, 0), (0.3e-9, 8, 0), (0.3e-9, 7, 9)])
def test_count_errors(delay, n, wrong):
    assert measure.count_errors(CLK, CLK[::8] + delay, n) == wrong


def test_count_errors_catches_one_long_period():
    fb = numpy.concatenate((CLK[0:40:8], CLK[41::8]))

    assert measure.count_errors(CLK, fb, 8) == 1


@pytest.mark.parametrize("clk, fb, n", [
    pytest.param(CLK, CLK[:1], 8, id="one feedback edge"),
    pytest.param(CLK, CLK[::8], 0, id="zero n"),
    pytest.param(CLK[::-1], CLK[::8], 8, id="unsorted clock"),
])
def test_count_errors_bad_input(clk, fb, n):
    with pytest.raises(MeasureError):
        measure.count_errors(clk, fb, n)


# POWER

def test_average_power_of_delivered_current():
    waves = read_wrdata(CASES / "pulse.txt")
    time, current = waves["time"], waves["i(vdd)"]

    assert measure.average_power(time, -current, 1.8, 1e-9, 4e-9) == pytest.approx(3.24e-3, rel=1e-9)
    assert measure.average_power(time, current, 1.8, 1e-9, 4e-9) == pytest.approx(-3.24e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop, expected", [(0.0, 10e-9, 1.0), (2.5e-9, 7.5e-9, 1.0), (0.5e-9, 2.5e-9, 0.3)])
def test_average_power_window_ends(start, stop, expected):
    time = numpy.linspace(0, 10e-9, 11)
    current = 2e-3 * time / 10e-9  # ramp from 0 to 2 mA

    watts = measure.average_power(time, current, 1.0, start, stop)

    assert watts == pytest.approx(expected * 1e-3, rel=1e-9)


@pytest.mark.parametrize("current, vdd, start, stop", [
    pytest.param([1e-3] * 10, 1.8, 0, 5e-9, id="lengths differ"),
    pytest.param([1e-3] * 10 + [NAN], 1.8, 0, 5e-9, id="nan"),
    pytest.param([1e-3] * 11, 0, 0, 5e-9, id="zero vdd"),
    pytest.param([1e-3] * 11, 1.8, 5e-9, 5e-9, id="empty window"),
    pytest.param([1e-3] * 11, 1.8, 5e-9, 11e-9, id="past the run"),
])
def test_average_power_bad_input(current, vdd, start, stop):
    with pytest.raises(MeasureError):
        measure.average_power(numpy.linspace(0, 10e-9, 11), current, vdd, start, stop)


# OSCILLATOR BANDS

FIRST_NARROW = [(700e6, 900e6), (660e6, 760e6), (600e6, 700e6)]


@pytest.mark.parametrize("bands", [FIRST_NARROW, FIRST_NARROW[::-1]], ids=["smallest first", "smallest last"])
def test_band_figures(bands):
    figures = measure.band_figures(bands)

    assert figures == pytest.approx({"f_min": 600e6, "f_max": 900e6, "overlap_min_pct": 30.0})


def test_band_figures_gap_is_negative():
    figures = measure.band_figures([(620e6, 700e6), (500e6, 600e6)])

    assert figures["overlap_min_pct"] == pytest.approx(-20.0)


@pytest.mark.parametrize("bands", [
    pytest.param([(500e6, 600e6)], id="one band"),
    pytest.param([(500e6, 600e6), (600e6, 600e6)], id="empty band"),
    pytest.param([(500e6, 600e6), (700e6, 650e6)], id="reversed band"),
    pytest.param([(500e6, 600e6), (NAN, 650e6)], id="nan"),
    pytest.param([(500e6, 600e6, 700e6), (550e6, 650e6, 750e6)], id="three columns"),
])
def test_band_figures_bad_input(bands):
    with pytest.raises(MeasureError):
        measure.band_figures(bands)


def test_kvco_table():
    vctrl = numpy.array([0.5, 0.6, 0.85, 1.2])
    freq = 400e6 + 250e6 * vctrl**2

    mid_v, kvco, kvco_over_f = measure.kvco_table(vctrl, freq)

    assert mid_v == pytest.approx([0.55, 0.725, 1.025])
    assert kvco == pytest.approx(500e6 * mid_v)
    assert kvco_over_f == pytest.approx(kvco / ((freq[1:] + freq[:-1]) / 2))


@pytest.mark.parametrize("vctrl, freq", [
    pytest.param([0.5, 0.5, 1.2], [500e6, 600e6, 800e6], id="repeated vctrl"),
    pytest.param([1.2, 0.8, 0.5], [800e6, 600e6, 500e6], id="falling vctrl"),
    pytest.param([0.5, 1.2], [500e6], id="lengths differ"),
    pytest.param([0.5], [500e6], id="one point"),
    pytest.param([0.5, 1.2], [500e6, NAN], id="nan"),
])
def test_kvco_table_bad_input(vctrl, freq):
    with pytest.raises(MeasureError):
        measure.kvco_table(vctrl, freq)


# CORRECTION SIGN

@pytest.mark.parametrize("deltas, wrong", [
    ([1e-3, -1e-3, 2e-3, -2e-3], 0),
    ([1e-3, -1e-3, -2e-3, 0.0], 2),
    ([-1e-3, 1e-3, -2e-3, 2e-3], 4),
])
def test_wrong_corrections(deltas, wrong):
    offsets = numpy.array([50, -50, 20, -20]) * PS

    assert measure.wrong_corrections(offsets, deltas) == wrong


@pytest.mark.parametrize("offsets, deltas", [
    pytest.param([50 * PS], [1e-3, 1e-3], id="lengths differ"),
    pytest.param([], [], id="empty"),
    pytest.param([50 * PS], [NAN], id="nan"),
    pytest.param([0.0], [1e-3], id="zero offset"),
])
def test_wrong_corrections_bad_input(offsets, deltas):
    with pytest.raises(MeasureError):
        measure.wrong_corrections(offsets, deltas)


# HIGH TIMES

def test_high_times_of_known_pulses():
    time = numpy.linspace(0, 10e-9, 10001)
    value = ((time % 2e-9) < 0.3e-9).astype(float) * 1.8
    widths = measure.high_times(time, value, 0.9, 1e-9, 9e-9)
    assert len(widths) == 4
    assert widths == pytest.approx(numpy.full(4, 0.3e-9), abs=2e-12)
    inverted = measure.high_times(time, 1.8 - value, 0.9, 1e-9, 9e-9)
    assert inverted == pytest.approx(numpy.full(len(inverted), 1.7e-9), abs=2e-12)


def test_high_times_unequal_pulses_keep_their_order():
    time = numpy.linspace(0, 4e-9, 4001)
    value = numpy.where(((time > 0.5e-9) & (time < 0.7e-9)) | ((time > 2.5e-9) & (time < 2.9e-9)), 1.8, 0.0)
    widths = measure.high_times(time, value, 0.9, 0, 4e-9)
    assert widths == pytest.approx([0.2e-9, 0.4e-9], abs=2e-12)


def test_high_times_empty_window_and_garbled_input_fail():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.high_times(time, numpy.zeros(11), 0.9, 1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.high_times(time, numpy.zeros(10), 0.9, 0, 1e-9)


# LOCK-WINDOW FLAG

def test_flag_clear_cycles_counts_low_cycles():
    time = numpy.linspace(0, 100e-9, 10001)
    flag = numpy.where((time > 20e-9) & (time < 40e-9), 0.0, 1.8)
    assert measure.flag_clear_cycles(time, flag, 0.9, 0.0, 10e-9, 10) == 2
    assert measure.flag_clear_cycles(time, 1.8 - flag, 0.9, 0.0, 10e-9, 10) == 8


def test_flag_clear_cycles_fails_outside_run_or_garbled():
    time = numpy.linspace(0, 50e-9, 501)
    flag = numpy.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.flag_clear_cycles(time, flag, 0.9, 0.0, 10e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.flag_clear_cycles(time, flag[:-1], 0.9, 0.0, 10e-9, 3)
    with pytest.raises(measure.MeasureError):
        measure.flag_clear_cycles(time, flag, 0.9, 0.0, 10e-9, 0)


# REFERENCE SPUR

FREF = 100e6
KVCO = 680e6


def ripple(amplitude, periods=12, drift=0.0, frequency=FREF, growth=0.0, points=400):
    """vctrl at 0.8 V with a ripple at frequency, its second harmonic, a drift (V/s) and a growth of the
    ripple over the record, sampled unevenly as ngspice does."""
    rng = numpy.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, periods * points) / (FREF * points)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    scale = 1 + growth * time / time[-1]
    value = (0.8 + drift * time + scale * amplitude * numpy.sin(2 * numpy.pi * frequency * time + 0.4)
             + 0.5 * amplitude * numpy.sin(4 * numpy.pi * frequency * time))
    return time, value


def test_reference_spur_known_ripple():
    time, value = ripple(1e-3, drift=2e3)

    found = measure.reference_spur(time, value, FREF, KVCO, 10)

    assert found["amplitude_v"] == pytest.approx(1e-3, rel=1e-3)
    assert found["dbc"] == pytest.approx(20 * numpy.log10(KVCO * 1e-3 / (2 * FREF)), abs=0.1)
    assert found["slope_v_s"] == pytest.approx(2e3, rel=1e-3)


def test_reference_spur_doubles_with_amplitude():
    small = measure.reference_spur(*ripple(0.5e-3), FREF, KVCO, 10)["dbc"]
    large = measure.reference_spur(*ripple(1e-3), FREF, KVCO, 10)["dbc"]

    assert large - small == pytest.approx(20 * numpy.log10(2), abs=0.05)


def test_reference_spur_follows_kvco():
    low = measure.reference_spur(*ripple(1e-3), FREF, KVCO / 2, 10)["dbc"]
    high = measure.reference_spur(*ripple(1e-3), FREF, KVCO, 10)["dbc"]

    assert high - low == pytest.approx(20 * numpy.log10(2), abs=0.05)


@pytest.mark.parametrize("change", [
    pytest.param({"growth": 1.0}, id="ripple grows"),
    pytest.param({"frequency": 1.25 * FREF}, id="not a reference harmonic"),
])
def test_reference_spur_refuses_record_that_does_not_repeat(change):
    with pytest.raises(MeasureError, match="does not repeat"):
        measure.reference_spur(*ripple(1e-3, **change), FREF, KVCO, 10)


def test_reference_spur_reads_creeping_ripple_below_the_floor():
    # A 2 uV ripple at 680 MHz/V is a -103 dBc spur; growing by half over the record moves each
    # period by about 0.4 uV, under the -80 dBc floor's 29 uV.
    found = measure.reference_spur(*ripple(2e-6, growth=0.5), FREF, KVCO, 10)

    assert found["departure"] > 0.1
    assert found["dbc"] == pytest.approx(20 * numpy.log10(KVCO * 2e-6 * 1.29 / (2 * FREF)), abs=1.0)


def test_reference_spur_floor_moves_with_kvco():
    with pytest.raises(MeasureError, match="does not repeat"):
        measure.reference_spur(*ripple(2e-6, growth=0.5), FREF, KVCO, 10, floor_dbc=-120)


def test_reference_spur_refuses_short_record():
    with pytest.raises(MeasureError, match="reference periods"):
        measure.reference_spur(*ripple(1e-3, periods=6), FREF, KVCO, 10)


def test_reference_spur_refuses_coarse_steps():
    time, value = ripple(1e-3, points=30)
    with pytest.raises(MeasureError, match="step"):
        measure.reference_spur(time, value, FREF, KVCO, 10)


@pytest.mark.parametrize("time, value, fref, kvco, periods", [
    pytest.param(None, [0.8, 0.8], FREF, KVCO, 2, id="no time"),
    pytest.param([0, 1e-9], None, FREF, KVCO, 2, id="no value"),
    pytest.param([0, 1e-9], [], FREF, KVCO, 2, id="empty value"),
    pytest.param([0, 1e-9], [0.8, NAN], FREF, KVCO, 2, id="nan value"),
    pytest.param([0, 1e-9], [0.8, 0.8], None, KVCO, 2, id="no fref"),
    pytest.param([0, 1e-9], [0.8, 0.8], FREF, None, 2, id="no kvco"),
    pytest.param([0, 1e-9], [0.8, 0.8], FREF, -KVCO, 2, id="negative kvco"),
    pytest.param([0, 1e-9], [0.8, 0.8], FREF, KVCO, 1, id="one period"),
])
def test_reference_spur_bad_input(time, value, fref, kvco, periods):
    with pytest.raises(MeasureError):
        measure.reference_spur(time, value, fref, kvco, periods)


def test_reference_spur_flat_record():
    time = numpy.linspace(0, 12 / FREF, 6001)
    with pytest.raises(MeasureError):
        measure.reference_spur(time, numpy.full_like(time, 0.8), FREF, KVCO, 10)
