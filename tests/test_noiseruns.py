"""Tests of the ISF run's pieces: kick source, its table and the instants along the cycle."""

import numpy
import pytest

from phasering import measure, waves
from phasering.benches import noiseruns
from phasering.plots import phase_noise


def pwl_points(line):
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return numpy.array(values[0::2]), numpy.array(values[1::2])


def test_kick_source_carries_the_charge_into_the_node():
    line = noiseruns.kick_source("p0", [1e-9, 3e-9], 2.7e-15)
    assert line.startswith("Ikick 0 p0 ")
    time, current = pwl_points(line)
    assert numpy.trapezoid(current, time) == pytest.approx(2 * 2.7e-15, rel=1e-4)
    assert current.max() > 0


def test_kick_times_spread_over_the_cycle():
    times = noiseruns.kick_times(1e-9, 20)
    phases = numpy.sort(numpy.mod(numpy.array(times) / 1e-9, 1.0))
    assert numpy.max(numpy.diff(numpy.append(phases, phases[0] + 1))) < 0.1


def test_read_kicked_drops_a_repeated_breakpoint(tmp_path):
    path = tmp_path / "isf.txt"
    path.write_text(" time v(p0)\n 0 0\n 1e-12 0.5\n 1e-12 0.6\n 2e-12 0.7\n")
    table = noiseruns.read_kicked(path)
    assert list(table["time"]) == [0, 1e-12, 2e-12]
    assert list(table["v(p0)"]) == [0, 0.6, 0.7]


@pytest.mark.parametrize("text", [" time v(p0)\n 0 0\n 2e-12 0.5\n 1e-12 0.6\n", " time v(p0)\n 0 0\n 1e-12 x\n 2e-12 1\n", ""])
def test_read_kicked_refuses_garbled_tables(tmp_path, text):
    path = tmp_path / "isf.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        noiseruns.read_kicked(path)


def test_cycle_instants_read_the_stage_inputs_before_the_first_kick():
    time = numpy.linspace(0, 10e-9, 1001)
    phases = [numpy.full_like(time, k / 10) for k in range(9)]
    phases[0] = time / 10e-9
    fractions, levels = noiseruns.cycle_instants(time, phases, numpy.array([1e-9, 2e-9, 3e-9, 4e-9]), 3.5e-9, 1e-9, count=4)
    assert fractions == pytest.approx([0.125, 0.375, 0.625, 0.875])
    assert [level[:2] for level in levels] == [(0.7, 0.2)] * 4
    assert levels[0][2] == pytest.approx(0.2125)
    with pytest.raises(measure.MeasureError):
        noiseruns.cycle_instants(time, phases, numpy.array([3e-9]), 3.5e-9, 1e-9)


def test_phase_noise_plot_needs_its_table(tmp_path, monkeypatch):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    monkeypatch.setattr("phasering.plots.PLOTS", tmp_path)
    table = tmp_path / "phase_noise_n6.csv"
    table.write_text("# estimate at N = 6\n# offset_hz,ring,total\n1e4,-80,-79\n1e6,-100,-99\n")
    phase_noise(pyplot, table, "a run")
    assert (tmp_path / "phase_noise.png").is_file()
    table.write_text("# estimate at N = 6\n# offset_hz,ring,total\n1e4,-80\n")
    with pytest.raises(ValueError):
        phase_noise(pyplot, table)
    with pytest.raises(FileNotFoundError):
        phase_noise(pyplot, tmp_path / "none.csv")
