import numpy
import pytest

from phasering.benches import offset
from phasering.measure import MeasureError

PERIOD = 10e-9
VDD = 1.8
TIME = numpy.linspace(0, 12 * PERIOD, 120001)


def pulses(at, edge=100e-12, high=4.9e-9):
    wave = numpy.zeros_like(TIME)
    for crossing in at:
        rise = numpy.clip((TIME - crossing) / edge + 0.5, 0, 1)
        fall = numpy.clip((crossing + high - TIME) / edge + 0.5, 0, 1)
        wave = numpy.maximum(wave, numpy.minimum(rise, fall) * VDD)
    return wave


def loop(errors, slope=20e-6, static=-21e-12, first=5e-9):
    """Reference edges each period, fb edges errors away, and a filter whose C1 takes the charge
    slope * (error - static) just after each reference edge, and vctrl a ripple that returns each period."""
    ref_at = first + PERIOD * numpy.arange(len(errors))
    charges = slope * (numpy.array(errors) - static)
    zero = numpy.full_like(TIME, 0.9)
    for edge, charge in zip(ref_at, charges):
        zero += numpy.where(TIME > edge + 0.3e-9, charge / offset.C1, 0.0)
    vctrl = numpy.full_like(TIME, 0.8998) + 0.3e-3 * numpy.sin(2 * numpy.pi * TIME / PERIOD)
    return pulses(ref_at), pulses(ref_at + numpy.array(errors)), zero, vctrl, charges


# CHARGE PER CYCLE

def test_cycle_charges_of_a_known_loop():
    errors = [40e-12, 10e-12, -5e-12, -30e-12, -55e-12, -40e-12, -25e-12, -21e-12, -10e-12, 0.0, 5e-12]
    ref, fb, zero, vctrl, charges = loop(errors)
    found_errors, found_charges = offset.cycle_charges(TIME, ref, fb, zero, vctrl, VDD, PERIOD)
    assert found_errors == pytest.approx(errors, abs=0.05e-12)
    assert found_charges == pytest.approx(charges, abs=1e-19)


def test_cycle_charges_skip_cycles_before_start_and_the_last_open_one():
    errors = [30e-12, 20e-12, 10e-12, 0.0, -10e-12, -20e-12, -30e-12, -40e-12, -50e-12, -60e-12, -70e-12, -80e-12]
    ref, fb, zero, vctrl, _ = loop(errors)
    found_errors, _ = offset.cycle_charges(TIME, ref, fb, zero, vctrl, VDD, PERIOD, start=3 * PERIOD)
    assert found_errors == pytest.approx(errors[3:11], abs=0.05e-12)


def test_cycle_charges_garbled_input_fails():
    ref, fb, zero, vctrl, _ = loop([0.0, 10e-12, 20e-12])
    with pytest.raises(MeasureError):
        offset.cycle_charges(TIME, ref, fb, zero[:-1], vctrl, VDD, PERIOD)
    with pytest.raises(MeasureError):
        offset.cycle_charges(TIME, ref, numpy.zeros_like(TIME), zero, vctrl, VDD, PERIOD)
    with pytest.raises(MeasureError):
        offset.cycle_charges(TIME, ref, fb, numpy.where(TIME > 20e-9, numpy.nan, zero), vctrl, VDD, PERIOD)
    with pytest.raises(MeasureError):
        offset.cycle_charges(TIME[::-1], ref, fb, zero, vctrl, VDD, PERIOD)
    far = pulses([100e-9])
    with pytest.raises(MeasureError):
        offset.cycle_charges(TIME, ref, far, zero, vctrl, VDD, PERIOD)


# ZERO OF THE CHARGE

@pytest.mark.parametrize("static", [-21e-12, 0.0, 14e-12])
def test_zero_charge_error_of_a_line(static):
    errors = numpy.linspace(-70e-12, 40e-12, 12)
    found, slope = offset.zero_charge_error(errors, 20e-6 * (errors - static))
    assert found == pytest.approx(static, abs=1e-16)
    assert slope == pytest.approx(20e-6)


def test_zero_charge_error_in_either_order():
    errors = numpy.array([-60e-12, -45e-12, -30e-12, -25e-12, -18e-12])
    charges = 20e-6 * (errors + 21e-12)
    assert offset.zero_charge_error(errors, charges)[0] == pytest.approx(-21e-12, abs=1e-16)
    assert offset.zero_charge_error(errors[::-1], charges[::-1])[0] == pytest.approx(-21e-12, abs=1e-16)


def test_zero_charge_error_bad_input_fails():
    errors = numpy.linspace(-70e-12, 40e-12, 12)
    with pytest.raises(MeasureError):
        offset.zero_charge_error(errors, -20e-6 * errors)
    with pytest.raises(MeasureError):
        offset.zero_charge_error(numpy.full(5, -20e-12) + numpy.arange(5) * 1e-13, numpy.arange(5) * 1e-16)
    with pytest.raises(MeasureError):
        offset.zero_charge_error(errors, 20e-6 * errors[:-1])
    with pytest.raises(MeasureError):
        offset.zero_charge_error(errors[:2], 20e-6 * errors[:2])
    with pytest.raises(MeasureError):
        offset.zero_charge_error(numpy.where(errors > 0, numpy.nan, errors), 20e-6 * errors)
