"""Tests of the jitter estimate: kick response, cyclostationary sources, loop shaping and integration."""

import dataclasses
import math

import control
import numpy
import pytest

from phasering.model import FitError, noise

FREF = 100e6
PERIOD = 1 / 600e6
BAND = noise.BAND
NO_LOOP = control.tf([1e-12], [1.0])
HEAVY_LOOP = control.tf([1e12], [1.0])


def sources(**changes):
    values = dict(divide=6, fref=FREF, kvco_hz_v=300e6, icp_a=30e-6, reset_s=300e-12, r_ohm=7.3e3, c1_f=60e-12, c2_f=2e-12,
                  temp_c=27.0, ring_white=0.0, ring_flicker=0.0, token_white=0.0, token_flicker=0.0, token_tau_s=1e-9,
                  token_alternating=True,
                  vctrl_white=0.0, vctrl_flicker=0.0, pump_white=0.0, pump_flicker=0.0)
    values.update(changes)
    return noise.Sources(**values)


# KICK RESPONSE

def ring_edges(kicks, shifts, stop, period=PERIOD, trains=4, token=0.0, tau=1e-9, kicked=0.0):
    """Edge trains of a ring that holds two alternating token offsets; each kick adds its lasting
    shift to every train, and to train 0 a token difference kicked that decays with tau."""
    edges = []
    for train in range(trains):
        times = 0.1e-9 + train * period / trains + period * numpy.arange(int(stop / period))
        times = times + numpy.where(numpy.arange(len(times)) % 2 == 0, token, -token)
        for kick, shift in zip(kicks, shifts):
            later = times > kick
            times = times + numpy.where(later, shift, 0.0)
            if train == 0 and kicked:
                count = numpy.cumsum(later) - 1
                times = times + numpy.where(later, kicked / 2 * numpy.where(count % 2 == 0, 1, -1) * numpy.exp(-count * period / tau), 0)
        edges.append(times)
    return edges


def test_lasting_shifts_of_both_signs():
    kicks = [10e-9 + index * 3.6 * PERIOD for index in range(6)]
    shifts = [1.2e-12, -0.7e-12, 0.0, 2.5e-12, -2.0e-12, 0.3e-12]
    edges = ring_edges(kicks, shifts, 50e-9, token=3e-12)

    fit = noise.lasting_shifts(edges, kicks, PERIOD * 1.01, 1.5 * PERIOD, 2e-9)

    assert fit.period == pytest.approx(PERIOD, rel=1e-9)
    assert fit.shifts == pytest.approx(shifts, abs=1e-16)
    assert fit.rms < 1e-16


def test_lasting_shifts_skip_the_settling_edges():
    kicks = [10e-9 + index * 3.6 * PERIOD for index in range(4)]
    shifts = [1e-12, -1e-12, 2e-12, 0.5e-12]
    edges = ring_edges(kicks, shifts, 40e-9, kicked=8e-12, tau=0.3 * PERIOD)

    fit = noise.lasting_shifts(edges, kicks, PERIOD, 1.6 * PERIOD, 2e-9)

    assert fit.shifts == pytest.approx(shifts, abs=0.05e-12)


def test_lasting_shifts_refuse_garbled_edges():
    kicks = [10e-9, 16e-9]
    edges = ring_edges(kicks, [1e-12, 1e-12], 25e-9)
    with pytest.raises(FitError):
        noise.lasting_shifts([edges[0][::-1]] + edges[1:], kicks, PERIOD, PERIOD, 2e-9)
    with pytest.raises(FitError):
        noise.lasting_shifts(edges, kicks, PERIOD * 2.2, PERIOD, 2e-9)
    with pytest.raises(FitError):
        noise.lasting_shifts(edges, [16e-9, 10e-9], PERIOD, PERIOD, 2e-9)
    with pytest.raises(FitError):
        noise.lasting_shifts(edges, [10e-9, float("nan")], PERIOD, PERIOD, 2e-9)


def test_token_kicks_recover_difference_and_decay():
    kicks = [10e-9 + index * 6.6 * PERIOD for index in range(5)]
    shifts = [1e-12, -1e-12, 2e-12, 0.5e-12, 0.0]
    tau = 1.1e-9
    edges = ring_edges(kicks, shifts, 70e-9, kicked=6e-12, tau=tau)
    fit = noise.lasting_shifts(edges, kicks, PERIOD, 6 * PERIOD, 2e-9)
    rising = edges[0][edges[0] >= 2e-9]

    differences, found, alternating = noise.token_kicks(fit, 0, rising, kicks, 5)

    assert alternating
    assert found == pytest.approx(tau, rel=0.02)
    assert differences == pytest.approx([6e-12] * 5, rel=0.02)


