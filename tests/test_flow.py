"""Tests of the flow bench's report reading, on short excerpts of the flow's own reports."""

import pytest

from phasering.benches import flow

# EXCERPTS

DRC_TWO = """violation type: Metal Spacing
\tsrcs: net:_0969_
\tbbox = (85.1900, 68.9800) - (85.4800, 69.0750) on Layer met1
violation type: Short
\tsrcs: net:_0112_ net:_0113_
\tcongestion information: capacity 12 usage 13 overflow 1
\tbbox = (12.0000, 40.1000) - (12.1400, 40.2400) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 27.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 6 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def slack_table(rows):
    lines = ["Group                                  Slack", "--------------------------------------------"]
    lines += [f"{group:<38} {slack:>5.2f}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


def slack_report(values):
    """values: {(corner, check): [(group, slack), ...]} in the hook's layout."""
    return "".join(f"corner {corner} {check}\n" + slack_table(rows) for (corner, check), rows in values.items())


GROUPS_SLOW_SETUP = [("asynchronous", 2.90), ("path delay", 0.31), ("fb", 1.07), ("ref_clk", 0.28)]
GROUPS_SLOW_HOLD = [("asynchronous", 4.11), ("fb", 1.07), ("ref_clk", 1.69)]
GROUPS_FAST_SETUP = [("asynchronous", 4.30), ("fb", 3.12), ("ref_clk", 2.40)]
GROUPS_FAST_HOLD = [("asynchronous", 0.09), ("fb", 0.11), ("ref_clk", 0.15)]

METRICS = """{
\t"finish__design__instance__area": 30509.3,
\t"finish__design__instance__count": 1865,
\t"finish__design__instance__area": 14875.5,
\t"finish__design__instance__area__stdcell": 14875.5,
\t"finish__design__rows": 64
}"""


# ROUTING

def test_drc_entries_counted():
    assert flow.drc_violations(DRC_TWO) == 2
    assert flow.drc_violations("") == 0


def test_route_log_takes_last_counts():
    assert flow.route_log_violations(ROUTE_LOG) == (2, 1)


def test_route_violations_add_drc_and_antennas():
    assert flow.route_violations(DRC_TWO, ROUTE_LOG) == 3


def test_clean_route():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.route_violations("", log) == 0


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", ROUTE_LOG)


@pytest.mark.parametrize("log", ["[INFO ANT-0002] Found 0 net violations.\n",
                                 "[INFO DRT-0199]   Number of violations = 0.\n", ""])
def test_route_log_without_a_count_fails(log):
    with pytest.raises(flow.FlowError):
        flow.route_log_violations(log)


@pytest.mark.parametrize("report", ["\tsrcs: net:_0969_\n", "violation type: Short\nsome other line\n",
                                    "Number of violations: 3\n"])
def test_garbled_drc_report_fails(report):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(report)


# SLACK

def four_corners(slow_setup=GROUPS_SLOW_SETUP, fast_setup=GROUPS_FAST_SETUP, slow_hold=GROUPS_SLOW_HOLD,
                 fast_hold=GROUPS_FAST_HOLD):
    return slack_report({("slow", "setup"): slow_setup, ("slow", "hold"): slow_hold,
                         ("fast", "setup"): fast_setup, ("fast", "hold"): fast_hold})


def test_known_slacks():
    slacks = flow.corner_slacks(four_corners())
    assert slacks == {("slow", "setup"): 0.28, ("slow", "hold"): 1.07, ("fast", "setup"): 2.40,
                      ("fast", "hold"): 0.09}
    assert flow.worst_slacks(slacks) == (0.28, 0.09)


def test_worst_group_in_either_order():
    forward = [("fb", -0.72), ("ref_clk", 0.30)]
    backward = [("fb", 0.30), ("ref_clk", -0.72)]
    for rows in (forward, backward):
        report = four_corners(slow_setup=rows)
        assert flow.worst_slacks(flow.corner_slacks(report))[0] == pytest.approx(-0.72)


def test_worst_corner_in_either_order():
    low, high = [("fb", 0.05)], [("fb", 0.50)]
    assert flow.worst_slacks(flow.corner_slacks(four_corners(slow_setup=low, fast_setup=high)))[0] == 0.05
    assert flow.worst_slacks(flow.corner_slacks(four_corners(slow_setup=high, fast_setup=low)))[0] == 0.05
    assert flow.worst_slacks(flow.corner_slacks(four_corners(slow_hold=low, fast_hold=high)))[1] == 0.05
    assert flow.worst_slacks(flow.corner_slacks(four_corners(slow_hold=high, fast_hold=low)))[1] == 0.05


def test_missing_corner_fails():
    report = slack_report({("slow", "setup"): GROUPS_SLOW_SETUP, ("slow", "hold"): GROUPS_SLOW_HOLD})
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(flow.corner_slacks(report))


@pytest.mark.parametrize("report", [
    "corner slow setup\nNo paths found.\n",
    "corner slow setup\n" + slack_table([("fb", 0.5)]).replace("0.50", "0.5O"),
    "corner slow setup\nGroup Slack\nfb INF\n",
    slack_table([("fb", 0.5)]),
    "corner slow\n" + slack_table([("fb", 0.5)]),
    "corner slow setup\n",
    "corner slow setup\n" + slack_table([("fb", 0.5)]) + "corner slow setup\n" + slack_table([("fb", 0.4)]),
])
def test_garbled_slack_report_fails(report):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(report)


# AREA

def test_cell_area_from_the_stdcell_key():
    assert flow.cell_area(METRICS) == 14875.5


@pytest.mark.parametrize("text", ['{"finish__design__instance__area": 30509.3}', '{"finish__design__instance__area',
                                  '{"finish__design__instance__area__stdcell": "14875.5"}',
                                  '{"finish__design__instance__area__stdcell": 1, "finish__design__instance__area__stdcell": 2}'])
def test_missing_or_garbled_area_fails(text):
    with pytest.raises(flow.FlowError):
        flow.cell_area(text)


# WHOLE READ

def write_run(folder, drc=DRC_TWO, log=ROUTE_LOG, slack=None, metrics=METRICS):
    reports = folder / "reports" / "sky130hd" / "pll_ctrl" / "base"
    logs = folder / "logs" / "sky130hd" / "pll_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for path, text in ((reports / "5_route_drc.rpt", drc), (logs / "5_2_route.log", log),
                       (reports / "6_corner_slack.rpt", four_corners() if slack is None else slack),
                       (logs / "6_report.json", metrics)):
        if text is not None:
            path.write_text(text)


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    assert flow.figures(tmp_path) == {"route_violations": 3, "setup_slack_ns": 0.28, "hold_slack_ns": 0.09,
                                      "cell_area_um2": 14875.5}


@pytest.mark.parametrize("missing", ["drc", "log", "metrics"])
def test_missing_report_fails(tmp_path, missing):
    write_run(tmp_path, **{missing: None})
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_missing_slack_report_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "reports" / "sky130hd" / "pll_ctrl" / "base" / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_bench_prints_no_figure_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(flow.FlowError):
        flow.main(["--read-only"])
    assert "=" not in capsys.readouterr().out


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    with pytest.raises(flow.FlowError):
        flow.main([])
