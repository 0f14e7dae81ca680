import numpy
import pytest

from phasering import measure, spice, waves
from phasering.benches import inlock, lanes, loop, model, ringruns, spacing, spur

TARGET = 800e6


class LaterRun(Exception):
    pass


def ring_table(frequency, stop=20e-9, step=2e-12):
    time = numpy.arange(0, stop, step)
    value = 0.9 - 0.9 * numpy.cos(2 * numpy.pi * frequency * time)
    return numpy.column_stack([time, value])


def stub_runs(monkeypatch, tmp_path, probe):
    """spice.run that writes probe(folder) as the first run's waves and stops at the second run.
    probe returns a table, text for a garbled file, or None for a run that writes nothing."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []

    def run(folder, name, text, *args, **kwargs):
        calls.append(name)
        if len(calls) > 1:
            raise LaterRun(name)
        folder.mkdir(parents=True, exist_ok=True)
        found = probe(folder)
        for file, column in (("point0.txt", "v(q0)"), ("run.txt", "v(p0)")):
            if isinstance(found, str):
                (folder / file).write_text(found)
            elif found is not None:
                numpy.savetxt(folder / file, found, header=f"time {column}", comments="")
        return ""
    monkeypatch.setattr(spice, "run", run)
    return calls


# DECISION

@pytest.mark.parametrize("frequency, tolerance", [(783.9e6, 0.02), (745.6e6, 0.02), (614.7e6, 0.03), (775.9e6, 0.03)])
def test_probe_below_the_target_stops(frequency, tolerance):
    with pytest.raises(measure.MeasureError, match="does not reach 800 MHz"):
        ringruns.check_reach(frequency, TARGET, tolerance)


@pytest.mark.parametrize("frequency, tolerance", [(784.1e6, 0.02), (934.2e6, 0.02), (776.1e6, 0.03), (800e6, 0.0)])
def test_probe_within_reach_goes_on(frequency, tolerance):
    assert ringruns.check_reach(frequency, TARGET, tolerance) == frequency


def test_tolerance_is_a_fraction_of_the_target():
    # A factor of 2 in the tolerance or the target would move the limit to 768 or 1568 MHz.
    with pytest.raises(measure.MeasureError):
        ringruns.check_reach(780e6, TARGET, 0.02)
    assert ringruns.check_reach(790e6, TARGET, 0.02) == 790e6


@pytest.mark.parametrize("broken", [numpy.nan, numpy.inf, 0.0, -900e6])
def test_garbled_frequency_fails(broken):
    with pytest.raises(measure.MeasureError):
        ringruns.check_reach(broken, TARGET, 0.02)


# PROBE RUN

def test_reach_runs_band_0_at_the_top_of_the_range(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(spice, "run", lambda folder, name, text, *args, **kwargs: decks.append(text))
    monkeypatch.setattr(ringruns, "frequencies", lambda folder, count, vdd, periods: numpy.array([900e6]))
    assert ringruns.reach(tmp_path, "tt", 1.8, TARGET, 0.02) == 900e6
    assert len(decks) == 1
    assert "alter vctrl dc = 1.2\n" in decks[0]
    assert "alter vb0 dc = 0\n" in decks[0] and "alter vb1 dc = 0\n" in decks[0] and "alter vb2 dc = 0\n" in decks[0]
    assert f"tran 5p {ringruns.BAND_RUN:g} " in decks[0]


@pytest.mark.parametrize("frequency", [745.6e6, 934.2e6])
def test_reach_reads_the_probe_wave(monkeypatch, tmp_path, frequency):
    stub_runs(monkeypatch, tmp_path, lambda folder: ring_table(frequency))
    if frequency < TARGET:
        with pytest.raises(measure.MeasureError, match="745.6 MHz"):
            ringruns.reach(tmp_path, "tt", 1.8, TARGET, 0.02)
    else:
        assert ringruns.reach(tmp_path, "tt", 1.8, TARGET, 0.02) == pytest.approx(frequency, rel=1e-4)


@pytest.mark.parametrize("written", [None, "time v(q0)\n0 0.1\n1e-9 nan\n", "time v(q0)\n"])
def test_missing_or_garbled_probe_fails(monkeypatch, tmp_path, written):
    stub_runs(monkeypatch, tmp_path, lambda folder: written)
    with pytest.raises(waves.WaveError):
        ringruns.reach(tmp_path, "tt", 1.8, TARGET, 0.02)


def test_probe_that_does_not_ring_fails(monkeypatch, tmp_path):
    stub_runs(monkeypatch, tmp_path, lambda folder: numpy.column_stack([numpy.linspace(0, 20e-9, 2000), numpy.full(2000, 1.8)]))
    with pytest.raises(measure.MeasureError):
        ringruns.reach(tmp_path, "tt", 1.8, TARGET, 0.02)


# BENCHES

BENCHES = [
    (lanes, ["--corner", "tt"]),
    (loop, ["--corner", "tt"]),
    (inlock, ["--corner", "tt"]),
    (spacing, ["--corner", "tt", "--seed", "1"]),
    (spur, ["--corner", "tt"]),
    (model, ["--corner", "tt"]),
]


@pytest.mark.parametrize("bench, argv", BENCHES)
def test_slow_ring_stops_the_bench_after_one_run(monkeypatch, tmp_path, bench, argv):
    calls = stub_runs(monkeypatch, tmp_path, lambda folder: ring_table(745.6e6))
    with pytest.raises(measure.MeasureError, match="does not reach 800 MHz"):
        bench.main(argv)
    assert calls == ["probe"]


@pytest.mark.parametrize("bench, argv", BENCHES)
def test_fast_ring_goes_on_to_the_next_run(monkeypatch, tmp_path, bench, argv):
    calls = stub_runs(monkeypatch, tmp_path, lambda folder: ring_table(934.2e6))
    with pytest.raises(LaterRun):
        bench.main(argv)
    assert calls[0] == "probe" and len(calls) == 2


@pytest.mark.parametrize("bench, argv", BENCHES)
def test_missing_probe_stops_the_bench(monkeypatch, tmp_path, bench, argv):
    calls = stub_runs(monkeypatch, tmp_path, lambda folder: None)
    with pytest.raises(waves.WaveError):
        bench.main(argv)
    assert calls == ["probe"]
