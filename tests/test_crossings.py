from pathlib import Path

import pytest

from phasering import spice
from phasering.benches import deck

CASE = Path(__file__).parent / "cases" / "pump_headroom.sp"
MATCH = 0.05  # up against down over the control range, from the loop plan


def currents(folder, corner):
    text = spice.run(folder, "pump_headroom", deck.deck(CASE, corner), minutes=2)
    found = {}
    for line in text.splitlines():
        name, _, values = line.partition(" = ")
        if name in ("iup_ua", "idn_ua"):
            found[name] = [float(word) for word in values.split()]
    if set(found) != {"iup_ua", "idn_ua"}:
        raise spice.SpiceError(f"the pump headroom deck printed {sorted(found)}")
    return found["iup_ua"], found["idn_ua"]


# The up source loses its headroom first at the top of the control range, with the supply at
# 1.71 V and the pump current high, so the crossings with the resistors low are kept here.
@pytest.mark.parametrize("corner", ["ss_rc_low", "ff_hot", "ss"])
def test_pump_currents_match_over_the_control_range(tmp_path, monkeypatch, corner):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    up, down = currents(tmp_path, corner)
    assert len(up) == len(down) == 3
    for source, sink in zip(up, down):
        assert source > 5 and sink > 5
        assert abs(source - sink) / ((source + sink) / 2) < MATCH
