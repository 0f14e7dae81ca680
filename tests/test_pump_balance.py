import numpy
import pytest

from phasering import waves
from phasering.benches import pump
from phasering.measure import MeasureError

SKEWS = numpy.concatenate(([-200], numpy.arange(-80, 81, 5), [200])) * 1e-12
CURRENT = 15e-6


def line(offset, current=CURRENT):
    return current * (SKEWS - offset)


# ZERO OF THE CHARGE CURVE

@pytest.mark.parametrize("offset", [-42e-12, -7.5e-12, 0.0, 12e-12, 63e-12])
def test_zero_skew_of_a_line(offset):
    assert pump.zero_skew(SKEWS, line(offset)) == pytest.approx(offset, abs=1e-16)


def test_zero_skew_uneven_slopes():
    charges = numpy.where(SKEWS > 0, 2 * CURRENT, CURRENT) * (SKEWS - 20e-12)
    assert pump.zero_skew(SKEWS, charges) == pytest.approx(20e-12, abs=1e-16)


def test_zero_skew_picks_the_farthest_crossing():
    charges = CURRENT * SKEWS
    charges[SKEWS == -10e-12] = 0.075e-15
    charges[SKEWS == 10e-12] = -0.15e-15
    assert pump.zero_skew(SKEWS, charges) == pytest.approx(12e-12, abs=1e-16)
    assert pump.zero_skew(-SKEWS[::-1], -charges[::-1]) == pytest.approx(-12e-12, abs=1e-16)


def test_zero_skew_swapped_sign_or_no_bracket_fails():
    with pytest.raises(MeasureError):
        pump.zero_skew(SKEWS, -line(0.0))
    with pytest.raises(MeasureError):
        pump.zero_skew(SKEWS, line(-300e-12))
    with pytest.raises(MeasureError):
        pump.zero_skew(SKEWS, line(0.0)[:-1])
    with pytest.raises(MeasureError):
        pump.zero_skew(SKEWS[::-1], line(0.0))
    with pytest.raises(MeasureError):
        pump.zero_skew(SKEWS, numpy.where(SKEWS == 0, numpy.nan, line(0.0)))


# SLOPE AND GAIN ERROR

def test_gain_error_of_a_line_is_the_current_error():
    assert pump.gain_error_pct(SKEWS, line(10e-12), CURRENT) == pytest.approx(0.0, abs=1e-9)
    assert pump.gain_error_pct(SKEWS, line(10e-12, 1.1 * CURRENT), CURRENT) == pytest.approx(10.0)
    assert pump.gain_error_pct(SKEWS, line(10e-12, 0.5 * CURRENT), CURRENT) == pytest.approx(50.0)


def test_slopes_stay_inside_the_range_and_on_one_side():
    at, slopes = pump.local_slopes(SKEWS, line(0.0))
    assert numpy.all(numpy.abs(at) >= 5e-12 - 1e-18)
    assert numpy.all(numpy.abs(at) <= 80e-12 + 1e-18)
    assert len(at) == 30
    assert slopes == pytest.approx(numpy.full(30, CURRENT))


def test_dead_zone_shows_as_a_large_gain_error():
    # Charge follows the skew only beyond 20 ps either way.
    dead = CURRENT * numpy.sign(SKEWS) * numpy.maximum(numpy.abs(SKEWS) - 20e-12, 0)
    assert pump.gain_error_pct(SKEWS, dead, CURRENT) == pytest.approx(100.0)


def test_slope_steeper_on_one_side():
    charges = numpy.where(SKEWS > 0, 1.3, 1.0) * CURRENT * SKEWS
    assert pump.gain_error_pct(SKEWS, charges, CURRENT) == pytest.approx(30.0)
    assert pump.gain_error_pct(-SKEWS[::-1], -charges[::-1], CURRENT) == pytest.approx(30.0)


def test_gain_error_bad_input_fails():
    with pytest.raises(MeasureError):
        pump.gain_error_pct(SKEWS, line(0.0), 0.0)
    with pytest.raises(MeasureError):
        pump.gain_error_pct(numpy.array([-200e-12, 200e-12]), numpy.array([-1e-15, 1e-15]), CURRENT)
    with pytest.raises(MeasureError):
        pump.gain_error_pct(SKEWS, line(0.0)[:-2], CURRENT)


# WORST OF THE CONTROL VOLTAGES

def test_worst_keeps_sign_in_both_orders():
    assert pump.worst([3e-12, -8e-12, 5e-12]) == -8e-12
    assert pump.worst([5e-12, -8e-12, 3e-12][::-1]) == -8e-12
    assert pump.worst([-3e-12, 9e-12]) == 9e-12
    assert pump.worst([9e-12, -3e-12]) == 9e-12


