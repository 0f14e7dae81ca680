"""Tests of the loop model: fit files, plant, step response and margins."""

import dataclasses
import json
import math

import numpy
import pytest

from phasering.measure import MeasureError
from phasering import measure
from phasering.model import FitError, LoopFit, Plant, extract, margins, pull_in, response, static_offset
from phasering.model.loop import gain_margins, open_loop
from phasering.model.plant import LOCK_HELD, LOCK_WINDOW_S

FREF = 100e6
PERIOD = 1 / FREF
R, C1, C2 = 7.3e3, 60e-12, 2e-12
CONTROL = [0.5, 0.64, 0.78, 0.92, 1.06, 1.2]


def straight_band(top, gain):
    """f = top at 1.2 V, falling by gain x top per volt below it."""
    return [[v, top * (1 - gain * (1.2 - v))] for v in CONTROL]


def example_fit(**changes):
    values = dict(
        corner="example", fref=FREF, vdd=1.8,
        bands=[straight_band(1100e6 / 1.1 ** band, 0.6) for band in range(8)],
        icp_up=[[v, 17e-6] for v in (0.0, 0.6, 1.2, 1.8)], icp_dn=[[v, 17e-6] for v in (0.0, 0.6, 1.2, 1.8)],
        r_ohm=R, c1_f=C1, c2_f=C2, pfd_reset_s=300e-12, pfd_delay_s=150e-12, divider_delay_s=200e-12,
        vmid=0.85, vlo=0.55, vhi=1.15, preset_settle_s=45e-9, bias_settle_s=300e-9, source="test values")
    values.update(changes)
    return LoopFit(**values)


def reference(start, count):
    return list(start + PERIOD * numpy.arange(1, count + 1))


# OPEN LOOP AND MARGINS

def textbook_gain(delay):
    """Icp Kvco / N set so that the crossover falls on sqrt(wz wp), where the filter's phase peaks."""
    ratio = 1 + C1 / C2
    zero, pole = 1 / (R * C1), (C1 + C2) / (R * C1 * C2)
    crossover = math.sqrt(zero * pole)
    product = crossover ** 2 * (C1 + C2) / math.sqrt(ratio)
    peak = math.degrees(math.atan(math.sqrt(ratio)) - math.atan(1 / math.sqrt(ratio)))
    return product, crossover / (2 * math.pi), peak - math.degrees(crossover * delay)


@pytest.mark.parametrize("delay", [0.0, 5.6e-9])
def test_textbook_crossover_and_margin(delay):
    product, crossover, margin = textbook_gain(delay)

    figures = gain_margins(open_loop(product, 1.0, 1, R, C1, C2, delay))

    assert figures["crossover_hz"] == pytest.approx(crossover, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert crossover < figures["bandwidth_hz"] < 2 * crossover


def test_first_cut_loop_of_the_review():
    # 30 uA, 800 MHz/V at N = 8 gives about 3.4 MHz crossover and 5.9 MHz bandwidth.
    figures = gain_margins(open_loop(30e-6, 800e6, 8, R, C1, C2, 5.6e-9))

    assert figures["crossover_hz"] == pytest.approx(3.3e6, rel=0.05)
    assert figures["bandwidth_hz"] == pytest.approx(5.7e6, rel=0.05)


def test_margins_take_kvco_and_pump_at_the_lock_point():
    fit = example_fit()
    vctrl = fit.lock_point(2, 800e6)
    expected = gain_margins(open_loop(17e-6, 1100e6 / 1.21 * 0.6, 8, R, C1, C2, 0.5 / FREF + 350e-12))

    figures = margins(fit, 2, 8, vctrl)

    assert vctrl == pytest.approx(1.2 - (1 - 800 / (1100 / 1.21)) / 0.6, abs=1e-6)
    assert figures["crossover_hz"] == pytest.approx(expected["crossover_hz"], rel=1e-6)
    assert figures["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=1e-6)


def test_crossover_follows_pump_current():
    low = margins(example_fit(), 2, 8, 1.0)
    doubled = [[v, 34e-6] for v in (0.0, 1.8)]
    high = margins(example_fit(icp_up=doubled, icp_dn=doubled), 2, 8, 1.0)

    assert 1.6 < high["crossover_hz"] / low["crossover_hz"] < 2.0


def test_open_loop_refuses_a_negative_gain():
    with pytest.raises(FitError):
        open_loop(-1e-6, 800e6, 8, R, C1, C2, 0)


# FIT FILES

def test_fit_round_trip(tmp_path):
    fit = example_fit()
    fit.to_json(tmp_path / "fit.json")

    assert LoopFit.from_json(tmp_path / "fit.json") == fit


def test_scaled_fit_moves_every_band():
    fit = example_fit().scaled(0.9)

    assert fit.bands[0][-1][1] == pytest.approx(0.9 * 1100e6)
    assert fit.bands[7][0][1] == pytest.approx(0.9 * example_fit().bands[7][0][1])
    assert fit.icp_up == example_fit().icp_up


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FitError, match="no such fit file"):
        LoopFit.from_json(tmp_path / "absent.json")


def write(tmp_path, data):
    path = tmp_path / "fit.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    pytest.param(lambda data: "{ not json", id="not json"),
    pytest.param(lambda data: "[]", id="not an object"),
    pytest.param(lambda data: {key: value for key, value in data.items() if key != "c2_f"}, id="missing field"),
    pytest.param(lambda data: data | {"icp_upp": data["icp_up"]}, id="unknown field"),
    pytest.param(lambda data: data | {"r_ohm": "7.3k"}, id="text for a number"),
    pytest.param(lambda data: data | {"c1_f": -60e-12}, id="negative capacitor"),
    pytest.param(lambda data: data | {"bands": data["bands"][:7]}, id="seven bands"),
    pytest.param(lambda data: data | {"bands": [list(reversed(data["bands"][0]))] + data["bands"][1:]}, id="vctrl falls"),
    pytest.param(lambda data: data | {"bands": [[[0.5, 9e8], [1.2, 8e8]]] + data["bands"][1:]}, id="frequency falls"),
    pytest.param(lambda data: data | {"icp_dn": [[0.5, 17e-6]]}, id="one pump point"),
    pytest.param(lambda data: data | {"vlo": 0.9}, id="levels out of order"),
    pytest.param(lambda data: data | {"fref": float("nan")}, id="nan"),
])
def test_garbled_fit_fails(tmp_path, change):
    data = json.loads(json.dumps(dataclasses.asdict(example_fit())))

    with pytest.raises(FitError):
        LoopFit.from_json(write(tmp_path, change(data)))


