import numpy
import pytest

from phasering import agreement, waves
from phasering.benches import inlock, ringruns, whole
from phasering.measure import MeasureError, crossings, wrong_corrections
from phasering.model import FitError, response, stepped_response

from test_model import example_fit

PERIOD = 10e-9
VDD = 1.8


# MODEL WITH A STEPPING REFERENCE

def test_steady_reference_gives_the_plain_response():
    fit = example_fit()
    plain = response(fit, 2, 8, 200e-12, 12, frequency_error=0.002, offset_s=-20e-12)
    stepped = stepped_response(fit, 2, 8, 200e-12, numpy.zeros(12), frequency_error=0.002, offset_s=-20e-12)
    assert stepped == pytest.approx(plain, abs=1e-15)


def test_later_reference_reads_fb_early_by_the_step():
    fit = example_fit()
    plain = stepped_response(fit, 2, 8, 0.0, numpy.zeros(8))
    delays = numpy.array([0, 0, 0, 300, 300, 300, 300, 300]) * 1e-12
    stepped = stepped_response(fit, 2, 8, 0.0, delays)
    assert stepped[:3] == pytest.approx(plain[:3], abs=1e-15)
    assert stepped[3] - plain[3] == pytest.approx(-300e-12, abs=1e-15)
    assert numpy.all(numpy.diff(stepped[3:]) > 0)


def test_response_to_a_step_is_linear_in_the_step():
    fit = example_fit()
    base = stepped_response(fit, 2, 8, 0.0, numpy.zeros(10))
    small = stepped_response(fit, 2, 8, 0.0, numpy.array([0, 0, 0, 0, 1, 1, 1, 1, 1, 1]) * 100e-12) - base
    large = stepped_response(fit, 2, 8, 0.0, numpy.array([0, 0, 0, 0, 1, 1, 1, 1, 1, 1]) * -200e-12) - base
    assert large == pytest.approx(-2 * small, abs=2e-13)


@pytest.mark.parametrize("delays", [[], [0.0, numpy.nan], [[0.0, 1e-10]], [0.0, 6e-9], [6e-9, 6e-9]])
def test_garbled_reference_delays_fail(delays):
    with pytest.raises(FitError):
        stepped_response(example_fit(), 2, 8, 0.0, delays)


# FIT OF THE MODEL'S START

def test_fit_terms_recovers_known_weights():
    cycles = numpy.arange(6.0)
    base = 5e-12 * numpy.ones(6)
    ramp, bend = -1e-11 * cycles, 1e-12 * cycles ** 2
    run = base + 0.3 * ramp - 2.5 * bend
    assert agreement.fit_terms(run, base, [ramp, bend], 4) == pytest.approx([0.3, -2.5])
    assert agreement.fit_terms(run, base, [bend, ramp], 6) == pytest.approx([-2.5, 0.3])


def test_fit_terms_reads_only_its_cycles():
    cycles = numpy.arange(8.0)
    run = 2 * cycles + numpy.where(cycles >= 4, 100.0, 0.0)
    assert agreement.fit_terms(run, numpy.zeros(8), [cycles], 4) == pytest.approx([2.0])


def test_fit_terms_that_cannot_be_told_apart_fail():
    cycles = numpy.arange(6.0)
    with pytest.raises(MeasureError):
        agreement.fit_terms(cycles, numpy.zeros(6), [cycles, 2 * cycles], 6)
    with pytest.raises(MeasureError):
        agreement.fit_terms(cycles, numpy.zeros(6), [cycles, cycles ** 2], 2)
    with pytest.raises(MeasureError):
        agreement.fit_terms(cycles, numpy.zeros(6), [numpy.zeros(6)], 6)


def test_fit_terms_garbled_input_fails():
    cycles = numpy.arange(6.0)
    with pytest.raises(MeasureError):
        agreement.fit_terms(cycles, numpy.zeros(5), [cycles], 4)
    with pytest.raises(MeasureError):
        agreement.fit_terms(cycles, numpy.zeros(6), [], 4)
    with pytest.raises(MeasureError):
        agreement.fit_terms(cycles, numpy.zeros(6), [cycles], 7)
    with pytest.raises(MeasureError):
        agreement.fit_terms(numpy.append(cycles[:5], numpy.nan), numpy.zeros(6), [cycles], 4)


# AGREEMENT FROM THE FIRST STEP ON

def test_step_error_known_answer():
    delays = numpy.array([0, 0, 3, 3, -3, -3]) * 1e-10
    run = numpy.array([9, 9, -280, -250, 380, 350]) * 1e-12
    model = numpy.array([50, 9, -280, -235, 380, 350]) * 1e-12
    assert agreement.step_error_pct(model, run, delays) == pytest.approx(5.0)
    assert agreement.step_error_pct(model, run, -delays) == pytest.approx(5.0)


