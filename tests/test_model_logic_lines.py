"""The model bench's reading of the logic runner's output."""

import pytest

from phasering import spice
from phasering.benches import model

GOOD = """# failed nothing
cold_lock_flag_us = 6.785
cold_lock_phase_us = 7.25
lor_flag_ref_periods = 11.65
lor_runt_pulses = 0
lor_lanes_parked_low = 4
relock_flag_us = 0.7557
relock_phase_us = 0.61
# 12.0 s
"""


def test_figures_pass_through_and_other_lines_become_comments():
    lines = model.logic_lines(GOOD)
    assert "cold_lock_flag_us = 6.785" in lines
    assert "relock_phase_us = 0.61" in lines
    assert "# logic: # failed nothing" in lines
    assert spice.values("\n".join(lines)) == {
        "cold_lock_flag_us": 6.785, "cold_lock_phase_us": 7.25, "cold_lock_us": 7.25, "lor_flag_ref_periods": 11.65,
        "lor_runt_pulses": 0.0, "lor_lanes_parked_low": 4.0, "relock_flag_us": 0.7557, "relock_phase_us": 0.61,
        "relock_us": 0.7557}


@pytest.mark.parametrize("flag, phase", [(3.5, 4.25), (4.25, 3.5)])
def test_lock_times_take_the_later_of_flag_and_phase(flag, phase):
    text = GOOD.replace("cold_lock_flag_us = 6.785", f"cold_lock_flag_us = {flag}").replace(
        "cold_lock_phase_us = 7.25", f"cold_lock_phase_us = {phase}").replace(
        "relock_flag_us = 0.7557", f"relock_flag_us = {flag / 10}").replace("relock_phase_us = 0.61", f"relock_phase_us = {phase / 10}")
    found = spice.values("\n".join(model.logic_lines(text)))
    assert found["cold_lock_us"] == 4.25
    assert found["relock_us"] == 0.425


def test_a_case_that_never_locks_leaves_its_rows_without_a_number():
    text = GOOD.replace("cold_lock_phase_us = 7.25", "cold_lock_phase_us = inf").replace("relock_flag_us = 0.7557", "relock_flag_us = inf")
    lines = model.logic_lines(text)
    found = spice.values("\n".join(lines))
    assert "cold_lock_us" not in found and "relock_us" not in found
    assert found["lor_flag_ref_periods"] == 11.65
    assert any(line.startswith("# logic: cold_lock_us is infinite") for line in lines)


@pytest.mark.parametrize("text", [
    GOOD.replace("relock_phase_us = 0.61\n", ""),        # a phase time missing
    GOOD.replace("cold_lock_flag_us = 6.785\n", ""),      # a flag time missing
    GOOD.replace("cold_lock_flag_us = 6.785", "cold_lock_flag_us = fast"),  # garbled
    GOOD.replace("cold_lock_phase_us = 7.25", "cold_lock_phase_us = nan"),  # not a number
    GOOD + "cold_lock_phase_us = 7.0\n",                  # printed twice
    "",                                                    # nothing at all
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(spice.SpiceError):
        model.logic_lines(text)
