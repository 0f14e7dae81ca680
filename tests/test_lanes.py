"""Tests of the lane figures on synthetic waveforms, and of the lanes bench timing, band search and vctrl steps."""

import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from phasering import lanes
from phasering.benches import lanes as bench
from phasering.benches import ringruns
from phasering.measure import MeasureError
from phasering.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]

# BENCH TIMING
PERIOD = 1.25e-9
STEP = PERIOD / 9
SUPPLY = 1.8
EDGE = 40e-12
SAMPLE = PERIOD / 100
DELAY = 180e-12  # selector delay from tap to lane
HIGH = 0.53  # lane high time in periods, off T/2 so that high and low times differ
T_BUS = 2 * PERIOD
T_RST = 4 * PERIOD
T_EN = 8 * PERIOD
T_STEP = 20 * PERIOD
SPACING = 8.3 * PERIOD
T_DIR = T_STEP + 8.5 * SPACING
T_PARK = T_STEP + 18 * SPACING + 3 * PERIOD
T_RESTART = T_PARK + 15.3 * PERIOD
T_STOP = T_RESTART + 15 * PERIOD
TOGGLES = T_STEP + SPACING * numpy.arange(18)
CLEAN_MIN = 1 - HIGH - 1 / 9  # a low time shortened by a move to the earlier phase


def ramp(time, edges, first=0.0):
    """Rail-to-rail waveform with linear edges of EDGE centred on each (time, level) of edges."""
    points, levels, level = [time[0]], [first], first
    for when, new in sorted(edges):
        points += [when - EDGE / 2, when + EDGE / 2]
        levels += [level, new]
        level = new
    points.append(time[-1])
    levels.append(level)
    return numpy.interp(time, points, levels)


def lane_edges(start=0, wrong_direction=None, missing=None, extra=None, dropped=None,
               short_high_after=None, short_high=0.3, stops_after=2):
    """Lane rising and falling edges of a selector that follows the bench, with the faults asked."""
    moves = {}
    for index, toggle in enumerate(TOGGLES):
        later = toggle < T_DIR
        change = 1 if later else -1
        if index == wrong_direction:
            change = -change
        if index == missing:
            change = 0
        moves[index] = change

    rises, falls = [], []
    tap, pending, done, skip_next = start, [], set(), None
    cycles = int(T_STOP / PERIOD) + 1
    for cycle in range(cycles):
        base = T_BUS + cycle * PERIOD
        for index, toggle in enumerate(TOGGLES):
            if index not in done and base + tap * STEP + DELAY > toggle + 3 * PERIOD:
                done.add(index)
                pending.append(moves[index])
                if index == extra:
                    pending.append(moves[index])
                if index == dropped:
                    skip_next = cycle + 3
        if pending:
            tap += pending.pop(0)
        rise = base + tap * STEP + DELAY
        running = (T_EN + 2 * PERIOD < rise < T_PARK + stops_after * PERIOD) or rise > T_RESTART + 2 * PERIOD
        if not running or cycle == skip_next or rise + PERIOD > T_STOP:
            continue
        high = HIGH
        if short_high_after is not None and rise > short_high_after and not any(
                r > short_high_after for r in rises):
            high = short_high
        rises.append(rise)
        falls.append(rise + high * PERIOD)
    return rises, falls


