import pytest

from phasering import spice
from phasering.benches import parts, ringruns, whole

FLAT_RING = ".subckt ring vctrl b0 b1 b2 rst ibias p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss\nC0 p0 vss 30f\n.ends ring\n"
SCHEMATIC_RING = FLAT_RING + ".subckt stage f r c vbp vbn b0 b1 b2 set rst vdd vss\n.ends stage\n"


def instances(text, subcircuit):
    return [line for line in text.splitlines() if line.strip() and line[0] in "xX" and line.split()[-1] == subcircuit]


def clear(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "RING_NETLIST"):
        monkeypatch.delenv(name, raising=False)


# WIRE ESTIMATE ON THE SCHEMATIC RING ONLY

def test_schematic_ring_carries_the_wire_estimate_once(monkeypatch):
    clear(monkeypatch)
    text = ringruns.spacing_deck("spacing", "tt", None, 2, 0.85, 20e-9, 5e-12, ["v(p0)"])
    assert len(instances(text, "wires_ring")) == 1
    assert len(instances(text, "ring_wired")) == 1
    assert "spice/ring.spice" in text and "spice/stage.spice" in text and "spice/v2i.spice" in text


@pytest.mark.parametrize("variable", ["SIGNOFF_NETLIST", "RING_NETLIST"])
def test_drawn_ring_holds_no_wire_estimate(monkeypatch, tmp_path, variable):
    clear(monkeypatch)
    netlist = tmp_path / "ring.spice"
    netlist.write_text(FLAT_RING)
    monkeypatch.setenv(variable, str(netlist))
    for text in (ringruns.spacing_deck("spacing", "tt", None, 2, 0.85, 20e-9, 5e-12, ["v(p0)"]),
                 parts.deck("ring fit", "tt", parts.LEAVES_RING, ["pll", "wires"], parts.ring_lines())):
        assert instances(text, "wires_ring") == []
        assert len(instances(text, "ring_wired")) == 1 and len(instances(text, "ring")) == 1
        assert "spice/ring.spice" not in text and "spice/stage.spice" not in text


def test_whole_deck_ring_is_wired_by_the_same_switch(monkeypatch, tmp_path):
    clear(monkeypatch)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_RING)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.ring_drawn(whole.LEAVES) is False
    netlist.write_text(FLAT_RING)
    assert spice.ring_drawn(whole.LEAVES) is True
    assert spice.ring_drawn(["bias", "pfd"]) is False


def test_pll_holds_the_wired_ring():
    text = (spice.ROOT / "spice" / "pll.spice").read_text()
    assert len(instances(text, "ring_wired")) == 1
    assert instances(text, "wires_ring") == [] and instances(text, "ring") == []


def test_netlist_without_a_ring_or_missing_fails(monkeypatch, tmp_path):
    clear(monkeypatch)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends bias\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SpiceError):
        spice.ring_drawn(parts.LEAVES_RING)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "gone.spice"))
    with pytest.raises(spice.SpiceError):
        spice.ring_drawn(parts.LEAVES_RING)
    clear(monkeypatch)
    monkeypatch.setenv("RING_NETLIST", str(tmp_path / "gone.spice"))
    with pytest.raises(spice.SpiceError):
        spice.netlist(parts.LEAVES_RING)
