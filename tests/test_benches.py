import ast
from pathlib import Path

import numpy
import pytest

from phasering import measure
from phasering.benches import drift, ring, ringruns


@pytest.mark.parametrize("at_vmid, band", [
    ([900e6, 820e6, 760e6, 700e6], 1),
    ([700e6, 760e6, 820e6, 900e6], 2),
    ([1000e6, 880e6, 727.3e6], 1),
])
def test_choose_band_nearest(at_vmid, band):
    assert ringruns.choose_band(numpy.array(at_vmid), 800e6) == band


def test_choose_band_tie_goes_to_faster_band():
    assert ringruns.choose_band(numpy.array([880e6, 800e6 ** 2 / 880e6]), 800e6) == 0
    assert ringruns.choose_band(numpy.array([600e6, 880e6, 800e6 ** 2 / 880e6]), 800e6) == 1


def test_clock_to_fb_delay():
    clock = numpy.arange(40) * 1.25e-9
    divided = clock[4::8] + 250e-12
    assert ringruns.clock_to_fb(clock, divided, 8) == pytest.approx(250e-12)


def test_clock_to_fb_wrong_count_raises():
    clock = numpy.arange(40) * 1.25e-9
    with pytest.raises(measure.MeasureError):
        ringruns.clock_to_fb(clock, clock[4::7] + 250e-12, 8)


def test_secant_meets_target_on_a_line():
    points = [(0.8, 780e6, 6.0e-9), (0.9, 820e6, 5.8e-9)]
    vctrl, first = ringruns.secant(points, 800e6)
    assert vctrl == pytest.approx(0.85)
    assert first == pytest.approx(5.9e-9)
    assert ringruns.secant(points[::-1], 800e6) == pytest.approx((vctrl, first))


# SHORT RUNS

def ring_wave(period, stop, change=None, step=2e-12):
    """Phase 0 of a ring at one period, or changing to a second period at time change[0]."""
    time = numpy.arange(0, stop, step)
    cycles = time / period
    if change is not None:
        when, later = change
        cycles = numpy.where(time < when, cycles, when / period + (time - when) / later)
    return time, 0.9 - 0.9 * numpy.cos(2 * numpy.pi * cycles)


def test_settled_frequency_reads_the_last_periods():
    time, value = ring_wave(1.25e-9, 20e-9)
    assert ringruns.settled_frequency(time, value, 0.9, 2, 12e-9) == pytest.approx(800e6, rel=1e-4)
    time, value = ring_wave(1.25e-9, 20e-9, (10e-9, 0.625e-9))
    assert ringruns.settled_frequency(time, value, 0.9, 2, 12e-9) == pytest.approx(1.6e9, rel=1e-4)


def test_settled_frequency_refuses_periods_before_settling():
    time, value = ring_wave(4e-9, 20e-9)
    with pytest.raises(measure.MeasureError, match="before the ring settles"):
        ringruns.settled_frequency(time, value, 0.9, 2, 12e-9)
    assert ringruns.settled_frequency(time, value, 0.9, 2, 8e-9) == pytest.approx(250e6, rel=1e-3)