def lane_run(start=0, enable=None, runt_at=None, extra_pulse_at=None, held_high=None, drift=0.0, **faults):
    """Vectors of one synthetic selector bench run. drift stretches time so that the period grows
    smoothly by a share of 2 drift over the run, as a ring does while its tokens settle."""
    time = numpy.arange(0, T_STOP, SAMPLE)
    waves = {"time": time, "v(vdd_lane)": numpy.full_like(time, SUPPLY)}

    rises, falls = lane_edges(start=start, **faults)
    edges = [(t, SUPPLY) for t in rises] + [(t, 0.0) for t in falls]
    if extra_pulse_at is not None:
        edges += [(extra_pulse_at, SUPPLY), (extra_pulse_at + PERIOD / 2, 0.0)]
    out = ramp(time, edges)
    if held_high is not None:
        out = numpy.maximum(out, ramp(time, [(held_high[0], SUPPLY), (held_high[1], 0.0)]))
    if runt_at is not None:
        out += numpy.interp(time, [runt_at - 60e-12, runt_at, runt_at + 60e-12], [0, 0.35 * SUPPLY, 0])
    waves["v(out)"] = out

    waves["v(rst)"] = ramp(time, [(T_RST, 0.0)], first=SUPPLY)
    waves["v(en)"] = ramp(time, [(T_EN, SUPPLY), (T_PARK, 0.0), (T_RESTART, SUPPLY)])
    waves["v(dir)"] = ramp(time, [(T_DIR, 0.0)], first=SUPPLY)
    waves["v(step)"] = ramp(time, [(t, SUPPLY * ((k + 1) % 2)) for k, t in enumerate(TOGGLES)])
    for k in range(9):
        bus = []
        for cycle in range(int(T_STOP / PERIOD) + 1):
            rise = T_BUS + cycle * PERIOD + k * STEP
            bus += [(rise, SUPPLY), (rise + PERIOD / 2, 0.0)]
        waves[f"v(bus{k})"] = ramp(time, [edge for edge in bus if edge[0] < T_STOP - EDGE])
    on = {start} if enable is None else set(enable)
    for k in range(9):
        waves[f"v(xlane.enable{k})"] = numpy.full_like(time, SUPPLY if k in on else 0.0)
    if drift:
        stretched = time * (1 - drift * time / T_STOP)
        waves = {name: vector if name == "time" else numpy.interp(stretched, time, vector) for name, vector in waves.items()}
    return waves


def low_time_middle(after):
    """Middle of the first lane low time that starts after the time given."""
    rises, falls = lane_edges()
    fall = next(t for t in falls if t > after)
    rise = next(t for t in rises if t > fall)
    return (fall + rise) / 2


def write_wrdata(path, waves, names=lanes.COLUMNS):
    table = numpy.column_stack([waves[name] for name in names])
    header = " ".join(names)
    numpy.savetxt(path, table, fmt="%.9e", header=header, comments="")


@pytest.fixture(scope="module")
def clean():
    return lanes.lane_figures(lane_run())


# CLEAN RUN

def test_clean_run_has_no_bad_move(clean):
    assert clean["bad_moves"] == 0
    assert clean["start_phase"] == 0
    assert clean["park_edges"] == 0


def test_clean_run_shortest_pulse(clean):
    # 0.359 T, where a factor of 2 gives 0.18 or 0.72 T and the high time instead gives 0.53 T
    assert clean["min_pulse_t"] == pytest.approx(CLEAN_MIN, abs=2e-3)


def test_figures_print_as_name_and_value(clean):
    assert lanes.format_figures(clean) == [
        f"min_pulse_t = {clean['min_pulse_t']:.4f}", "bad_moves = 0", "start_phase = 0", "park_edges = 0"]


# MOVE FAULTS

@pytest.mark.parametrize("fault", [
    pytest.param({"wrong_direction": 2}, id="wrong direction later"),
    pytest.param({"wrong_direction": 13}, id="wrong direction earlier"),
    pytest.param({"missing": 4}, id="missing move"),
    pytest.param({"extra": 11}, id="extra move"),
    pytest.param({"dropped": 6}, id="dropped clock"),
])
def test_move_fault_is_counted(fault):
    figures = lanes.lane_figures(lane_run(**fault))

    assert figures["bad_moves"] == 1
    assert figures["start_phase"] == 0
    assert figures["park_edges"] == 0


def test_runt_is_counted():
    runt = low_time_middle(TOGGLES[7] + 6 * PERIOD)
    figures = lanes.lane_figures(lane_run(runt_at=runt))

    assert figures["bad_moves"] == 1
    assert figures["min_pulse_t"] == 0


def test_runt_finder_ignores_full_edges():
    time = numpy.arange(0, 20e-9, SAMPLE)
    value = ramp(time, [(2e-9, SUPPLY), (4e-9, 0.0), (6e-9, SUPPLY)])
    value += numpy.interp(time, [10e-9, 10.1e-9, 10.2e-9], [0, -0.4 * SUPPLY, 0])

    assert lanes.runt_times(time, value, SUPPLY) == pytest.approx([10e-9], abs=0.1e-9)


# START AND PARK

def test_wrong_start_phase_is_reported():
    figures = lanes.lane_figures(lane_run(start=3))

    assert figures["start_phase"] == 3
    assert figures["bad_moves"] == 0


def test_start_on_two_taps_is_reported():
    assert lanes.lane_figures(lane_run(enable=[0, 4]))["start_phase"] == -1