def test_token_kicks_of_one_sign():
    kicks = [10e-9 + index * 6.6 * PERIOD for index in range(5)]
    edges = ring_edges(kicks, [1e-12, -1e-12, 2e-12, 0.5e-12, 0.0], 70e-9)
    for kick in kicks:
        later = numpy.flatnonzero(edges[0] > kick)
        edges[0][later] -= 3e-12 * numpy.exp(-numpy.arange(len(later)) / 0.5)
    fit = noise.lasting_shifts(edges, kicks, PERIOD, 6 * PERIOD, 2e-9)

    differences, found, alternating = noise.token_kicks(fit, 0, edges[0][edges[0] >= 2e-9], kicks, 4)

    assert not alternating
    assert found == pytest.approx(0.5 * PERIOD, rel=0.05)
    assert differences == pytest.approx([-3e-12] * 5, rel=0.05)


def test_one_sign_token_offset_adds_as_a_vco_source():
    point = sources(token_white=1e-15, token_alternating=False)
    found = noise.densities(point, NO_LOOP, numpy.array([1e6]))["token"]
    assert found[0] == pytest.approx(1e-15 / ((2 * math.pi * 1e6) ** 2 + 1e18), rel=1e-6)


def test_kick_phases():
    rising = numpy.arange(10) * PERIOD
    kicks = [2.25 * PERIOD, 5.75 * PERIOD]
    assert noise.kick_phases(kicks, rising, PERIOD) == pytest.approx([0.25, 0.75])
    with pytest.raises(FitError):
        noise.kick_phases([-PERIOD], rising, PERIOD)


# SOURCES

def test_flicker_fit_recovers_both_parts():
    frequency = numpy.geomspace(1e3, 1e8, 26)
    amplitude, white, misfit = noise.flicker_fit(frequency, 4e-14 / frequency + 2e-22)
    assert amplitude == pytest.approx(4e-14, rel=1e-6)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert misfit < 1e-6


@pytest.mark.parametrize("density", [[1e-20, -1e-20, 1e-20], [1e-20, float("nan"), 1e-20], [1e-20, 1e-20]])
def test_flicker_fit_refuses_garbled_noise(density):
    with pytest.raises(FitError):
        noise.flicker_fit(numpy.geomspace(1e3, 1e6, len(density)), density)


def test_cyclostationary_white_is_mean_square():
    sensitivity = numpy.array([2e3, -1e3, 0.0, 1e3])
    white = numpy.array([1e-22, 4e-22, 9e-22, 0.0])
    rate_white, _ = noise.cyclostationary(sensitivity, white, numpy.zeros(4))
    assert rate_white == pytest.approx((4e6 * 1e-22 + 1e6 * 4e-22) / 4)


def test_cyclostationary_flicker_halves_add_in_power():
    sensitivity = numpy.array([1e3, -1e3, 1e3, -1e3])
    flicker = numpy.full(4, 4e-16)
    _, rate_flicker = noise.cyclostationary(sensitivity, numpy.zeros(4), flicker)
    # Each half has a mean of +-1e3 x 2e-8 / 2; a single signed mean would give zero.
    assert rate_flicker == pytest.approx(2 * (1e3 * 2e-8 / 2) ** 2)


def test_cyclostationary_refuses_mismatched_inputs():
    with pytest.raises(FitError):
        noise.cyclostationary([1.0, 2.0], [1.0], [1.0, 1.0])
    with pytest.raises(FitError):
        noise.cyclostationary([1.0, 2.0], [1.0, -1.0], [1.0, 1.0])


def test_periodic_wraps_round_the_cycle():
    assert noise.periodic([0.1, 0.6], [1.0, 3.0], [0.35, 0.85, 0.0]) == pytest.approx([2.0, 2.0, 1.4])


# LOOP AND INTEGRATION

