import pytest

from phasering import measure
from phasering.benches import ring_alone, ringruns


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
    band, vctrl, lowest = ringruns.alone_operating_point(tmp_path, "tt", 1.8, probe=probe)
    assert band == 3
    assert vctrl == pytest.approx(0.87, abs=1e-6)
    assert lowest == pytest.approx(780e6)


def test_operating_point_steps_down_from_a_fast_band(tmp_path):
    probe = linear([1400, 1200, 1000, 830, 650, 520, 430, 360], 1000)
    band, vctrl, lowest = ringruns.alone_operating_point(tmp_path, "tt", 1.8, probe=probe)
    assert band == 3
    assert vctrl == pytest.approx(0.82, abs=1e-6)
    assert lowest == pytest.approx(730e6)


def test_operating_point_of_a_slow_ring_stops_at_the_top_of_the_range(tmp_path):
    probe = linear([354, 330, 320, 300, 280, 260, 240, 220], 360)
    band, vctrl, lowest = ringruns.alone_operating_point(tmp_path, "tt", 1.8, probe=probe)
    assert band == 0 and vctrl == 1.3
    assert lowest == pytest.approx(354e6)


def test_operating_point_fails_where_vctrl_does_nothing(tmp_path):
    probe = linear([900, 850, 800, 780, 700, 650, 600, 550], 0)
    with pytest.raises(measure.MeasureError):
        ringruns.alone_operating_point(tmp_path, "tt", 1.8, probe=probe)


def test_schematic_deck_takes_spice_files_beside_the_signoff_netlist(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = ringruns.alone_deck("ring alone", "tt", 0, 1.2, 24e-9, 25e-12, ["v(p0)"], schematic=True)
    assert str(netlist) not in text
    assert "spice/ring.spice" in text and "spice/stage.spice" in text and "spice/v2i.spice" in text


# SPEED RATIO AND RUN LENGTH

def test_speed_ratio_is_extracted_over_schematic():
    assert ring_alone.speed_ratio(600e6, 1000e6) == pytest.approx(0.6)
    assert ring_alone.speed_ratio(1000e6, 600e6) == pytest.approx(1 / 0.6)


@pytest.mark.parametrize("extracted, schematic", [(0, 1e9), (6e8, 0), (float("nan"), 1e9), (6e8, -1e9)])
def test_speed_ratio_refuses_a_missing_frequency(extracted, schematic):
    with pytest.raises(measure.MeasureError):
        ring_alone.speed_ratio(extracted, schematic)


def test_spacing_stop_leaves_the_fit_its_cycles():
    assert ring_alone.spacing_stop(800e6) == pytest.approx(40e-9)
    assert ring_alone.spacing_stop(400e6) == pytest.approx(70e-9)
    assert ring_alone.spacing_stop(2e9) == pytest.approx(38e-9)
    with pytest.raises(measure.MeasureError):
        ring_alone.spacing_stop(0)


# PHASE-NODE WIRING

def wiring_netlist(extra=""):
    lines = [".subckt ring p0 p1 p2 p3 p4 p5 p6 p7 p8 vss", "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    lines += [f"Cw{k} p{k} vss {1 + k}e-15" for k in range(9)]
    lines += ["Cw20 p0 p7 2e-15", "Cw21 xs0_xp p3 0.5f", "Cw22 xs0_xp vss 7e-15", extra, ".ends ring"]
    return "\n".join(lines)


def test_phase_wiring_sums_every_capacitor_on_a_node():
    totals = ring_alone.phase_wiring(wiring_netlist())
    assert totals["p0"] == pytest.approx(3e-15)
    assert totals["p7"] == pytest.approx(10e-15)
    assert totals["p3"] == pytest.approx(4.5e-15)
    assert totals["p8"] == pytest.approx(9e-15)
    assert totals["p1"] == pytest.approx(2e-15)


def test_phase_wiring_of_a_schematic_is_none():
    assert ring_alone.phase_wiring(".subckt ring p0 vss\nX0 a b c d nfet\n.ends ring\n") is None


@pytest.mark.parametrize("extra", ["Cw30 p1 vss", "Cw30 p1 vss abc", "Cw30 p1 vss -1e-15"])
def test_phase_wiring_refuses_a_garbled_capacitor(extra):
    with pytest.raises(measure.MeasureError):
        ring_alone.phase_wiring(wiring_netlist(extra))


def test_phase_wiring_refuses_a_phase_without_wiring():
    text = "\n".join(line for line in wiring_netlist().splitlines() if not line.startswith("Cw4 "))
    with pytest.raises(measure.MeasureError):
        ring_alone.phase_wiring(text)


def test_wiring_spread_in_either_order():
    totals = {f"p{k}": (80 + 0.1 * k) * 1e-15 for k in range(9)}
    smallest, spread = ring_alone.wiring_spread(totals)
    assert smallest == pytest.approx(80e-15) and spread == pytest.approx(0.8e-15)
    reversed_totals = {f"p{k}": (80.8 - 0.1 * k) * 1e-15 for k in range(9)}
    smallest, spread = ring_alone.wiring_spread(reversed_totals)
    assert smallest == pytest.approx(80e-15) and spread == pytest.approx(0.8e-15)


def test_wiring_spread_refuses_a_missing_phase():
    with pytest.raises(measure.MeasureError):
        ring_alone.wiring_spread({f"p{k}": 80e-15 for k in range(8)})
    with pytest.raises(measure.MeasureError):
        ring_alone.wiring_spread({**{f"p{k}": 80e-15 for k in range(8)}, "p8": float("nan")})