@pytest.mark.parametrize("when", [
    pytest.param(T_RST + 1.5 * PERIOD, id="after reset"),
    pytest.param(T_PARK + 8 * PERIOD, id="after en falls"),
])
def test_pulse_while_parked_is_counted(when):
    figures = lanes.lane_figures(lane_run(extra_pulse_at=when))

    assert figures["park_edges"] == 1
    assert figures["bad_moves"] == 0


def test_lane_held_high_when_parked_is_counted():
    figures = lanes.lane_figures(lane_run(held_high=(T_PARK, T_RESTART + PERIOD)))

    assert figures["park_edges"] == 1


def test_lane_that_parks_within_the_synchroniser_bound_passes():
    # last rise 3.4 periods after en falls, so the last fall comes before SYNC_PERIODS
    figures = lanes.lane_figures(lane_run(stops_after=3.4))

    assert figures["park_edges"] == 0
    assert figures["bad_moves"] == 0


@pytest.mark.parametrize("stops_after", [lanes.SYNC_PERIODS + 0.9, lanes.SYNC_PERIODS + 1.9])
def test_lane_that_parks_late_is_counted(stops_after):
    figures = lanes.lane_figures(lane_run(stops_after=stops_after))

    assert figures["park_edges"] >= 1
    assert figures["bad_moves"] == 0


def test_runt_while_parked_is_counted():
    assert lanes.lane_figures(lane_run(runt_at=T_PARK + 9 * PERIOD))["park_edges"] == 1


# WORST PULSE

@pytest.mark.parametrize("after", [
    pytest.param(T_EN, id="early"),
    pytest.param(T_RESTART, id="late"),
])
def test_short_pulse_is_the_worst(after):
    figures = lanes.lane_figures(lane_run(short_high_after=after, short_high=0.3))

    assert figures["min_pulse_t"] == pytest.approx(0.3, abs=2e-3)


# RING DRIFT

@pytest.mark.parametrize("drift", [0.02, -0.02])
def test_drifting_ring_is_not_a_bad_move(drift):
    # A 4% change of period over about 190 cycles would put the taps several steps off on one time base.
    figures = lanes.lane_figures(lane_run(drift=drift))

    assert figures["bad_moves"] == 0
    assert figures["start_phase"] == 0
    assert figures["park_edges"] == 0
    assert figures["min_pulse_t"] == pytest.approx(CLEAN_MIN, abs=4e-3)


def test_tap_positions_follow_the_local_cycle():
    # periods 1, 1.2 and 1.5, the lane 0.9 steps after its tap, the last edge past the last cycle
    bus = numpy.array([0.0, 1.0, 2.2, 3.7])
    rises = numpy.array([0.1, 1 + 1.2 * 3.9 / 9, 2.2 + 1.5 * 8.9 / 9, 3.7 + 1.5 * 1.3 / 9])
    taps, distance = lanes.tap_positions(rises, bus, 0.1, 0)

    assert list(taps) == [0, 3, 8, 0]
    assert distance == pytest.approx([0, 0, 0, 0.4], abs=1e-9)


def test_tap_positions_before_the_first_bus_edge():
    bus = numpy.array([1.0, 2.0, 3.0])
    taps, distance = lanes.tap_positions(numpy.array([1 - 1.2 / 9, 1.5]), bus, 1.5, 4)

    assert list(taps) == [7, 4]
    assert distance == pytest.approx([0.3, 0], abs=1e-9)


def test_local_period_of_each_time():
    bus = numpy.array([0.0, 1.0, 3.0, 6.0])
    period, cycle = lanes.local_period(bus, numpy.array([-0.5, 0.5, 1.0, 4.0, 7.0]))

    assert list(period) == [1, 1, 2, 3, 3]
    assert list(cycle) == [0, 0, 1, 2, 2]


# WORST OF TWO RUNS

FAST = {"min_pulse_t": 0.38, "bad_moves": 0, "start_phase": 0, "park_edges": 2}
SLOW = {"min_pulse_t": 0.36, "bad_moves": 3, "start_phase": -1, "park_edges": 0}


@pytest.mark.parametrize("runs", [[FAST, SLOW], [SLOW, FAST]], ids=["fast first", "slow first"])
def test_worst_figures_in_both_orders(runs):
    assert lanes.worst_figures(runs) == {"min_pulse_t": 0.36, "bad_moves": 3, "start_phase": -1, "park_edges": 2}


