import json
import math

import pytest

from phasering import sweeps
from phasering.benches import loop

LIMITS = """
[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 50

[[spec]]
name = "tighter"
figure = "model.phase_margin_deg"
min = 55

[[spec]]
name = "relock"
figure = "model.relock_us"
max = 5

[[spec]]
name = "bandwidth"
figure = "model.crossover_mhz"
min = 1.6
max = 2.4
corners = ["tt"]

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 7
stretch = true
"""


# LIMITS

def test_limits_of_rows_at_every_corner(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    found = sweeps.limits(path)
    assert found == {"model.phase_margin_deg": (55, math.inf), "model.relock_us": (-math.inf, 5)}


def test_limits_take_the_stricter_row_in_either_order(tmp_path):
    first, second = LIMITS.split('[[spec]]\nname = "relock"')
    rows = first.split("[[spec]]")[1:]
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]" + rows[1] + "[[spec]]" + rows[0])
    assert sweeps.limits(path)["model.phase_margin_deg"] == (55, math.inf)


def test_limits_missing_or_garbled_fail(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.limits(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(sweeps.SweepError):
        sweeps.limits(path)


def test_judge_names_the_missed_side():
    bounds = {"model.phase_margin_deg": (50, math.inf), "model.relock_us": (-math.inf, 5)}
    assert sweeps.judge({"phase_margin_deg": 60.0, "relock_us": 1.0}, bounds, "model") == []
    assert sweeps.judge({"phase_margin_deg": 25.0}, bounds, "model") == ["phase_margin_deg 25 below 50"]
    assert sweeps.judge({"relock_us": 10.0}, bounds, "model") == ["relock_us 10 above 5"]
    assert sweeps.judge({"relock_us": math.inf}, bounds, "model") == ["relock_us inf above 5"]
    assert sweeps.judge({"relock_us": math.nan}, bounds, "model") == ["relock_us is nan"]
    assert sweeps.judge({"relock_us": 10.0}, bounds, "loop") == []


# PRINTED FIGURES

def test_printed_reads_named_figures():
    text = "# lock_cycles = 3\nlock_cycles = 124\nmodel_error_pct = 1.61\nother = 2\ncold_lock_us = inf\n"
    assert sweeps.printed(text, ["lock_cycles", "model_error_pct", "cold_lock_us"]) == {
        "lock_cycles": 124.0, "model_error_pct": 1.61, "cold_lock_us": math.inf}


@pytest.mark.parametrize("text", ["lock_cycles = 12\n", "lock_cycles = 12\nlock_cycles = 13\nband = 0\n",
                                  "lock_cycles = twelve\nband = 0\n", "lock_cycles = nan\nband = 0\n", ""])
def test_printed_missing_repeated_or_garbled_fails(text):
    with pytest.raises(sweeps.SweepError):
        sweeps.printed(text, ["lock_cycles", "band"])


# MARGINS

def test_worst_where_in_both_orders():
    low = {"lock": {"phase_margin_deg": 48.0}, "high end": {"phase_margin_deg": 61.0}}
    high = {"lock": {"phase_margin_deg": 61.0}, "high end": {"phase_margin_deg": 48.0}}
    assert sweeps.worst_where(low) == "lock"
    assert sweeps.worst_where(high) == "high end"
    assert sweeps.worst_where(dict(reversed(list(high.items())))) == "high end"
    with pytest.raises(sweeps.SweepError):
        sweeps.worst_where({})


class Line:
    def __init__(self, at_low, at_high):
        self.at_low, self.at_high = at_low, at_high

    def __call__(self, vctrl):
        return self.at_low + (self.at_high - self.at_low) * (vctrl - 0.5) / 0.7


class Fit:
    fref = 100e6

    def __init__(self, ends):
        self.bands = ends

    def ring(self, band):
        return Line(*self.bands[band])


def test_no_band_reason_names_the_end_that_falls_short():
    fit = Fit([(500e6, 745.6e6), (400e6, 600e6), (250e6, 450e6)])
    assert sweeps.no_band_reason(fit, 8) == "the fastest band 0 reaches 745.6 MHz at 1.2 V"
    fast = Fit([(650e6, 900e6), (550e6, 800e6)])
    assert sweeps.no_band_reason(fast, 5) == "the slowest band 1 runs at 550.0 MHz at 0.5 V"
    gap = Fit([(720e6, 900e6), (400e6, 680e6)])
    assert sweeps.no_band_reason(gap, 7) == "700 MHz falls between the bands' ranges"


# PROGRESS

def test_settling_progress_counts_cycles_from_the_release():
    stop, cycles = sweeps.settling_progress((loop.RELEASE + 10 / sweeps.FREF) * 1e9)
    assert cycles == pytest.approx(10)
    assert stop == pytest.approx((loop.RELEASE + loop.CYCLES / sweeps.FREF + 2e-9) * 1e9)
    assert sweeps.settling_progress(1.0)[1] == 0


def test_time_left_shares_the_work_over_the_workers():
    assert sweeps.time_left([10, 15], [3, 0.2], 2) == pytest.approx(14.5)
    assert sweeps.time_left([], [], 2) == 0


# RECORD TABLES

def results(tmp_path, points, run=None):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"run": run or {"command": "python -m phasering.sweeps", "commit": "abc1234", "ring": "drawn ring"},
                                "points": points}))
    return path


def test_tables_put_failures_first(tmp_path):
    points = [sweeps.point("margin", "tt", 7, 0, "pass", "", {"pm_lock_deg": 62.0, "vlock_v": 1.1}),
              sweeps.point("margin", "tt", 8, None, "fail", "no band holds 800 MHz inside 0.5 to 1.2 V"),
              sweeps.point("loop", "ss_cold", 8, None, "not run", "no band holds 800 MHz")]
    text = sweeps.tables(*sweeps.read_results(results(tmp_path, points)))
    assert text.index("no band holds 800 MHz inside") < text.index("Not run") < text.index("Margins")
    assert "62.0" in text and "abc1234" in text


@pytest.mark.parametrize("content", ["{", json.dumps({"points": []}), json.dumps({"run": {"command": "x"}, "points": []}),
                                     json.dumps({"run": {"command": "x", "commit": "y", "ring": "z"}, "points": [{"part": "fit"}]}),
                                     json.dumps({"run": {"command": "x", "commit": "y", "ring": "z"},
                                                 "points": [dict(sweeps.point("fit", "tt", None, None, "fine"))]})])
def test_read_results_garbled_fails(tmp_path, content):
    path = tmp_path / "results.json"
    path.write_text(content)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_results(path)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_results(tmp_path / "none.json")
