"""Tests of the logic bench's runner, result reading and plant adapter, outside the simulator."""

import json
import sys
from pathlib import Path

import pytest

from phasering import logicbench
from phasering.benches import logic

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import plant_adapter  # noqa: E402
from plant_adapter import Lane, Reference  # noqa: E402

T = 1.25e-9  # lane period at 800 MHz


# RESULT FILES

def write_lines(path, entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    return path


def test_results_read_and_summarised(tmp_path):
    path = write_lines(tmp_path / "results.jsonl", [
        {"case": "cold", "check": "tt_n8_lock", "ok": True, "detail": ""},
        {"case": "cold", "check": "tt_n5_lock", "ok": False, "detail": "lock never"},
        {"case": "cold", "figure": "cold_lock_us", "value": 6.1},
        {"case": "cold", "done": True},
        {"case": "lor", "check": "tt_stop0_flag", "ok": True, "detail": ""},
    ])
    failed, figures, unfinished = logicbench.summarise(logicbench.read_results(path), ["cold", "lor"])
    assert [entry["check"] for entry in failed] == ["tt_n5_lock"]
    assert figures == {"cold_lock_us": 6.1}
    assert unfinished == ["lor"]


def test_case_with_no_lines_is_unfinished(tmp_path):
    path = write_lines(tmp_path / "results.jsonl", [{"case": "cold", "done": True}])
    assert logicbench.summarise(logicbench.read_results(path), ["cold", "jitter"])[2] == ["jitter"]


def test_missing_results_fail(tmp_path):
    with pytest.raises(logicbench.LogicError):
        logicbench.read_results(tmp_path / "results.jsonl")


@pytest.mark.parametrize("line", ['{"case": "cold", "check": "a", "ok": tr', '{"check": "a", "ok": true}', '[1, 2]',
                                  '{"case": "cold", "value": 3}'])
def test_garbled_results_fail(tmp_path, line):
    path = tmp_path / "results.jsonl"
    path.write_text('{"case": "cold", "done": true}\n' + line + "\n")
    with pytest.raises(logicbench.LogicError):
        logicbench.read_results(path)


# RUNNER AND BENCH ARGUMENTS

def test_runner_rejects_unknown_case(tmp_path):
    fit = tmp_path / "fit.json"
    fit.write_text("{}")
    with pytest.raises(logicbench.LogicError):
        logicbench.main(["--fit", str(fit), "--cases", "cold,warm"])


def test_runner_rejects_missing_fit(tmp_path):
    with pytest.raises(logicbench.LogicError):
        logicbench.main(["--fit", str(tmp_path / "none.json"), "--cases", "cold"])


def test_bench_rejects_unknown_case():
    with pytest.raises(logicbench.LogicError):
        logic.main(["--cases", "cold,reset"])


def test_simulation_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logicbench.LogicError, match="iverilog"):
        logicbench.simulate(tmp_path / "run", ["reset_outputs"])


# OUTPUT WORD AND REGISTERS

def test_decode_places_every_field():
    word = 0
    shift = plant_adapter.WORD_BITS
    values = {}
    for number, (name, width) in enumerate(plant_adapter.FIELDS):
        shift -= width
        values[name] = (number + 1) % (1 << width)
        word |= values[name] << shift
    assert plant_adapter.decode(word) == values


def test_decode_band_and_lane_enables():
    fields = plant_adapter.decode(0b101 << 23 | 0b0110 << 13)
    assert fields["band"] == 5
    assert fields["lane_en"] == 0b0110
    assert fields["lane_step"] == 0


@pytest.mark.parametrize("divide, word", [(5, 0b0001), (6, 0b0011), (8, 0b0111)])
def test_control_word(divide, word):
    assert plant_adapter.control_word(True, divide) == word


def test_control_word_override_and_bad_divide():
    assert plant_adapter.control_word(True, 8, override=6) == 0b1101111
    with pytest.raises(plant_adapter.AdapterError):
        plant_adapter.control_word(True, 9)


# REFERENCE

def test_reference_edges_on_the_grid():
    assert Reference().edges(20_000) == [(24_000, 0), (29_000, 1)]


@pytest.mark.parametrize("start, kept", [(29.5e-9, [(24_000, 0), (29_000, 1)]), (25e-9, [(24_000, 0)])])
def test_reference_stop_drops_edges(start, kept):
    reference = Reference()
    reference.stop(start, 1e-6, 1)
    assert reference.edges(20_000) == kept
    assert reference.edges(30_000) == []


def test_reference_last_rise_before_a_stop():
    reference = Reference()
    reference.stop(35e-9, 1e-6, 0)
    assert reference.last_rise_before(35e-9) == pytest.approx(29e-9)
    assert reference.last_rise_before(500e-9) == pytest.approx(29e-9)
    assert reference.last_rise_before(1.2e-6) == pytest.approx(1.199e-6)


# LANE SELECTOR MODEL

def run_lane(events, until):
    """Feed (time, en, step, dir) changes to a lane in time order, then move it on to until."""
    lane = Lane()
    state = {"en": (False, 0.0), "step": (0, 0.0), "dir": (1, 0.0)}
    for time, name, value in events:
        state[name] = (value, time)
        lane.update(time, state["en"][0], state["en"][1], state["step"][0], state["step"][1], state["dir"][0],
                    state["dir"][1], T)
    lane.update(until, state["en"][0], state["en"][1], state["step"][0], state["step"][1], state["dir"][0],
                state["dir"][1], T)
    return lane


def test_lane_moves_with_dir():
    lane = run_lane([(0.0, "en", True), (20e-9, "step", 1), (30e-9, "dir", 0), (40e-9, "step", 0)], 100e-9)
    assert [sign for _, sign in lane.moves] == [1, -1]
    assert lane.phase == 0 and lane.lost == 0 and lane.protocol_errors == 0


def test_lane_earlier_from_zero_wraps():
    lane = run_lane([(0.0, "en", True), (10e-9, "dir", 0), (20e-9, "step", 1)], 100e-9)
    assert lane.phase == 8


def test_lane_step_while_parked_is_lost():
    lane = run_lane([(20e-9, "step", 1)], 100e-9)
    assert lane.lost == 1 and lane.phase == 0
    early = run_lane([(0.0, "en", True), (1e-9, "step", 1)], 100e-9)
    assert early.lost == 1 and early.phase == 0


def test_lane_park_before_the_move_lands_loses_it():
    lane = run_lane([(0.0, "en", True), (20e-9, "step", 1), (20e-9 + T, "en", False)], 100e-9)
    assert lane.lost == 1 and lane.phase == 0


def test_lane_dir_changed_too_soon_is_a_protocol_error():
    lane = run_lane([(0.0, "en", True), (20e-9, "step", 1), (20e-9 + T, "dir", 0)], 100e-9)
    assert lane.protocol_errors == 1


def test_lane_close_moves_are_runts():
    close = run_lane([(0.0, "en", True), (20e-9, "step", 1), (20e-9 + T, "step", 0)], 100e-9)
    apart = run_lane([(0.0, "en", True), (20e-9, "step", 1), (20e-9 + 3 * T, "step", 0)], 100e-9)
    assert close.runts == 1 and apart.runts == 0
    assert close.phase == apart.phase == 2


# ONE CASE IN THE SIMULATOR

def test_reset_case_runs_from_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    entries = logicbench.simulate(Path("run"), ["reset_outputs"])
    failed, figures, unfinished = logicbench.summarise(entries, ["reset_outputs"])
    assert not failed and not unfinished
    assert figures["reset_unknowns"] == 0