@pytest.mark.parametrize("phases, worst", [([0, 3], 3), ([3, 0], 3), ([0, 0], 0), ([-1, 0], -1)])
def test_worst_start_phase_is_farthest_from_zero(phases, worst):
    runs = [dict(FAST, start_phase=phase) for phase in phases]
    assert lanes.worst_figures(runs)["start_phase"] == worst


def test_worst_of_no_run_raises():
    with pytest.raises(MeasureError):
        lanes.worst_figures([])


def test_worst_of_a_run_without_its_figures_raises():
    with pytest.raises(MeasureError, match="park_edges"):
        lanes.worst_figures([FAST, {name: value for name, value in SLOW.items() if name != "park_edges"}])


# INPUT FAULTS

def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveError):
        lanes.read_lane_waves(tmp_path / "absent.txt")


def test_missing_vector_raises(tmp_path):
    path = tmp_path / "waves.txt"
    write_wrdata(path, lane_run(), [name for name in lanes.COLUMNS if name != "v(out)"])

    with pytest.raises(WaveError, match=r"v\(out\)"):
        lanes.read_lane_waves(path)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" ".join(lanes.COLUMNS) + "\n" + "0 " * len(lanes.COLUMNS) + "\nnot numbers\n")

    with pytest.raises(WaveError):
        lanes.read_lane_waves(path)


def test_cut_run_raises():
    waves = lane_run()
    cut = waves["time"] < T_STEP + 4 * SPACING
    with pytest.raises(MeasureError, match="expected"):
        lanes.lane_figures({name: vector[cut] for name, vector in waves.items()})


# COMMAND

