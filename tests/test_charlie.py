"""Tests of the Charlie model and of the stage delays that feed it."""

import math

import numpy
import pytest

from phasering import measure, waves
from phasering.benches import stagedelays
from phasering.model import charlie
from phasering.model.charlie import CharlieError, Stage

PS = 1e-12
VDD = 1.8
NAN = float("nan")

# STAGE OF TABLE 3-1
# "Asynchronous Ring Oscillators: from Theory to Practice", chapter 3, section 4: the stage
# parameters of Table 3-1 and the model column of Table 3-2 (cases A to K, frequency in MHz).
THESIS_STAGE = Stage(dff=48 * PS, drr=57 * PS, dcharlie=5 * PS)
TABLE_3_2 = [
    ("A", 11, 10, 1, 797), ("B", 11, 8, 3, 2386), ("C", 11, 6, 5, 3914), ("D", 11, 4, 7, 3737),
    ("E", 11, 2, 9, 1891), ("F", 10, 8, 2, 1752), ("G", 10, 6, 4, 3476), ("H", 10, 4, 6, 4064),
    ("I", 10, 2, 8, 2081), ("J", 5, 4, 1, 1752), ("K", 5, 2, 3, 4064),
]


@pytest.mark.parametrize("case, stages, tokens, bubbles, model_mhz", TABLE_3_2, ids=[row[0] for row in TABLE_3_2])
def test_table_3_2_model_column(case, stages, tokens, bubbles, model_mhz):
    assert tokens + bubbles == stages
    assert 1e-6 / charlie.period(THESIS_STAGE, tokens, bubbles) == pytest.approx(model_mhz, rel=5e-4)


# KNOWN ANSWERS

STAGE = Stage(dff=160 * PS, drr=240 * PS, dcharlie=20 * PS)


def test_charlie_diagram_valley_and_asymptotes():
    assert STAGE.dmean == pytest.approx(200 * PS)
    assert STAGE.smin == pytest.approx(40 * PS)
    assert charlie.charlie_s(STAGE, 40 * PS) == pytest.approx(220 * PS)

    # f long after r: the output follows f by Dff; r long after f: it follows r by Drr
    far = 1e-6
    assert charlie.charlie_s(STAGE, far) - far == pytest.approx(160 * PS, abs=0.01 * PS)
    assert charlie.charlie_s(STAGE, -far) - far == pytest.approx(240 * PS, abs=0.01 * PS)


def test_separation_at_the_diagram_corners():
    # at R = Dff/Drr the ring runs at the valley, s = smin; at R = 1, s = 0 (equations 3-13, 3-14)
    assert charlie.separation(Stage(160 * PS, 240 * PS, 20 * PS), 2, 3) == pytest.approx(40 * PS)
    assert charlie.separation(STAGE, 4, 4) == pytest.approx(0, abs=1e-18)
    assert charlie.separation(STAGE, 4, 5) == pytest.approx(240 * PS / 2 * 0.2)
    assert charlie.separation(STAGE, 2, 5) == pytest.approx(160 * PS / 2 * 1.5)


def test_charlie_r_at_the_valley_is_dmean_plus_dcharlie():
    assert charlie.charlie_r(Stage(160 * PS, 240 * PS, 20 * PS), 2, 3) == pytest.approx(220 * PS)


@pytest.mark.parametrize("tokens, bubbles, expected", [
    (4, 5, 2 * 240 * PS * (4 / 5 + 1)),   # token-limited, D = Drr, R = NT/NB
    (2, 5, 2 * 160 * PS * (5 / 2 + 1)),   # bubble-limited, D = Dff, R = NB/NT
])
def test_period_without_charlie_delay_is_equation_3_17(tokens, bubbles, expected):
    assert charlie.period(Stage(160 * PS, 240 * PS, 0.0), tokens, bubbles) == pytest.approx(expected)


