import numpy
import pytest

from phasering import measure
from phasering.benches import sensitivity

NETLIST = """.subckt stage f c vdd vss
XMpst pm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1 as=1 pd=1 ps=1 $ starving
XMrn rb r vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=1 ps=1
XCb0_0 c sb0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
.ends stage
Xload q 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
"""


# THRESHOLD SIGMA

def test_sigma_follows_the_kit_coefficients():
    assert sensitivity.threshold_sigma("pfet_01v8", 4, 1) == pytest.approx(5.856e-3 / 2)
    assert sensitivity.threshold_sigma("pfet_01v8_lvt", 1, 1) == pytest.approx(10.89e-3)
    # The standard nfet carries the kit's size factor, 1.348 at 1 um by 1 um.
    assert sensitivity.threshold_sigma("nfet_01v8", 1, 1) == pytest.approx(3.356e-3 * 1.056 * 1.21 * 1.055, rel=1e-3)


def test_sigma_halves_for_four_times_the_area():
    small = sensitivity.threshold_sigma("nfet_01v8_lvt", 1, 0.5)
    large = sensitivity.threshold_sigma("nfet_01v8_lvt", 4, 0.5)
    assert large == pytest.approx(small / 2)


def test_sigma_of_an_unknown_model_or_size_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.threshold_sigma("nokit_fet", 1, 1)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.threshold_sigma("pfet_01v8", 0, 1)


# NETLIST EDITS

def test_matched_except_keeps_the_group_and_matches_the_rest():
    text, kept = sensitivity.matched_except(NETLIST, {("stage", "XMpst")})
    lines = {line.split()[0]: line for line in text.split("\n") if line.startswith("X")}
    assert "mult" not in lines["XMpst"]
    assert lines["XMrn"].endswith("mult=1e12")
    assert "mult=1e12 $ unit" in lines["XCb0_0"]
    assert lines["Xload"].endswith("mult=1e12")
    assert kept == {("stage", "XMpst")}


def test_matched_except_reports_a_group_member_it_did_not_find():
    _, kept = sensitivity.matched_except(NETLIST, {("stage", "XMpst"), ("buffer", "XN1")})
    assert kept == {("stage", "XMpst")}


def test_matched_except_refuses_a_device_that_sets_mult():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.matched_except(NETLIST.replace("w=1 l=1", "w=1 l=1 mult=2"), set())


def test_offset_goes_in_series_with_the_gate_of_a_copy():
    text = sensitivity.with_offset(NETLIST, "stage", "XMrn", 0.004, "stage_offset")
    copy = text[text.index(".subckt stage_offset"):]
    assert "XMrn rb offset_gate vss" in copy
    assert "Voffset offset_gate r dc 0.004" in copy
    assert copy.rstrip().endswith(".ends stage_offset")
    assert ".subckt stage f" in text.split(".subckt stage_offset")[0]


def test_offset_of_a_missing_device_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.with_offset(NETLIST, "stage", "XMnone", 0.004, "stage_offset")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.with_offset(NETLIST, "buffer", "XN1", 0.004, "buffer_offset")


def test_devices_of_lists_transistors_only():
    found = sensitivity.devices_of(NETLIST, "stage")
    assert found == [("XMpst", "pfet_01v8", 4.0, 1.0), ("XMrn", "nfet_01v8", 1.0, 1.0)]


# STEP DEVIATIONS

def edges_with(steps_even, steps_odd, cycles=14, start=1e-9):
    """Rising edges of nine phases whose steps alternate between two patterns, cycle by cycle."""
    edges = [[] for _ in range(9)]
    time = start
    for cycle in range(cycles):
        steps = steps_even if cycle % 2 == 0 else steps_odd
        for phase in range(9):
            edges[phase].append(time)
            time += steps[phase]
    edges[0].append(time)
    return [numpy.array(phase) for phase in edges]


def test_settled_deviations_give_each_parity_its_pattern():
    even = numpy.full(9, 125e-12)
    even[3] += 8e-12
    even[4] -= 8e-12
    odd = numpy.full(9, 125e-12)
    odd[6] -= 4e-12
    odd[7] += 4e-12
    deviations = sensitivity.settled_deviations(edges_with(even, odd), 0.0)
    assert deviations[3] == pytest.approx(8e-12) and deviations[4] == pytest.approx(-8e-12)
    assert deviations[9 + 6] == pytest.approx(-4e-12) and deviations[9 + 7] == pytest.approx(4e-12)
    assert sensitivity.step_variance(deviations) == pytest.approx((2 * 64 + 2 * 16) * 1e-24 / 18)


def test_settled_deviations_need_enough_cycles():
    with pytest.raises(measure.MeasureError):
        sensitivity.settled_deviations(edges_with(numpy.full(9, 1e-10), numpy.full(9, 1e-10), cycles=6), 0.0)


def test_step_variance_refuses_a_garbled_vector():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.step_variance(numpy.zeros(9))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.step_variance(numpy.full(18, numpy.nan))
