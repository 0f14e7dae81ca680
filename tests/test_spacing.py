import numpy
import pytest

from phasering import corners, measure
from phasering.benches import ringruns, spacing


def bands(*mhz):
    return lambda band: mhz[band] * 1e6


# BAND SEARCH

def test_search_band_finds_the_band_of_the_target():
    band, seen = ringruns.search_band(bands(1400, 1200, 1000, 800, 650, 520, 430, 360))
    assert band == 3
    assert len(seen) <= 4


def test_search_band_takes_the_nearer_of_two():
    band, _ = ringruns.search_band(bands(1400, 1200, 1000, 900, 780, 520, 430, 360))
    assert band == 4
    band, _ = ringruns.search_band(bands(1400, 1200, 1000, 820, 700, 520, 430, 360))
    assert band == 3


def test_search_band_tie_goes_to_the_faster_band():
    band, seen = ringruns.search_band(bands(2400, 2000, 1800, 1600, 400, 350, 300, 250))
    assert band == 3 and 4 in seen


def test_search_band_out_of_reach_gives_an_end_band():
    assert ringruns.search_band(bands(700, 600, 500, 450, 400, 350, 300, 250))[0] == 0
    assert ringruns.search_band(bands(2400, 2200, 2000, 1800, 1600, 1400, 1200, 1000))[0] == 7


# MISMATCH HEADER

