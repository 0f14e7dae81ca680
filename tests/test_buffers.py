import numpy
import pytest

from phasering import buffers
from phasering.measure import MeasureError
from phasering.waves import WaveError

PERIOD = 1.25e-9
SUPPLY = 1.8
EDGE = 40e-12
STOP = 40e-9
SAMPLE = 2e-12


def square(time, delay, high):
    """Rail-to-rail clock of PERIOD rising at delay, high for high seconds, with linear EDGE ramps."""
    phase = numpy.mod(time - delay + EDGE, PERIOD) - EDGE
    rising = numpy.clip(phase / EDGE + 0.5, 0, 1)
    falling = numpy.clip((phase - high) / EDGE + 0.5, 0, 1)
    return SUPPLY * (rising - falling)


def table(highs, delays=None):
    time = numpy.arange(0, STOP, SAMPLE)
    delays = delays if delays is not None else [k * PERIOD / 9 for k in range(9)]
    waves = {"time": time, "v(vdd_lane)": numpy.full_like(time, SUPPLY)}
    for k in range(9):
        waves[f"v(bus{k})"] = square(time, 3e-9 + delays[k], highs[k])
    return waves


def test_even_buffers_read_zero():
    figures = buffers.buffer_figures(table([PERIOD / 2] * 9))
    assert abs(figures["buffer_duty_error_ps"]) < 0.05
    assert figures["buffer_step_error_ps"] < 0.05


def test_long_high_time_reads_positive_and_short_negative():
    longer = buffers.buffer_figures(table([PERIOD / 2 + 20e-12] * 9))
    assert longer["buffer_duty_error_ps"] == pytest.approx(20, abs=0.1)
    shorter = buffers.buffer_figures(table([PERIOD / 2 - 10e-12] * 9))
    assert shorter["buffer_duty_error_ps"] == pytest.approx(-10, abs=0.1)


def test_worst_line_and_spread_in_either_order():
    highs = [PERIOD / 2] * 9
    highs[2], highs[6] = PERIOD / 2 + 6e-12, PERIOD / 2 - 12e-12
    figures = buffers.buffer_figures(table(highs))
    assert figures["buffer_duty_error_ps"] == pytest.approx(-12, abs=0.1)
    assert figures["buffer_duty_spread_ps"] == pytest.approx(18, abs=0.1)
    highs[2], highs[6] = highs[6], highs[2]
    assert buffers.buffer_figures(table(highs))["buffer_duty_error_ps"] == pytest.approx(-12, abs=0.1)
    assert buffers.worst([3.0, -5.0, 4.0]) == -5.0 and buffers.worst([-3.0, 5.0]) == 5.0


def test_late_line_gives_step_error():
    delays = [k * PERIOD / 9 for k in range(9)]
    delays[4] += 7e-12
    figures = buffers.buffer_figures(table([PERIOD / 2] * 9, delays))
    assert figures["buffer_step_error_ps"] == pytest.approx(7, abs=0.1)


def test_missing_and_garbled_waves_fail(tmp_path):
    waves = table([PERIOD / 2] * 9)
    del waves["v(bus3)"]
    with pytest.raises(WaveError):
        buffers.buffer_figures(waves)
    flat = table([PERIOD / 2] * 9)
    flat["v(bus5)"] = numpy.zeros_like(flat["time"])
    with pytest.raises(MeasureError):
        buffers.buffer_figures(flat)
    with pytest.raises(MeasureError):
        buffers.worst([])
    assert buffers.main([str(tmp_path / "absent.txt")]) == 1
    assert buffers.main([]) == 2
