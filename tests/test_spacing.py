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