def test_hand_header_turns_the_mismatch_switch_on(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = ringruns.mismatch_header("tt", 7)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_MM_SWITCH=0" not in text
    assert ".option seed=7\n" in text and ".option seed=1\n" not in text


def test_hand_header_without_sample_has_no_mismatch(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = ringruns.mismatch_header("tt", None)
    assert ".param MC_MM_SWITCH=0" in text and ".param MC_MM_SWITCH=1" not in text


def test_hand_header_matches_the_kit_mismatch_section(monkeypatch):
    # signoff draws a sample from the kit's tt_mm section, so the hand path must load the same cards.
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    kit = [line for line in corners._section(corners.LIBRARY, "tt_mm") if line.strip()]
    hand = [line for line in ringruns.mismatch_header("tt", 3).split("\n") if line.strip()]
    assert hand[:len(kit)] == kit


def test_hand_header_without_a_switch_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(corners, "header", lambda name: ".include models\n.option seed=1\n")
    with pytest.raises(corners.CornerError):
        ringruns.mismatch_header("tt", 2)


def test_signoff_header_is_left_alone(monkeypatch, tmp_path):
    given = tmp_path / "header.spice"
    given.write_text(".param MC_MM_SWITCH=1\n.option seed=20\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert ringruns.mismatch_header("tt", 20) == f'.include "{given}"\n'


# SIGNOFF SEED

@pytest.mark.parametrize("given, expected", [("12", 12), (" 3 ", 3), ("", None)])
def test_seed_from_signoff(monkeypatch, given, expected):
    monkeypatch.setenv("SIGNOFF_SEED", given)
    assert spacing.seed() == expected


def test_garbled_seed_raises(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "sample")
    with pytest.raises(ValueError):
        spacing.seed()


@pytest.mark.parametrize("broken", [numpy.nan, 0.0, -800e6])
def test_search_band_garbled_frequency_raises(broken):
    with pytest.raises(measure.MeasureError):
        ringruns.search_band(lambda band: broken if band == 3 else 900e6)


# BAND AND FIRST GUESS FROM SHORT RUNS

def test_search_band_takes_its_target():
    measured = bands(1400, 1200, 1000, 800, 650, 520, 430, 360)
    assert ringruns.search_band(measured, 500e6)[0] == 5
    assert ringruns.search_band(measured, 1200e6)[0] == 1


def test_band_and_guess_runs_only_the_probed_bands(monkeypatch, tmp_path):
    table = [1400, 1200, 1000, 780, 650, 520, 430, 360]
    calls = []

    def probe(folder, corner, band, vctrl, vdd):
        calls.append((band, round(vctrl, 4)))
        return (table[band] + 200 * (vctrl - 0.85)) * 1e6

    monkeypatch.setattr(ringruns, "band_probe", probe)
    band, guess = ringruns.band_and_guess(tmp_path, "tt", 0.85, 1.8)
    assert band == 3
    assert guess == pytest.approx(0.95)
    assert len(calls) <= 5 and (3, 0.95) in calls


def test_band_and_guess_steps_down_from_a_fast_band(monkeypatch, tmp_path):
    table = [2000, 1800, 1600, 1400, 1200, 1000, 900, 830]
    monkeypatch.setattr(ringruns, "band_probe", lambda folder, corner, band, vctrl, vdd: (table[band] + 300 * (vctrl - 0.8)) * 1e6)
    band, guess = ringruns.band_and_guess(tmp_path, "tt", 0.8, 1.8)
    assert band == 7
    assert guess == pytest.approx(0.7)


def test_band_and_guess_fails_where_vctrl_does_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(ringruns, "band_probe", lambda folder, corner, band, vctrl, vdd: 700e6)
    with pytest.raises(measure.MeasureError):
        ringruns.band_and_guess(tmp_path, "tt", 0.85, 1.8)


def test_operating_point_gives_band_and_vctrl(monkeypatch, tmp_path):
    # The spacing bench unpacks two values; a third would stop every sample run.
    table = [1400, 1200, 1000, 780, 650, 520, 430, 360]
    monkeypatch.setattr(ringruns, "spacing_probe",
                        lambda folder, corner, sample, band, vctrl, vdd: (table[band] + 1000 * (vctrl - 0.85)) * 1e6)
    point = ringruns.operating_point(tmp_path, "tt", 3, 1.8)
    assert len(point) == 2
    assert point[0] == 3 and point[1] == pytest.approx(0.87, abs=1e-6)


def test_operating_point_holds_vctrl_to_its_range(monkeypatch, tmp_path):
    monkeypatch.setattr(ringruns, "spacing_probe",
                        lambda folder, corner, sample, band, vctrl, vdd: (354 - 10 * band + 360 * (vctrl - 0.85)) * 1e6)
    assert ringruns.operating_point(tmp_path, "tt", None, 1.8) == (0, 1.3)


# STEP RUN LINE

def test_window_frequency_takes_an_even_number_of_periods():
    # Two rising tokens: odd edges 20 ps late. An odd count of periods would read 2% off.
    edges = numpy.arange(12) * 1.25e-9 + numpy.where(numpy.arange(12) % 2, 20e-12, 0.0)
    assert ringruns.window_frequency(edges) == pytest.approx(800e6, rel=1e-9)
    assert ringruns.window_frequency(edges[1:]) == pytest.approx(800e6, rel=1e-9)


def test_window_frequency_garbled_edges_raise():
    with pytest.raises(measure.MeasureError):
        ringruns.window_frequency([1e-9, 2e-9, 3e-9])
    with pytest.raises(measure.MeasureError):
        ringruns.window_frequency(numpy.arange(9)[::-1] * 1e-9)


def step_wave(tmp_path, before, after, lag=2e-9):
    """q0 of a ring whose frequency moves from before to after at STEP_AT with a first-order lag."""
    time = numpy.arange(0, ringruns.STEP_RUN, 2e-12)
    late = numpy.maximum(time - ringruns.STEP_AT, 0)
    rate = numpy.where(time < ringruns.STEP_AT, before, after - (after - before) * numpy.exp(-late / lag))
    phase = numpy.cumsum(rate) * 2e-12
    value = 0.9 - 0.9 * numpy.cos(2 * numpy.pi * phase)
    numpy.savetxt(tmp_path / "step.txt", numpy.column_stack([time, value]), header="time v(q0)", comments="")


def test_step_line_reads_frequency_and_gain(tmp_path):
    step_wave(tmp_path, 780e6, 840e6)
    frequency, gain = ringruns.step_line(tmp_path, 1.8, 0.8)
    assert frequency == pytest.approx(780e6, rel=1e-4)
    assert gain == pytest.approx(60e6 / ringruns.STEP_SIZE, rel=2e-3)


def test_step_line_gain_keeps_its_sign(tmp_path):
    step_wave(tmp_path, 840e6, 780e6)
    assert ringruns.step_line(tmp_path, 1.8, 0.8)[1] == pytest.approx(-60e6 / ringruns.STEP_SIZE, rel=2e-3)


def test_step_line_missing_file_raises(tmp_path):
    with pytest.raises(Exception):
        ringruns.step_line(tmp_path, 1.8, 0.8)


# EARLY STOP AT THE TOP OF THE CONTROL RANGE

class LongRun(Exception):
    pass


def stub_spacing(monkeypatch, tmp_path, vctrl, probed):
    from phasering import measure, spice
    from phasering.benches import ringruns, spacing
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ringruns, "operating_point", lambda folder, corner, sample, vdd: (0, vctrl))
    # The reach probe at band 0, 1.2 V passes, so only the secant step's probe can stop the bench.
    monkeypatch.setattr(ringruns, "spacing_probe",
                        lambda folder, corner, sample, band, level, vdd: 900e6 if (band, level) == (0, 1.2) else probed)

    def long_run(*args, **kwargs):
        raise LongRun()
    monkeypatch.setattr(spice, "run", long_run)
    return spacing, measure


@pytest.mark.parametrize("vctrl, probed", [(1.3, 756.4e6), (1.2484, 756.4e6), (1.3, 400e6)])
def test_ring_too_slow_above_the_range_stops_before_the_long_run(monkeypatch, tmp_path, vctrl, probed):
    spacing, measure = stub_spacing(monkeypatch, tmp_path, vctrl, probed)
    with pytest.raises(measure.MeasureError, match="above the top of the control range"):
        spacing.main(["--corner", "tt", "--seed", "1"])


@pytest.mark.parametrize("vctrl, probed", [(1.3, 790e6), (1.25, 830e6), (1.2, 700e6), (0.87, 700e6)])
def test_ring_within_reach_goes_on_to_the_long_run(monkeypatch, tmp_path, vctrl, probed):
    spacing, _ = stub_spacing(monkeypatch, tmp_path, vctrl, probed)
    with pytest.raises(LongRun):
        spacing.main(["--corner", "tt", "--seed", "1"])