def test_period_of_the_ring_on_either_side_of_the_valley():
    token_limited = charlie.period(STAGE)
    assert token_limited == pytest.approx(4 * (200 * PS + math.hypot(20 * PS, 120 * PS * (160 / 240 - 0.8))))

    # swapping Dff and Drr puts NT/NB = 0.8 on the bubble-limited side, with its own answer
    swapped = charlie.period(Stage(dff=240 * PS, drr=160 * PS, dcharlie=20 * PS))
    assert swapped == pytest.approx(4 * (200 * PS + math.hypot(20 * PS, 120 * PS * (1 / 0.8 - 160 / 240))))
    assert swapped != pytest.approx(token_limited, rel=0.01)


@pytest.mark.parametrize("s", [40 * PS, 43 * PS, 35 * PS, -100 * PS, 300 * PS])
def test_dcharlie_from_an_edge_inverts_equation_3_6(s):
    edge = charlie.charlie_s(STAGE, s)
    assert charlie.dcharlie_from_edge(160 * PS, 240 * PS, s, edge) == pytest.approx(20 * PS, rel=1e-6)


def test_error_and_worst_keep_their_sign():
    assert charlie.error_pct(1.1e-9, 1.0e-9) == pytest.approx(10)
    assert charlie.error_pct(1.0e-9, 1.1e-9) == pytest.approx(-100 / 11)
    assert charlie.worst([3.0, -5.0, 1.0]) == -5.0
    assert charlie.worst([-5.0, 3.0, 1.0]) == -5.0
    assert charlie.worst([5.0, -3.0]) == 5.0
    assert charlie.worst([-3.0, 5.0]) == 5.0


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("dff, drr, dcharlie", [
    pytest.param(None, 240 * PS, 20 * PS, id="dff missing"),
    pytest.param(160 * PS, NAN, 20 * PS, id="drr nan"),
    pytest.param(-160 * PS, 240 * PS, 20 * PS, id="dff negative"),
    pytest.param(160 * PS, 0.0, 20 * PS, id="drr zero"),
    pytest.param(160 * PS, 240 * PS, -1 * PS, id="dcharlie negative"),
    pytest.param(160 * PS, 240 * PS, "20", id="dcharlie text"),
    pytest.param(True, 240 * PS, 20 * PS, id="dff boolean"),
])
def test_garbled_stage_raises(dff, drr, dcharlie):
    with pytest.raises(CharlieError):
        Stage(dff=dff, drr=drr, dcharlie=dcharlie)


def test_stage_without_dcharlie_raises():
    with pytest.raises(TypeError):
        Stage(dff=160 * PS, drr=240 * PS)


@pytest.mark.parametrize("tokens, bubbles", [(3, 6), (0, 9), (4, 0), (4.0, 5), (2, None), (True, 1)])
def test_garbled_ring_raises(tokens, bubbles):
    with pytest.raises(CharlieError):
        charlie.period(STAGE, tokens, bubbles)


@pytest.mark.parametrize("s, edge", [
    pytest.param(40 * PS, 195 * PS, id="below dmean"),
    pytest.param(140 * PS, 250 * PS, id="below the asymptote"),
    pytest.param(NAN, 220 * PS, id="nan separation"),
    pytest.param(40 * PS, None, id="edge missing"),
])
def test_dcharlie_from_an_impossible_edge_raises(s, edge):
    with pytest.raises(CharlieError):
        charlie.dcharlie_from_edge(160 * PS, 240 * PS, s, edge)


@pytest.mark.parametrize("errors", [[], [1.0, NAN]])
def test_worst_of_nothing_or_nan_raises(errors):
    with pytest.raises(CharlieError):
        charlie.worst(errors)


def test_error_against_a_zero_period_raises():
    with pytest.raises(CharlieError):
        charlie.error_pct(1e-9, 0.0)


# STAGE DELAYS FROM WAVEFORMS

GAP = 1e-9
STEP = 1e-12
EDGE = 100e-12


def ramps(time, crossings, start_level=0):
    """A signal with 100 ps linear edges that cross VDD/2 at the given (time, new level) points."""
    points_t, points_v, level = [0.0], [VDD * start_level], start_level
    for when, new in sorted(crossings):
        points_t += [when - EDGE / 2, when + EDGE / 2]
        points_v += [VDD * level, VDD * new]
        level = new
    points_t.append(time[-1])
    points_v.append(VDD * level)
    return numpy.interp(time, points_t, points_v)