def test_free_ring_white_integrates_to_known_jitter():
    rate = 1e-17
    found = noise.estimate(sources(ring_white=rate), NO_LOOP)
    expected = math.sqrt(rate / (4 * math.pi ** 2) * (1 / BAND[0] - 1 / BAND[1]))
    assert found["ring"] == pytest.approx(expected, rel=1e-3)
    others = [value for name, value in found.items() if name != "total"]
    assert found["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in others)), rel=1e-3)


def test_phase_noise_in_dbc():
    # A timing density of 1e-30 s^2/Hz at 600 MHz is (2 pi 6e8)^2 1e-30 / 2 = 7.106e-12, -111.48 dBc/Hz.
    assert noise.dbc(1e-30, 600e6) == pytest.approx(10 * math.log10((2 * math.pi * 600e6) ** 2 * 1e-30 / 2))
    assert noise.free_ring_dbc(sources(ring_white=(2 * math.pi * 1e6) ** 2 * 1e-30), 1e6) == pytest.approx(-111.4836, abs=1e-3)


def test_heavy_loop_passes_pump_and_stops_ring():
    pump = noise.estimate(sources(pump_white=1e-24, ring_white=1e-17), HEAVY_LOOP)
    expected = math.sqrt(300e-12 * FREF * 1e-24 / (30e-6 * FREF) ** 2 * (BAND[1] - BAND[0]))
    assert pump["pump"] == pytest.approx(expected, rel=1e-3)
    assert pump["ring"] < 1e-6 * pump["pump"]


def test_vctrl_noise_through_kvco():
    found = noise.estimate(sources(vctrl_white=1e-16), NO_LOOP)
    f0 = 600e6
    expected = math.sqrt((300e6) ** 2 * 1e-16 / (2 * math.pi * f0) ** 2 * (1 / BAND[0] - 1 / BAND[1]))
    assert found["v2i_bias"] == pytest.approx(expected, rel=1e-3)


def test_token_difference_seen_about_half_the_output_frequency():
    point = sources(token_white=1e-15, divide=5)
    frequency = numpy.array([1e6])
    found = noise.densities(point, NO_LOOP, frequency)["token"]
    f0, tau = 500e6, 1e-9
    expected = sum(1e-15 / ((2 * math.pi * f) ** 2 + tau ** -2) for f in (f0 / 2 - 1e6, f0 / 2 + 1e6)) / 4
    assert found[0] == pytest.approx(expected, rel=1e-9)
    even = noise.densities(dataclasses.replace(point, divide=6), HEAVY_LOOP, frequency)["token"]
    assert even[0] > noise.densities(dataclasses.replace(point, divide=6), NO_LOOP, frequency)["token"][0]


def test_resistor_noise_at_low_offsets():
    point = sources()
    expected = 4 * noise.BOLTZMANN * 300.15 * 7.3e3 * (60 / 62) ** 2
    assert noise.resistor_vctrl(point, numpy.array([1.0]))[0] == pytest.approx(expected, rel=1e-6)


def test_integrated_needs_the_whole_band():
    frequency = numpy.geomspace(1e5, 50e6, 50)
    with pytest.raises(FitError):
        noise.integrated(frequency, numpy.ones(50))


@pytest.mark.parametrize("change", [{"divide": 0}, {"icp_a": 0.0}, {"ring_white": -1.0}, {"kvco_hz_v": float("nan")},
                                    {"token_tau_s": "1n"}, {"divide": 6.0}, {"token_alternating": 1}])
def test_sources_refuse_garbled_inputs(change):
    with pytest.raises(FitError):
        sources(**change)


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_worst_lock_point_in_either_order(order):
    totals = {5: 4e-12, 6: 7e-12}
    divide, shares = noise.worst({n: {"total": totals[n]} for n in order})
    assert divide == 6 and shares["total"] == 7e-12
    with pytest.raises(FitError):
        noise.worst({})


def test_known_isf_and_noise_give_known_phase_noise():
    # A stage whose ISF is +-400 s/C (0.4 ps/fC) over half the cycle each and whose white noise is
    # 1e-22 A^2/Hz throughout: rate 9 x 400^2 x 1e-22, and at 1 MHz from 600 MHz
    # (2 pi 6e8)^2 x rate / (2 pi 1e6)^2 / 2.
    sensitivity = numpy.array([400.0, 400.0, -400.0, -400.0])
    white, _ = noise.cyclostationary(sensitivity, numpy.full(4, 1e-22), numpy.zeros(4))
    point = sources(ring_white=noise.STAGES * white)
    expected = 10 * math.log10(600 ** 2 * noise.STAGES * 400 ** 2 * 1e-22 / 2)
    assert float(noise.free_ring_dbc(point, 1e6)) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-105.86, abs=0.01)
    jitter = noise.estimate(point, NO_LOOP)["ring"]
    assert jitter == pytest.approx(math.sqrt(noise.STAGES * 1.6e-17 / (4 * math.pi ** 2) * (1e-4 - 2e-8)), rel=1e-3)