def test_command_prints_figures_of_run_folder(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / lanes.WAVE_FILE, lane_run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert lanes.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["min_pulse_t", "bad_moves", "start_phase", "park_edges"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(CLEAN_MIN, abs=2e-3)


@pytest.mark.parametrize("content", [None, "time v(out)\n0 0\n1e-12 1.8\n", "garbage\n"])
def test_command_fails_without_figures(tmp_path, capsys, content):
    path = tmp_path / "waves.txt"
    if content is not None:
        path.write_text(content)

    assert lanes.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "phasering.lanes" in captured.err


def test_command_needs_a_file_or_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert lanes.main([]) == 2
    assert capsys.readouterr().out == ""


def test_module_exits_non_zero_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "phasering.lanes", str(tmp_path / "absent.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)

    assert result.returncode == 1
    assert result.stdout == ""
    assert "no such file" in result.stderr


# LANES BENCH SET-UP

def test_lock_vctrl_secant_in_log_frequency():
    low, high = (0.8, 700e6), (0.9, 700e6 * numpy.exp(0.1))
    target = 700e6 * numpy.exp(0.05)

    assert bench.lock_vctrl(low, high, target) == pytest.approx(0.85)
    assert bench.lock_vctrl(high, low, target) == pytest.approx(0.85)


@pytest.mark.parametrize("second", [(0.9, 700e6), (0.9, 0.0), (0.9, -700e6)])
def test_lock_vctrl_without_a_secant_raises(second):
    with pytest.raises(MeasureError):
        bench.lock_vctrl((0.8, 700e6), second, 800e6)


def test_probe_moves_toward_the_target_and_stays_in_range():
    assert bench.probe(0.84, 800e6, 800e6) == pytest.approx(0.89)
    assert bench.probe(0.84, 800e6, 800e6 * numpy.exp(-0.01)) == pytest.approx(0.79)
    assert bench.probe(0.84, 800e6, 800e6 * numpy.exp(0.1)) == pytest.approx(0.94)
    assert bench.probe(0.84, 800e6, 800e6 * numpy.exp(-0.1)) == pytest.approx(0.74)
    assert bench.probe(0.84, 800e6, 800e6 * numpy.exp(2)) == pytest.approx(1.3)


@pytest.mark.parametrize("period", [1.25e-9, 2e-9])
def test_schedule_follows_the_step_protocol(period):
    times = bench.schedule(period)
    toggles = times["toggles"]
    windows = numpy.diff(numpy.append(toggles, times["park"]))

    assert len(toggles) == lanes.MOVES
    assert times["en"] > bench.RESET_UNTIL
    assert toggles[0] - times["en"] >= (lanes.SYNC_PERIODS + 2) * period
    # six rises in every window, with a move to the later phase and a bus 3 % slow
    assert numpy.min(windows) >= (lanes.MOVE_RISES + 1 / 9) * period * (1 + bench.FREQUENCY_TOLERANCE)
    assert times["dir"] - toggles[8] == pytest.approx(3 * period)
    assert toggles[9] - times["dir"] >= 3 * period
    assert times["restart"] - times["park"] >= (lanes.SYNC_PERIODS + 1) * period
    assert times["stop"] - times["restart"] >= (lanes.SYNC_PERIODS + 2) * period
    assert toggles[-1] < times["park"] < times["restart"] < times["stop"]


def test_schedule_is_in_lane_periods():
    slow, fast = bench.schedule(2e-9), bench.schedule(1.25e-9)

    for name in ("toggles", "dir", "park", "restart", "stop"):
        assert numpy.asarray(slow[name]) - bench.RESET_UNTIL == pytest.approx(
            (numpy.asarray(fast[name]) - bench.RESET_UNTIL) * 1.6)


@pytest.mark.parametrize("period, step", [(1.25e-9, 25e-12), (2e-9, 25e-12), (1e-9, 20e-12)])
def test_lane_run_step_is_held_to_25_ps(period, step):
    text = bench.lane_deck("tt", 5, 0.8, period, bench.SAVED)
    words = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M).groups()
    assert float(words[0]) == pytest.approx(step) and float(words[2]) == pytest.approx(step)
    assert float(words[1]) == pytest.approx(bench.schedule(period)["stop"], rel=1e-5)


# BAND SEARCH

# ring frequencies at vmid of bands 0 to 7, falling with the band
AT_VMID = numpy.array([1029e6, 887e6, 778e6, 697e6, 628e6, 576e6, 532e6, 494e6])


def probes(frequencies):
    asked = []

    def measured(band):
        asked.append(band)
        return frequencies[band]
    return asked, measured


@pytest.mark.parametrize("target", [400e6, 494e6, 500e6, 530e6, 600e6, 700e6, 800e6, 830e6, 950e6, 1029e6, 1200e6])
def test_band_search_picks_the_band_of_the_full_sweep(target):
    asked, measured = probes(AT_VMID)

    assert ringruns.search_band(measured, target)[0] == ringruns.choose_band(AT_VMID, target)
    assert len(asked) <= 4


def test_band_search_probes_the_path_of_a_binary_search():
    asked, measured = probes(AT_VMID)

    assert ringruns.search_band(measured, 800e6)[0] == 2
    assert asked == [3, 1, 2]


@pytest.mark.parametrize("pair", [(2, 3), (3, 4)])
def test_band_search_tie_goes_to_the_faster_band(pair):
    target = 700e6
    frequencies = AT_VMID.copy()
    frequencies[pair[0]], frequencies[pair[1]] = target * 1.05, target / 1.05
    frequencies[:pair[0]] = target * 1.05 * 1.1 ** numpy.arange(pair[0], 0, -1)
    frequencies[pair[1] + 1:] = target / 1.05 / 1.1 ** numpy.arange(1, 8 - pair[1])
    asked, measured = probes(frequencies)

    assert ringruns.search_band(measured, target)[0] == pair[0]


@pytest.mark.parametrize("nearer, band", [(1.02, 5), (1.08, 6)])
def test_band_search_takes_the_nearer_of_the_bracket(nearer, band):
    target = 550e6
    frequencies = AT_VMID.copy()
    frequencies[5], frequencies[6] = target * nearer, target / 1.05
    asked, measured = probes(frequencies)

    assert ringruns.search_band(measured, target)[0] == band


@pytest.mark.parametrize("bad", [0.0, -5e8, numpy.nan])
def test_band_search_refuses_a_bad_frequency(bad):
    frequencies = AT_VMID.copy()
    frequencies[3] = bad
    asked, measured = probes(frequencies)

    with pytest.raises(MeasureError):
        ringruns.search_band(measured, 800e6)[0]


def test_pwl_alternates_through_100_ohm():
    source, resistor = bench.pwl("en", "en", 1.8, 0, [1e-9, 2e-9])

    assert source == "Ven en_drive 0 pwl(0 0 1e-09 0 1.1e-09 1.8 2e-09 1.8 2.1e-09 0)"
    assert resistor == "Ren en_drive en 100"