@pytest.mark.parametrize("where", [2, 5])
def test_step_error_finds_the_worst_cycle_early_or_late(where):
    delays = numpy.array([0, 0, 3, 3, -3, -3]) * 1e-10
    run = numpy.zeros(6)
    model = numpy.zeros(6)
    model[2 if where == 5 else 5] = 15e-12
    model[where] = -30e-12
    assert agreement.step_error_pct(model, run, delays) == pytest.approx(10.0)


def test_step_error_without_a_step_or_with_unequal_lengths_fails():
    with pytest.raises(MeasureError):
        agreement.step_error_pct(numpy.zeros(4), numpy.zeros(4), numpy.full(4, 1e-10))
    with pytest.raises(MeasureError):
        agreement.step_error_pct(numpy.zeros(4), numpy.zeros(3), [0, 0, 1e-10, 1e-10])
    with pytest.raises(MeasureError):
        agreement.step_error_pct(numpy.zeros(4), numpy.full(4, numpy.nan), [0, 0, 1e-10, 1e-10])


# WINDOWS OF C1

def test_window_moves_of_a_known_wave():
    time = numpy.linspace(0, 10e-9, 1001)
    value = numpy.where(time < 5e-9, 1e6 * time, 5e-3 - 2e6 * (time - 5e-9))
    assert agreement.window_moves(time, value, [1e-9, 5e-9, 8e-9]) == pytest.approx([4e-3, -6e-3])