# PLANT

@pytest.mark.parametrize("divide", [5, 8])
def test_fb_period_is_n_ring_periods(divide):
    plant = Plant(example_fit(), divide=divide)
    plant.band, plant.hold = 3, True
    plant.advance(400e-9)
    plant.rst_ring = False

    events = plant.advance(800e-9, reference(400e-9, 39))

    rises = [time for time, name, value in events if name == "fb" and value == 1]
    falls = [time for time, name, value in events if name == "fb" and value == 0]
    assert numpy.diff(rises) == pytest.approx(divide / plant.frequency, rel=1e-9)
    assert numpy.mean(numpy.array(falls[:5]) - numpy.array(rises[:5])) == pytest.approx(0.5 * divide / plant.frequency, rel=1e-9)


def test_ring_held_in_reset_gives_no_fb():
    plant = Plant(example_fit())
    plant.hold = True

    events = plant.advance(1e-6, reference(0, 99))

    assert events == []
    assert plant.frequency == 0.0


def test_reset_drops_fb_and_lockwin():
    plant = Plant(example_fit())
    plant.hold = True
    plant.start(0.9, 350e-9)
    plant.advance(353e-9, [])
    assert plant.fb

    plant.rst_ring = True

    assert plant.advance(400e-9, []) == [(353e-9, "fb", 0)]


@pytest.mark.parametrize("code, level", [(1, 0.85), (2, 0.55), (3, 1.15)])
def test_preset_settles_in_its_measured_time(code, level):
    plant = Plant(example_fit())
    plant.advance(300e-9)
    plant.v_c2 = plant.v_c1 = level + 0.55 if code == 2 else level - 0.55
    plant.preset = code

    plant.advance(300e-9 + 0.7 * 45e-9)
    early = abs(plant.vctrl - level)
    plant.advance(300e-9 + 45e-9)

    assert early > 0.01
    assert abs(plant.vctrl - level) == pytest.approx(0.01, rel=0.01)


def test_hold_parks_both_currents():
    plant = Plant(example_fit())
    plant.band, plant.hold = 2, True
    plant.start(0.9, 400e-9)

    plant.advance(800e-9, reference(300e-9, 49))

    assert plant.vctrl == pytest.approx(0.9, abs=1e-12)


def test_pump_waits_for_the_bias():
    plant = Plant(example_fit())
    plant.band = 2
    plant.start(0.9, 150e-9)

    plant.advance(290e-9, reference(0, 28))
    before = plant.vctrl
    plant.advance(600e-9, reference(290e-9, 30))

    assert before == pytest.approx(0.9, abs=1e-12)
    assert plant.vctrl != pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("error, lockwin", [(0.0, 1), (3e-9, 0), (-3e-9, 0)])