def static_table(dff_rise=150 * PS, dff_fall=175 * PS, drr_rise=270 * PS, drr_fall=220 * PS, c_extra=()):
    first = stagedelays.start(GAP)
    slot = [first + k * GAP for k in range(len(stagedelays.STATIC))]
    offsets = {("f", 1): 220 * PS, ("f", 0): 185 * PS, ("r", 1): 225 * PS, ("r", 0): 190 * PS}
    f = [(slot[k] + offsets[node, level], level) for k, (node, level) in enumerate(stagedelays.STATIC) if node == "f"]
    r = [(slot[k] + offsets[node, level], level) for k, (node, level) in enumerate(stagedelays.STATIC) if node == "r"]
    c = [(f[0][0] + dff_rise, 1), (f[1][0] + dff_fall, 0), (r[1][0] + drr_rise, 1), (r[2][0] + drr_fall, 0), *c_extra]
    time = numpy.arange(0, first + 8 * GAP, STEP)
    return {"time": time, "v(f)": ramps(time, f), "v(r)": ramps(time, r), "v(c)": ramps(time, c)}


def test_static_delays_of_known_edges():
    found = stagedelays.static_delays(static_table(), VDD, GAP)

    expected = {"dff_rise": 150, "dff_fall": 175, "drr_rise": 270, "drr_fall": 220,
                "f_rise": 220, "f_fall": 185, "r_rise": 225, "r_fall": 190}
    assert {name: round(value / PS, 3) for name, value in found.items()} == expected


def test_joint_shifts_place_the_inputs_at_twice_smin():
    found = stagedelays.static_delays(static_table(), VDD, GAP)
    rise, fall = stagedelays.joint_shifts(found)

    # f's driver edge follows r's by the shift, each input lags its driver edge by its offset
    assert rise + found["f_rise"] - found["r_fall"] == pytest.approx((270 - 150) * PS)
    assert fall + found["f_fall"] - found["r_rise"] == pytest.approx((220 - 175) * PS)


def joint_table(static, dcharlie_rise=22 * PS, dcharlie_fall=25 * PS, miss=2 * PS):
    first = stagedelays.start(GAP)
    rise_shift, fall_shift = stagedelays.joint_shifts(static)
    edges, stop = stagedelays.joint_edges(GAP, rise_shift + 2 * miss, fall_shift - 2 * miss)
    offset_f = {1: static["f_rise"], 0: static["f_fall"]}
    offset_r = {1: static["r_rise"], 0: static["r_fall"]}
    f = [(when + offset_f[level], level) for when, level in edges["f"]]
    r = [(when + offset_r[level], level) for when, level in edges["r"]]
    c = []
    for edge, (tf, _), (tr, _), dcharlie, new in (("rise", f[0], r[1], dcharlie_rise, 1), ("fall", f[1], r[2], dcharlie_fall, 0)):
        stage = Stage(static[f"dff_{edge}"], static[f"drr_{edge}"], dcharlie)
        c.append(((tf + tr) / 2 + charlie.charlie_s(stage, (tf - tr) / 2), new))
    time = numpy.arange(0, stop + GAP, STEP)
    assert first + 3 * GAP < f[0][0] < c[0][0] < first + 3.75 * GAP
    return {"time": time, "v(f)": ramps(time, f), "v(r)": ramps(time, r), "v(c)": ramps(time, c)}


@pytest.mark.parametrize("miss", [0.0, 4 * PS, -4 * PS])
def test_joint_delays_of_known_edges(miss):
    static = stagedelays.static_delays(static_table(), VDD, GAP)
    joint = stagedelays.joint_delays(joint_table(static, miss=miss), VDD, GAP, static)

    assert joint["rise"] == pytest.approx(22 * PS, abs=0.05 * PS)
    assert joint["fall"] == pytest.approx(25 * PS, abs=0.05 * PS)

    figures = stagedelays.stage_figures(static, joint)
    assert figures.dff == pytest.approx(162.5 * PS)
    assert figures.drr == pytest.approx(245 * PS)
    assert figures.dcharlie == pytest.approx(23.5 * PS, abs=0.05 * PS)


