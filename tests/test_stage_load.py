import importlib.util
from pathlib import Path

import pytest

from phasering import measure

SPEC = importlib.util.spec_from_file_location("stage_load", Path(__file__).resolve().parents[1] / "layout" / "stage_load.py")
stage_load = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stage_load)

SCHEMATIC = """.subckt other a b
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt stage f r c vbp vbn b0 b1 b2 set rst vdd vss
XMpsw c xp pm vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 $ two fingers
XMrp rb r vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.2
.ends stage
"""

EXTRACTED = """* stage, extracted by Magic
.subckt stage f r c vbp vbn b0 b1 b2 set rst vdd vss
X0 c xp pm vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
Cw0 xp vss 4e-15
Cw1 c rb 2f
Cw2 pm vdd 1.5e-15
.ends stage
"""


def added(text):
    return {line.split()[1] + " " + line.split()[2]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cwire")}


def test_loaded_stage_adds_the_wiring_scaled_inside_the_stage():
    text = stage_load.loaded_stage(SCHEMATIC, EXTRACTED, 0.5)
    assert added(text) == pytest.approx({"xp vss": 2e-15, "c rb": 1e-15, "pm vdd": 0.75e-15})
    lines = text.splitlines()
    assert lines[0].startswith(".subckt stage") and lines[-1] == ".ends stage"
    assert lines.index("XMpsw c xp pm vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 $ two fingers") == 1
    assert "other" not in text
    assert added(stage_load.loaded_stage(SCHEMATIC, EXTRACTED, 2.0))["c rb"] == pytest.approx(4e-15)
    assert added(stage_load.loaded_stage(SCHEMATIC, EXTRACTED, 0.0)) == {}


def test_loaded_stage_refuses_a_garbled_or_foreign_extraction():
    with pytest.raises(measure.MeasureError):
        stage_load.loaded_stage(SCHEMATIC, EXTRACTED.replace("Cw1 c rb 2f", "Cw1 c rb"), 1.0)
    with pytest.raises(measure.MeasureError):
        stage_load.loaded_stage(SCHEMATIC, EXTRACTED.replace("Cw1 c rb 2f", "Cw1 c rb two"), 1.0)
    with pytest.raises(measure.MeasureError):
        stage_load.loaded_stage(SCHEMATIC, EXTRACTED.replace("Cw0 xp vss", "Cw0 xq vss"), 1.0)
    with pytest.raises(measure.MeasureError):
        stage_load.loaded_stage(SCHEMATIC, EXTRACTED.replace(".subckt stage", ".subckt tile"), 1.0)
    with pytest.raises(measure.MeasureError):
        stage_load.loaded_stage(SCHEMATIC, "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw")), 1.0)
    with pytest.raises(measure.MeasureError):
        stage_load.loaded_stage(SCHEMATIC.replace(".ends stage", ""), EXTRACTED, 1.0)
    with pytest.raises(ValueError):
        stage_load.loaded_stage(SCHEMATIC, EXTRACTED, -0.5)


def test_ring_cells_hold_the_channel_only_where_asked():
    text = stage_load.ring_cells("* the stage", "* the v2i", 5e-15)
    channel = [line for line in text.splitlines() if line.startswith("Cchannel")]
    assert {line.split()[1] for line in channel} == {f"p{k}" for k in range(9)}
    assert all(line.endswith(" 5e-15") for line in channel)
    assert text.index("Cchannel8") < text.index(".ends ring") < text.index("* the stage") < text.index("* the v2i")
    assert "Cchannel" not in stage_load.ring_cells("* the stage", "* the v2i", 0.0)
    with pytest.raises(ValueError):
        stage_load.ring_cells("* the stage", "* the v2i", -1e-15)