def test_window_moves_outside_the_run_or_garbled_fail():
    time = numpy.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        agreement.window_moves(time, time, [1e-9, 11e-9])
    with pytest.raises(MeasureError):
        agreement.window_moves(time, time, [5e-9, 2e-9])
    with pytest.raises(MeasureError):
        agreement.window_moves(time, time[:-1], [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        agreement.window_moves(time[::-1], time, [1e-9, 2e-9])


# REFERENCE SOURCE

def test_reference_delays_step_late_then_early():
    delays = inlock.reference_delays()
    assert len(delays) == inlock.CYCLES + 1
    assert numpy.all(delays[:inlock.ALIGNED + 1] == 0)
    assert delays[inlock.STEPS[0][0]] == pytest.approx(300e-12)
    assert delays[-1] == pytest.approx(-300e-12)


def pwl_wave(lines, time):
    text = " ".join(line.lstrip("+ ") for line in lines if not line.startswith("R"))
    values = [float(field) for field in text.split("pwl(")[1].split(")")[0].split()]
    return numpy.interp(time, values[0::2], values[1::2])


def test_reference_pwl_crosses_half_an_edge_after_each_rise():
    rises = [2e-9, 12.3e-9, 21.7e-9]
    time = numpy.linspace(0, 30e-9, 300001)
    wave = pwl_wave(whole.reference(VDD, rises), time)
    assert crossings(time, wave, VDD / 2, "rise") == pytest.approx(numpy.array(rises) + whole.EDGE / 2, abs=1e-14)
    assert crossings(time, wave, VDD / 2, "fall") == pytest.approx(numpy.array(rises) + PERIOD / 2 + whole.EDGE / 2, abs=1e-14)


def test_reference_pulse_is_unchanged():
    assert whole.reference(VDD, 8e-9)[0] == "Vref ref_drive 0 pulse(0 1.8 8e-09 100p 100p 4.9e-09 1e-08)"


@pytest.mark.parametrize("rises", [[], [0.0, 10e-9], [2e-9, 6e-9], [2e-9, numpy.inf]])
def test_garbled_reference_edges_fail(rises):
    with pytest.raises(ValueError):
        whole.reference(VDD, rises)


# RING STEP

def write_table(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def square(time, rises, high):
    """A clock with 20 ps edges rising through half the supply at each of rises."""
    wave = numpy.zeros_like(time)
    for rise in rises:
        up = numpy.clip((time - rise) / 20e-12 + 0.5, 0, 1)
        down = numpy.clip((rise + high - time) / 20e-12 + 0.5, 0, 1)
        wave = numpy.maximum(wave, numpy.minimum(up, down) * VDD)
    return wave


def test_step_curve_reads_both_sides(tmp_path):
    low, high = 790e6, 830e6
    before = numpy.arange(0.3e-9, ringruns.STEP_AT, 1 / low)
    after = before[-1] + numpy.cumsum(numpy.full(int(30e-9 * high), 1 / high))
    time = numpy.arange(0, ringruns.STEP_RUN, 2e-12)
    write_table(tmp_path / "step.txt", {"time": time, "v(q0)": square(time, numpy.concatenate([before, after]), 0.5 / low)})
    curve = inlock.step_curve(tmp_path, 0.85, VDD)
    assert curve[0][0] == pytest.approx(0.85) and curve[1][0] == pytest.approx(0.85 + ringruns.STEP_SIZE)
    assert curve[0][1] == pytest.approx(low, rel=1e-5) and curve[1][1] == pytest.approx(high, rel=1e-5)


def test_step_curve_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        inlock.step_curve(tmp_path, 0.85, VDD)


def test_straight_line_keeps_the_two_points():
    points = inlock.straight([(0.85, 790e6), (0.91, 830e6)])
    slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    assert slope == pytest.approx(40e6 / 0.06)
    assert points[0][1] + slope * (0.85 - points[0][0]) == pytest.approx(790e6)
    assert points[1][0] - points[0][0] == pytest.approx(0.5)


# WHOLE-DECK FIGURES

def run_table(tmp_path, errors, lockwin_low=(), drop_clock=None, c1_slopes=(-1.0, 1.0)):
    """A whole-deck table: the held edge at 10 ns, release at 11 ns, ten reference cycles with the
    bench's delays, fb errors away, eight ring edges a fb period, the last 260 ps before fb, and C1
    ramping at c1_slopes (V/s) from each step on."""
    first, release = 10e-9, 11e-9
    delays = inlock.reference_delays()
    ref_at = first + PERIOD * numpy.arange(inlock.CYCLES + 1) + delays
    fb_at = ref_at + numpy.concatenate([[0.0], errors])
    time = numpy.arange(0, release + inlock.CYCLES * PERIOD + 2e-9, 5e-12)
    clock = [first - 0.26e-9 - 1.25e-9 * numpy.arange(3, -1, -1)]
    clock += [start - 0.26e-9 + (end - start) / 8 * numpy.arange(1, 9) for start, end in zip(fb_at[:-1], fb_at[1:])]
    clock = numpy.concatenate(clock)
    if drop_clock is not None:
        clock = numpy.delete(clock, drop_clock)
    lockwin = numpy.full_like(time, VDD)
    for cycle in lockwin_low:
        lockwin[(time > ref_at[cycle] - 0.7 * PERIOD) & (time < ref_at[cycle] - 0.3 * PERIOD)] = 0.0
    slope = numpy.zeros_like(time)
    for (cycle, _), value in zip(inlock.STEPS, c1_slopes):
        slope[time > ref_at[cycle]] = value
    zero = 0.87 + numpy.concatenate([[0.0], numpy.cumsum(slope[1:] * numpy.diff(time))])
    write_table(tmp_path / "whole.txt", {
        "time": time, "v(ref)": square(time, ref_at, PERIOD / 2), "v(fb)": square(time, fb_at, PERIOD / 2),
        "v(lockwin)": lockwin, "v(xpll.q0)": square(time, clock, 0.6e-9), "v(xpll.xfilter.zero)": zero,
        "v(xpll.vctrl)": zero, "i(vdd)": numpy.full_like(time, -6e-3)})
    return release, ref_at, time[-1]


ERRORS = numpy.array([3, 9, 16, 22, -270, -240, -210, 380, 350, 320]) * 1e-12


def test_run_figures_of_a_known_table(tmp_path):
    release, ref_at, stop = run_table(tmp_path, ERRORS)
    run = inlock.measure_run(tmp_path, VDD, release)
    assert run["cycle_errors"] == pytest.approx(ERRORS, abs=0.1e-12)
    assert run["first_error"] == pytest.approx(0.0, abs=0.1e-12)
    assert run["count_errors"] == 0
    assert run["power"] == pytest.approx(6e-3 * VDD)
    assert run["lockwin_clear"] == 0
    assert run["c1_moves"][0] < 0 < run["c1_moves"][1]
    steps = [cycle for cycle, _ in inlock.STEPS]
    assert run["c1_moves"] == pytest.approx([ref_at[steps[0]] - ref_at[steps[1]] + PERIOD / 2,
                                             stop - ref_at[steps[1]] - PERIOD / 2], rel=1e-3)


def test_lockwin_counts_only_the_aligned_cycles(tmp_path):
    release, *_ = run_table(tmp_path, ERRORS, lockwin_low=(2, 6, 9))
    assert inlock.measure_run(tmp_path, VDD, release)["lockwin_clear"] == 1
    release, *_ = run_table(tmp_path, ERRORS, lockwin_low=(1, 5))
    assert inlock.measure_run(tmp_path, VDD, release)["lockwin_clear"] == 2


def test_a_lost_ring_edge_is_counted(tmp_path):
    release, *_ = run_table(tmp_path, ERRORS, drop_clock=60)
    assert inlock.measure_run(tmp_path, VDD, release)["count_errors"] == 1


def test_wrong_way_correction_is_caught(tmp_path):
    release, *_ = run_table(tmp_path, ERRORS, c1_slopes=(1.0, 1.0))
    moves = inlock.measure_run(tmp_path, VDD, release)["c1_moves"]
    applied = [-(delay - inlock.reference_delays()[cycle - 1]) for cycle, delay in inlock.STEPS]
    assert applied == pytest.approx([-300e-12, 600e-12])
    assert wrong_corrections(applied, moves) == 1


def test_missing_run_table_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        inlock.measure_run(tmp_path, VDD, 11e-9)