def test_lockwin_follows_the_phase_error(error, lockwin):
    fit = example_fit()
    plant = Plant(fit)
    plant.band, plant.hold = 2, True
    vctrl = fit.lock_point(2, 800e6)
    plant.start(vctrl, 400e-9 + error)

    events = plant.advance(1e-6, reference(300e-9 - 1e-12, 69))

    flags = [value for _, name, value in events if name == "lockwin"]
    assert plant.lockwin == lockwin
    assert flags == ([1] if lockwin else [])
    assert plant.phase_error_s == pytest.approx(error, abs=2e-12)


@pytest.mark.parametrize("edge", [-1, 1])
@pytest.mark.parametrize("inside", [True, False])
def test_lockwin_follows_the_window_edge(edge, inside):
    fit = example_fit()
    plant = Plant(fit)
    plant.band, plant.hold = 2, True
    error = edge * LOCK_WINDOW_S * (0.9 if inside else 1.1)
    plant.start(fit.lock_point(2, 800e6), 400e-9 + error)

    plant.advance(1e-6, reference(300e-9 - 1e-12, 69))

    assert plant.lockwin == inside


def closed_from(offset_v, seconds=1.5e-6):
    """The example loop closed in band 2 with vctrl offset_v from its lock point, run for seconds."""
    fit = example_fit()
    plant = Plant(fit)
    plant.band = 2
    plant.hold, plant.preset = False, 0
    plant.time = 290e-9
    plant.start(fit.lock_point(2, 800e6) + offset_v, 400e-9 + 100e-12)
    plant.advance(seconds, reference(300e-9 - 1e-12, int((seconds - 300e-9) * FREF)))
    return plant


@pytest.mark.parametrize("offset_v", [-0.02, 0.02])
def test_lock_entry_runs_a_copy_to_the_lock_definition(offset_v):
    plant = closed_from(offset_v)
    time, count = plant.time, len(plant.errors)

    entered = plant.lock_entry(0.0, 10e-6)
    longer = closed_from(offset_v, 8e-6)
    times = [when for when, _ in longer.errors]
    errors = [error for _, error in longer.errors]
    expected = times[measure.lock_entry(errors)]

    assert plant.time == time and len(plant.errors) == count
    assert entered == pytest.approx(expected, abs=1e-12)
    assert entered > 1.5e-6
    assert measure.lock_cycles(errors[:times.index(expected) + LOCK_HELD]) == LOCK_HELD


def test_lock_entry_counts_from_since_and_gives_inf_past_the_limit():
    plant = closed_from(-0.02, 5e-6)
    entered = plant.lock_entry(0.0, 10e-6)

    assert entered < 5e-6
    assert plant.lock_entry(4.9e-6, 10e-6) >= 4.9e-6
    assert plant.lock_entry(0.0, plant.time + 1e-9) == entered
    assert math.isinf(closed_from(-0.02).lock_entry(0.0, 1.6e-6))


def test_lock_entry_needs_a_reference():
    plant = Plant(example_fit())
    with pytest.raises(FitError):
        plant.lock_entry(0.0, 1e-6)


def test_band_change_moves_the_ring():
    plant = Plant(example_fit())
    plant.hold = True
    plant.start(0.9, 400e-9)
    fast = plant.frequency

    plant.band = 4

    assert plant.frequency == pytest.approx(fast / 1.1 ** 4)


def test_plant_refuses_bad_ports_and_edges():
    plant = Plant(example_fit())
    with pytest.raises(FitError):
        plant.band = 8
    with pytest.raises(FitError):
        plant.divide = 4
    with pytest.raises(FitError):
        plant.preset = 5
    with pytest.raises(FitError):
        plant.advance(1e-6, [3e-7, 2e-7])
    with pytest.raises(FitError):
        plant.advance(1e-7, [2e-7])


def test_closed_loop_locks_from_vmid():
    fit = example_fit()
    plant = Plant(fit)
    plant.band, plant.preset = 2, 1
    plant.advance(1e-6, reference(0, 99))
    plant.rst_ring = False
    plant.advance(1.5e-6, reference(1e-6, 49))
    plant.preset = 0

    plant.advance(6e-6, reference(1.5e-6, 449))

    assert plant.frequency == pytest.approx(800e6, rel=1e-4)
    assert abs(plant.phase_error_s) < 5e-12
    assert plant.lockwin


# STEP RESPONSE