def test_joint_edges_far_from_smin_raise():
    static = stagedelays.static_delays(static_table(), VDD, GAP)
    with pytest.raises(measure.MeasureError):
        stagedelays.joint_delays(joint_table(static, miss=30 * PS), VDD, GAP, static)


def test_joint_edges_wider_than_the_gap_raise():
    with pytest.raises(measure.MeasureError):
        stagedelays.joint_edges(GAP, 300 * PS, 0.0)


def test_input_gap_is_a_ring_period_of_at_least_1_ns():
    assert stagedelays.input_gap(1.2345e-9) == pytest.approx(1.24e-9)
    assert stagedelays.input_gap(0.65e-9) == pytest.approx(1e-9)


def test_driver_inputs_lead_and_oppose_its_edges():
    edges = [(2e-9, 1), (3e-9, 0)]
    sources = stagedelays.driver_sources("previous", edges, VDD, GAP)

    forward, reverse = numpy.reshape(sources["vprevious_f"], (-1, 2)), numpy.reshape(sources["vprevious_r"], (-1, 2))
    assert numpy.all(numpy.diff(forward[:, 0]) > 0) and numpy.all(numpy.diff(reverse[:, 0]) > 0)
    assert numpy.interp(2e-9 + 50 * PS, *forward.T) == pytest.approx(VDD / 2)
    assert numpy.interp(1.5e-9 + 50 * PS, *reverse.T) == pytest.approx(VDD / 2)
    assert numpy.interp(2.5e-9, *forward.T) == VDD and numpy.interp(2.5e-9, *reverse.T) == 0
    assert numpy.interp(3.5e-9, *forward.T) == 0 and numpy.interp(3.5e-9, *reverse.T) == VDD


def test_each_node_carries_its_ring_load():
    lines = "\n".join(stagedelays.charlie_lines(VDD, {}))
    for node in ("c", "f", "r"):
        assert f"Xbuffer_{node} {node} q_{node} vdd 0 buffer" in lines
    assert "Xwires c f r 0 0 0 0 0 0 0 wires_ring" in lines
    assert sum(" stage" in line and "vbp vbn" in line for line in lines.split("\n")) == 9


@pytest.mark.parametrize("change", [
    pytest.param(lambda table: table.pop("v(c)"), id="c missing"),
    pytest.param(lambda table: table["v(f)"].__setitem__(500, NAN), id="nan in f"),
    pytest.param(lambda table: table.__setitem__("v(c)", numpy.zeros_like(table["time"])), id="c never switches"),
])
def test_garbled_static_table_raises(change):
    table = static_table()
    change(table)
    with pytest.raises((measure.MeasureError, waves.WaveError)):
        stagedelays.static_delays(table, VDD, GAP)


def test_extra_edge_of_c_raises():
    first = stagedelays.start(GAP)
    table = static_table(c_extra=[(first + 7.3 * GAP, 1), (first + 7.6 * GAP, 0)])
    with pytest.raises(measure.MeasureError):
        stagedelays.static_delays(table, VDD, GAP)


def test_c_slower_than_its_window_raises():
    with pytest.raises(measure.MeasureError):
        stagedelays.static_delays(static_table(dff_rise=900 * PS), VDD, GAP)


# CROSSING IN A WINDOW

def test_crossing_in_a_window():
    time = numpy.arange(0, 4e-9, STEP)
    value = ramps(time, [(1e-9, 1), (2e-9, 0), (3e-9, 1)])
    assert measure.crossing_in(time, value, VDD / 2, "rise", 2e-9, 4e-9) == pytest.approx(3e-9)
    assert measure.crossing_in(time, value, VDD / 2, "fall", 0, 4e-9) == pytest.approx(2e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_in(time, value, VDD / 2, "rise", 0, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_in(time, value, VDD / 2, "rise", 1.5e-9, 2.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_in(time, value, VDD / 2, "rise", 3e-9, 2e-9)