def test_settled_frequency_garbled_wave_raises():
    time, value = ring_wave(1.25e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        ringruns.settled_frequency(time, numpy.zeros_like(time), 0.9, 2, 12e-9)
    with pytest.raises(measure.MeasureError):
        ringruns.settled_frequency(time[::-1], value, 0.9, 2, 12e-9)


def test_ring_deck_runs_each_point_for_its_own_length():
    text = ringruns.ring_deck("tt", [(0, 0.5), (7, 1.2)], runs=[26e-9, 20e-9])
    assert [line for line in text.split("\n") if line.startswith("tran")] == ["tran 5p 2.6e-08 0 14p", "tran 5p 2e-08 0 14p"]
    assert ringruns.ring_deck("tt", [(0, 0.5), (7, 1.2)], run=24e-9) == ringruns.ring_deck("tt", [(0, 0.5), (7, 1.2)], runs=[24e-9] * 2)
    with pytest.raises(ValueError):
        ringruns.ring_deck("tt", [(0, 0.5), (7, 1.2)], runs=[26e-9])


@pytest.mark.parametrize("target, low, high, expected", [
    (500e6, 400e6, 800e6, 0.25),
    (800e6, 400e6, 1000e6, 0.25),
    (500e6, 550e6, 900e6, 500 / 550 - 1),
    (800e6, 400e6, 700e6, 700 / 800 - 1),
])
def test_held(target, low, high, expected):
    assert drift.held(target, low, high) == pytest.approx(expected)


def test_held_garbled_range_raises():
    with pytest.raises(measure.MeasureError):
        drift.held(500e6, 800e6, 400e6)


def test_band_spread_picks_worst_span_and_step():
    freq = [[600, 800, 1200], [500, 700, 1000], [450, 560, 700]]
    assert ring.band_spread(freq, 1) == pytest.approx((700 / 450, 700 / 560))
    assert ring.band_spread(freq[::-1], 1)[0] == pytest.approx(700 / 450)


def test_band_spread_garbled_raises():
    with pytest.raises(measure.MeasureError):
        ring.band_spread([[600, 800, 1200]], 1)
    with pytest.raises(measure.MeasureError):
        ring.band_spread([[600, 800, 1200], [0, 700, 1000]], 1)


def test_band_spread_step_worst_first_pair():
    freq = [[600, 900, 1200], [500, 700, 1000], [450, 620, 900]]
    assert ring.band_spread(freq, 1)[1] == pytest.approx(900 / 700)


def test_kick_comes_after_ten_periods_at_the_bottom_of_the_range():
    assert ring.kick_time(800e6) == 15
    assert ring.kick_time(500e6) == 20
    assert ring.kick_time(400e6) == 25


# BENCH IMPORTS

BENCHES = Path(__file__).resolve().parents[1] / "phasering" / "benches"


def syntax(path):
    return ast.parse(path.read_text(), filename=str(path))


def bench_scripts():
    """Modules run as python -m phasering.benches.X, told apart by a main() at the top level."""
    return {path.stem for path in BENCHES.glob("*.py")
            if any(isinstance(node, ast.FunctionDef) and node.name == "main" for node in syntax(path).body)}


def imported_benches(path):
    """Names of the modules under phasering.benches that a file imports, wherever the import stands."""
    package = ["phasering", "benches"]
    found = set()
    for node in ast.walk(syntax(path)):
        if isinstance(node, ast.Import):
            targets = [(alias.name.split("."), None) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = package[:len(package) - node.level + 1] if node.level else []
            targets = [(base + (node.module.split(".") if node.module else []), [alias.name for alias in node.names])]
        else:
            continue
        for parts, names in targets:
            if parts[:2] != package:
                continue
            if len(parts) > 2:
                found.add(parts[2])
            elif names:
                found.update(names)
    return found


def test_bench_scripts_are_found():
    assert {"loop", "inlock", "whole_loop", "model", "spacing", "sensitivity"} <= bench_scripts()
    assert not {"parts", "ringruns", "blocks", "whole", "noiseruns"} & bench_scripts()


@pytest.mark.parametrize("path", sorted(BENCHES.glob("*.py")), ids=lambda path: path.stem)
def test_no_module_imports_a_bench_script(path):
    assert not imported_benches(path) & bench_scripts()


def test_imported_benches_reads_every_form(tmp_path):
    path = tmp_path / "sample.py"
    path.write_text("from . import parts, loop\nfrom .inlock import timing\nimport phasering.benches.drift\n"
                    "from phasering.benches import lanes\nfrom ..benches.model import step_deck\nfrom .. import spice\n")
    assert imported_benches(path) == {"parts", "loop", "inlock", "drift", "lanes", "model"}
