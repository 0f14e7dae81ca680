import importlib.util
from pathlib import Path

import pytest

from phasering import measure

SPEC = importlib.util.spec_from_file_location("tile_probe", Path(__file__).resolve().parents[1] / "layout" / "tile_probe.py")
tile_probe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tile_probe)

STAGE = """* stage, extracted by Magic
.subckt stage f r c vbp vbn b0 b1 b2 set rst vdd vss
X0 c xp pm vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
Cw0 xp vss 3e-15
Cw1 c xp 1e-15
Cw2 c vss 4e-15
Cw3 rb vss 2e-15
Cw4 sb0 c 5e-15
.ends stage
"""


def capacitors(text):
    return sorted(line.split()[0] for line in text.splitlines() if line.startswith("Cw"))


def test_without_takes_out_every_capacitor_on_the_group():
    assert capacitors(tile_probe.without(STAGE, ["xp"])) == ["Cw2", "Cw3", "Cw4"]
    assert capacitors(tile_probe.without(STAGE, ["phase"])) == ["Cw0", "Cw3"]
    assert capacitors(tile_probe.without(STAGE, ["xp", "plates"])) == ["Cw2", "Cw3"]
    assert capacitors(tile_probe.without(STAGE, [])) == ["Cw0", "Cw1", "Cw2", "Cw3", "Cw4"]
    assert "X0 c xp pm vdd" in tile_probe.without(STAGE, list(tile_probe.GROUPS))


def test_without_refuses_an_unknown_group_or_a_garbled_netlist():
    with pytest.raises(ValueError):
        tile_probe.without(STAGE, ["xq"])
    with pytest.raises(measure.MeasureError):
        tile_probe.without(STAGE.replace(".subckt stage", ".subckt other"), [])
    with pytest.raises(measure.MeasureError):
        tile_probe.without(STAGE.replace("Cw3 rb vss 2e-15", "Cw3 rb vss"), [])
    with pytest.raises(measure.MeasureError):
        tile_probe.without(STAGE.replace("Cw3 rb vss 2e-15", "Cw3 rb vss two"), [])


def test_ring_cells_put_the_channel_on_every_phase_node():
    text = tile_probe.ring_cells("* the stage", 5e-15)
    channel = [line for line in text.splitlines() if line.startswith("Cchannel")]
    assert len(channel) == 9
    assert {line.split()[1] for line in channel} == {f"p{k}" for k in range(9)}
    assert all(line.endswith(" 5e-15") for line in channel)
    assert text.index("Cchannel8") < text.index(".ends ring") < text.index("* the stage") < text.index(".subckt v2i")
    with pytest.raises(ValueError):
        tile_probe.ring_cells("* the stage", -1e-15)