@pytest.mark.parametrize("step", [500e-12, -300e-12])
def test_step_response_settles(step):
    errors = response(example_fit(), 2, 8, step, 400)

    # The up pulse of the first cycle already speeds the ring a little before fb leaves.
    assert errors[0] == pytest.approx(step, abs=0.1e-12)
    assert abs(errors[1]) < abs(step)
    assert numpy.all(numpy.abs(errors[150:]) < 0.05 * abs(step))


def test_step_response_scales_with_the_step():
    small = response(example_fit(), 2, 8, 100e-12, 60)
    large = response(example_fit(), 2, 8, -200e-12, 60)

    assert large == pytest.approx(-2 * small, abs=0.02 * 200e-12)


def test_frequency_error_drives_the_phase_the_right_way():
    errors = response(example_fit(), 2, 8, 0.0, 10, frequency_error=0.003)

    # A fast ring brings fb early, by about N x 0.3% of a ring period more each cycle at first.
    assert errors[1] == pytest.approx(-0.003 * PERIOD, rel=0.15)
    assert numpy.all(numpy.diff(errors[:4]) < 0)


def test_pump_mismatch_sets_the_static_offset():
    fit = example_fit(icp_dn=[[v, 18.7e-6] for v in (0.0, 1.8)])
    expected = static_offset(fit, 1.0)

    errors = response(fit, 2, 8, 0.0, 800)

    assert expected == pytest.approx(300e-12 * 0.1, rel=1e-9)
    assert errors[-1] == pytest.approx(expected, abs=2e-12)


def test_detector_skew_adds_to_the_offset():
    errors = response(example_fit(), 2, 8, 0.0, 800, offset_s=-40e-12)

    assert errors[-1] == pytest.approx(-40e-12, abs=2e-12)


def test_pull_in_from_the_lock_point_matches_the_linear_response():
    fit = example_fit()
    linear = response(fit, 2, 8, 300e-12, 60)
    full = pull_in(fit, 2, 8, fit.lock_point(2, 800e6), 300e-12, 60)

    assert full == pytest.approx(linear, abs=0.02 * 300e-12)


@pytest.mark.parametrize("offset_v, sign", [(-0.2, 1), (0.2, -1)])
def test_pull_in_slips_the_way_the_ring_is_off(offset_v, sign):
    fit = example_fit()

    errors = pull_in(fit, 2, 8, fit.lock_point(2, 800e6) + offset_v, 0.0, 300)

    # A slow ring brings fb later each cycle until whole periods slip, and the loop locks three
    # periods on.
    assert sign * errors[5] > 0
    assert measure.slipped_cycles(errors, PERIOD) == 3 * sign
    assert abs(errors[-1] - 3 * sign * PERIOD) < 5e-12


def test_response_refuses_a_target_out_of_band():
    with pytest.raises(FitError, match="does not reach"):
        response(example_fit(), 7, 8, 100e-12, 10)


# RING LAG

def test_ring_lag_costs_its_phase_at_crossover():
    product, crossover, margin = textbook_gain(0.0)
    lag = 8e-9

    figures = gain_margins(open_loop(product, 1.0, 1, R, C1, C2, 0.0, lag))
    # The lag also lowers the gain a little, so the crossover moves down and the filter phase with it.
    loss = math.degrees(math.atan(2 * math.pi * figures["crossover_hz"] * lag))

    assert figures["crossover_hz"] == pytest.approx(crossover, rel=0.02)
    assert margin - figures["phase_margin_deg"] == pytest.approx(loss, abs=0.2)


def test_ring_follows_a_preset_through_its_lag():
    lag, settle = 8e-9, 45e-9
    fit = example_fit(ring_lag_s=lag, preset_settle_s=settle)
    plant = Plant(fit)
    plant.band, plant.hold = 2, True
    plant.start(0.3, 1e-6)
    plant.preset = 1

    plant.advance(310e-9)

    tau = settle / math.log(0.55 / 0.01)
    share = -0.55 * tau / (tau - lag)
    expected = 0.85 + share * math.exp(-10e-9 / tau) + (0.3 - 0.85 - share) * math.exp(-10e-9 / lag)
    assert plant.vctrl == pytest.approx(0.85 - 0.55 * math.exp(-10e-9 / tau), abs=1e-9)
    assert plant.v_ring == pytest.approx(expected, abs=1e-9)
    assert plant.v_ring < plant.vctrl
    assert plant.frequency == pytest.approx(fit.ring(2)(expected), rel=1e-9)