def test_worst_empty_or_garbled_fails():
    with pytest.raises(MeasureError):
        pump.worst([])
    with pytest.raises(MeasureError):
        pump.worst([1e-12, float("nan")])


# RUN FILES

def write_run(path, time, current, vdd=1.8, up=(0.2e-9, 0.45e-9), down=(0.2e-9, 0.5e-9)):
    upper = numpy.where((time > up[0]) & (time < up[1]), vdd, 0.0)
    lower = numpy.where((time > down[0]) & (time < down[1]), vdd, 0.0)
    rows = ["time i(vout_balance) v(up) v(dn)"]
    rows += [f"{t:.9e} {i:.9e} {u:.4f} {d:.4f}" for t, i, u, d in zip(time, current, upper, lower)]
    path.write_text("\n".join(rows) + "\n")


def test_period_charges_read_the_last_period(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "SKEWS", (-10e-12, 10e-12))
    last = pump.window()[1] - 0.5 / pump.FREF
    time = numpy.linspace(last - 6e-9, last + 5e-9, 11001)
    for index, amount in enumerate((-2e-15, 3e-15)):
        current = numpy.where((time > last) & (time < last + 0.5e-9), amount / 0.5e-9, 0.0)
        current += numpy.where(time < last - 5e-9, 1e-3, 0.0)
        write_run(tmp_path / f"balance_0_{index}.txt", time, current, up=(last, last + 0.25e-9), down=(last, last + 0.3e-9))
    charges, widths = pump.period_charges(tmp_path, 0, 1.8)
    assert charges == pytest.approx([-2e-15, 3e-15], abs=2e-17)
    assert widths[0] == pytest.approx([0.25e-9, 0.3e-9], abs=2e-12)


def test_period_charges_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "SKEWS", (-10e-12, 10e-12))
    with pytest.raises(waves.WaveError):
        pump.period_charges(tmp_path, 0, 1.8)
    last = pump.window()[1] - 0.5 / pump.FREF
    time = numpy.linspace(last - 6e-9, last + 5e-9, 1101)
    write_run(tmp_path / "balance_0_0.txt", time, numpy.zeros_like(time), up=(last, last + 0.25e-9), down=(last, last + 0.3e-9))
    (tmp_path / "balance_0_1.txt").write_text("time i(vout_balance) v(up) v(dn)\n1e-9 2e-6 0.1\n")
    with pytest.raises(waves.WaveError):
        pump.period_charges(tmp_path, 0, 1.8)


def test_period_charges_short_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "SKEWS", (0.0,))
    last = pump.window()[1] - 0.5 / pump.FREF
    time = numpy.linspace(last - 1e-9, last + 2e-9, 301)
    write_run(tmp_path / "balance_0_0.txt", time, numpy.zeros_like(time), up=(last, last + 0.25e-9), down=(last, last + 0.3e-9))
    with pytest.raises(MeasureError):
        pump.period_charges(tmp_path, 0, 1.8)


def test_pump_at_reads_both_currents(tmp_path):
    sweep = numpy.linspace(0.4, 1.3, 19)
    (tmp_path / "pump_up.txt").write_text("v-sweep i(vout_steer)\n" + "".join(f"{v:.4f} {15e-6 + 1e-6 * v:.6e}\n" for v in sweep))
    (tmp_path / "pump_down.txt").write_text("v-sweep i(vout_steer)\n" + "".join(f"{v:.4f} {-14e-6:.6e}\n" for v in sweep))
    up, down = pump.pump_at(tmp_path, 0.85)
    assert up == pytest.approx(15.85e-6)
    assert down == pytest.approx(14e-6)
    with pytest.raises(MeasureError):
        pump.pump_at(tmp_path, 1.5)
    (tmp_path / "pump_down.txt").write_text("v-sweep i(vout_steer)\n" + "".join(f"{v:.4f} {14e-6:.6e}\n" for v in sweep))
    with pytest.raises(MeasureError):
        pump.pump_at(tmp_path, 0.85)
    (tmp_path / "pump_up.txt").unlink()
    with pytest.raises(waves.WaveError):
        pump.pump_at(tmp_path, 0.85)


# BENCH SKEWS

def test_bench_skews_span_the_slope_range_on_both_sides():
    skews = numpy.array(pump.SKEWS)
    assert numpy.all(numpy.diff(skews) > 0)
    assert skews == pytest.approx(-skews[::-1], abs=1e-18)
    assert 0.0 in skews
    assert skews[0] == pytest.approx(-pump.SLOPE_RANGE[1]) and skews[-1] == pytest.approx(pump.SLOPE_RANGE[1])
    at, _ = pump.local_slopes(skews, CURRENT * skews)
    assert len(at) == len(skews) - 3
