import pytest

from phasering import measure
from phasering.benches import ringruns


def linear(base_mhz, slope_mhz_per_v):
    """A probe whose band b runs at base_mhz[b] at vmid and moves by slope_mhz_per_v a volt."""
    return lambda folder, corner, band, vctrl, vdd, netlist=None: (base_mhz[band] + slope_mhz_per_v * (vctrl - 0.85)) * 1e6


# DECK

def test_deck_is_the_ring_and_nine_buffers_alone(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = ringruns.alone_deck("ring alone", "tt", 3, 0.9, 38e-9, 6.25e-12, ["v(p0)"])
    assert "Xring vctrl b0 b1 b2 rst ibias_v2i p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd 0 ring" in text
    assert sum(line.startswith("Xbuffer") for line in text.splitlines()) == 9
    assert "wires_ring" not in text and "lane_loads" not in text and "wires_phase" not in text
    assert "spice/ring.spice" in text and "spice/stage.spice" in text and "spice/buffer.spice" in text
    assert "Vctrl vctrl 0 dc 0.9" in text


def test_deck_takes_signoff_netlist(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = ringruns.alone_deck("ring alone", "tt", 0, 0.85, 14e-9, 25e-12, ["v(p0)"])
    assert f'.include "{netlist}"' in text and "spice/ring.spice" not in text



def test_deck_takes_a_netlist_over_signoff_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "signoff_ring.spice"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = ringruns.alone_deck("ring alone", "tt", 0, 0.85, 14e-9, 25e-12, ["v(p0)"], tmp_path / "variant.spice")
    assert f'.include "{tmp_path / "variant.spice"}"' in text and "signoff_ring.spice" not in text

# OPERATING POINT

def test_operating_point_steps_up_from_a_slow_band(tmp_path):
    probe = linear([1400, 1200, 1000, 780, 650, 520, 430, 360], 1000)
    band, vctrl = ringruns.alone_operating_point(tmp_path, "tt", 1.8, probe=probe)
    assert band == 3
    assert vctrl == pytest.approx(0.87, abs=1e-6)


def test_operating_point_steps_down_from_a_fast_band(tmp_path):
    probe = linear([1400, 1200, 1000, 830, 650, 520, 430, 360], 1000)
    band, vctrl = ringruns.alone_operating_point(tmp_path, "tt", 1.8, probe=probe)
    assert band == 3
    assert vctrl == pytest.approx(0.82, abs=1e-6)


def test_operating_point_of_a_slow_ring_stops_at_the_top_of_the_range(tmp_path):
    probe = linear([354, 330, 320, 300, 280, 260, 240, 220], 360)
    band, vctrl = ringruns.alone_operating_point(tmp_path, "tt", 1.8, probe=probe)
    assert band == 0 and vctrl == 1.3


def test_operating_point_fails_where_vctrl_does_nothing(tmp_path):
    probe = linear([900, 850, 800, 780, 700, 650, 600, 550], 0)
    with pytest.raises(measure.MeasureError):
        ringruns.alone_operating_point(tmp_path, "tt", 1.8, probe=probe)