def test_fit_without_a_lag_reads_as_zero(tmp_path):
    data = dataclasses.asdict(example_fit())
    del data["ring_lag_s"], data["source"]

    assert LoopFit.from_json(write(tmp_path, data)).ring_lag_s == 0.0


# BLOCK FIGURES

def test_filter_fit_recovers_its_parts():
    frequency = numpy.logspace(3, 9, 61)
    admittance = extract.filter_admittance(frequency, R, C1, C2)

    r_ohm, c1_f, c2_f, worst = extract.fit_filter(frequency, admittance)

    assert (r_ohm, c1_f, c2_f) == pytest.approx((R, C1, C2), rel=1e-6)
    assert worst < 1e-6


def test_filter_fit_tells_the_capacitors_apart():
    frequency = numpy.logspace(3, 9, 61)

    swapped = extract.fit_filter(frequency, extract.filter_admittance(frequency, 2 * R, C2 * 10, C1 / 10))

    assert swapped[:3] == pytest.approx((2 * R, 10 * C2, C1 / 10), rel=1e-6)


@pytest.mark.parametrize("frequency, admittance", [
    pytest.param([1e3, 1e4], [1j, 2j], id="too few points"),
    pytest.param(numpy.logspace(3, 9, 8)[::-1], 1j * numpy.logspace(3, 9, 8), id="falling frequency"),
    pytest.param(numpy.logspace(3, 9, 8), -1j * numpy.logspace(3, 9, 8), id="inductive"),
    pytest.param(numpy.logspace(3, 9, 8), numpy.full(8, numpy.nan), id="nan"),
])
def test_filter_fit_refuses_bad_sweeps(frequency, admittance):
    with pytest.raises(MeasureError):
        extract.fit_filter(frequency, admittance)


def test_settle_time_of_an_exponential():
    time = numpy.linspace(0, 200e-9, 20001)
    value = numpy.where(time < 20e-9, 0.3, 0.85 - 0.55 * numpy.exp(-(time - 20e-9) / 10e-9))

    settle = extract.settle_time(time, value, 0.85, 0.01, 20e-9)

    assert settle == pytest.approx(10e-9 * numpy.log(0.55 / 0.01), abs=0.02e-9)


def test_settle_time_from_above_and_below_agree():
    time = numpy.linspace(0, 200e-9, 20001)
    rising = 0.85 - 0.55 * numpy.exp(-time / 10e-9)
    falling = 0.85 + 0.55 * numpy.exp(-time / 20e-9)

    assert extract.settle_time(time, falling, 0.85, 0.01, 0) == pytest.approx(2 * extract.settle_time(time, rising, 0.85, 0.01, 0), rel=1e-3)


def test_settle_time_fails_when_it_never_settles():
    time = numpy.linspace(0, 100e-9, 1001)

    with pytest.raises(MeasureError, match="outside"):
        extract.settle_time(time, 0.85 - 0.5 * numpy.exp(-time / 50e-9), 0.85, 0.01, 0)


def ring_edges(lag, step, before=700e6, after=770e6, stop=60e-9):
    """Rising edges of a ring whose frequency settles exponentially after a step."""
    time = numpy.linspace(0, stop, 600001)
    frequency = numpy.where(time < step, before, after - (after - before) * numpy.exp(-(time - step) / lag))
    phase = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * numpy.diff(time))))
    return numpy.interp(numpy.arange(1, int(phase[-1])), phase, time)


@pytest.mark.parametrize("lag", [4e-9, 8e-9])
def test_lag_time_constant_of_a_known_ring(lag):
    tau = extract.lag_time_constant(ring_edges(lag, 20e-9), 20e-9)

    # Two-period windows smear the start of the settling a little.
    assert tau == pytest.approx(lag, rel=0.08)


def test_lag_needs_a_step_that_moves_the_ring():
    with pytest.raises(MeasureError):
        extract.lag_time_constant(ring_edges(5e-9, 20e-9, after=700e6), 20e-9)


def test_lag_needs_edges_after_the_step():
    with pytest.raises(MeasureError):
        extract.lag_time_constant(ring_edges(5e-9, 20e-9, stop=22e-9), 20e-9)


def test_pulse_widths_of_two_pulses():
    time = numpy.linspace(0, 20e-9, 20001)
    value = ((time > 2e-9) & (time < 2.3e-9)) | ((time > 12e-9) & (time < 14e-9))

    pulses = extract.pulse_widths(time, value.astype(float), 0.5, 1e-9)

    assert [width for _, width in pulses] == pytest.approx([0.3e-9, 2e-9], abs=2e-12)
    assert [rise for rise, _ in pulses] == pytest.approx([2e-9, 12e-9], abs=2e-12)
