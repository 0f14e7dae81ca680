from pathlib import Path

import pytest

from phasering.benches import subtraction

CASE = Path(__file__).parent / "cases" / "extracted_ring.spice"
PHASES = subtraction.PHASE_NODES
# Each phase node's ground and coupling in the case, fF
TOTALS = {"p0": 42, "p1": 44.5, "p2": 43.5, "p3": 43, "p4": 44, "p5": 45, "p6": 46, "p7": 47.5, "p8": 50}


def case():
    return subtraction.read_capacitors(CASE.read_text())


def femto(found):
    return {node: farads * 1e15 for node, farads in found.items()}


def garbled(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new)


# READING

@pytest.mark.parametrize("word, farads", [("3.1f", 3.1e-15), ("3.1e-15", 3.1e-15), ("1.2fF", 1.2e-15), ("0.044p", 4.4e-14),
                                          ("2meg", 2e6), ("5m", 5e-3), (".5", 0.5)])
def test_value_reads_spice_suffixes(word, farads):
    assert subtraction.value(word) == pytest.approx(farads, rel=1e-12)


def test_value_garbled_raises():
    with pytest.raises(subtraction.ExtractionError):
        subtraction.value("4x-15")


def test_read_capacitors_reads_every_form():
    capacitors = case()
    assert len(capacitors) == 13
    assert capacitors[1] == subtraction.Capacitor("C1", "p1", "vdd", 4.1e-14)
    assert capacitors[7] == subtraction.Capacitor("C7", "p7", "vss", 4.7e-14)


def test_wiring_sums_ground_and_coupling():
    assert femto(subtraction.wiring(case(), PHASES)) == pytest.approx(TOTALS)
    assert femto(subtraction.wiring(case(), ["xs8_xp"])) == pytest.approx({"xs8_xp": 3.5})


@pytest.mark.parametrize("old, new", [
    ("C9 p0 p1 2e-15", "C9 p0 p1"),
    ("C9 p0 p1 2e-15", "C9 p0 p1 2e-1x5"),
    ("C9 p0 p1 2e-15", "C9 p0 p1 -2e-15"),
    (".subckt ring", ".subckt rung"),
    (".ends ring", "* end"),
])
def test_garbled_netlist_raises(old, new):
    with pytest.raises(subtraction.ExtractionError):
        subtraction.read_capacitors(garbled(old, new))


def test_netlist_without_capacitors_raises():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("C", "+")))
    with pytest.raises(subtraction.ExtractionError):
        subtraction.read_capacitors(text)


def test_phase_node_without_wiring_raises():
    capacitors = subtraction.read_capacitors(garbled("C4 p4 vss 0.044p", "C4 p4b vss 0.044p"))
    with pytest.raises(subtraction.ExtractionError, match="p4"):
        subtraction.wiring(capacitors, PHASES)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(subtraction.ExtractionError):
        subtraction.main(["--corner", "tt", "--band", "0", "--vctrl", "1.0", "--netlist", str(tmp_path / "none.spice")])


def test_stage_outputs_follow_the_schematic():
    found = dict(subtraction.stage_outputs())
    assert found["xs0"] == "p0" and found["xs1"] == "p2" and found["xs5"] == "p1" and found["xs8"] == "p7"
    assert sorted(found.values()) == PHASES


# EQUALISING

def test_equalising_brings_every_phase_to_the_largest():
    added = femto(subtraction.equalising(case(), PHASES))
    assert added == pytest.approx({node: 50 - total for node, total in TOTALS.items()})
    assert femto(subtraction.wiring(subtraction.equalised(case(), PHASES), PHASES)) == pytest.approx({node: 50 for node in PHASES})


def test_equalising_picks_the_largest_in_either_order():
    assert femto(subtraction.equalising(case()[::-1], PHASES[::-1])) == pytest.approx(femto(subtraction.equalising(case(), PHASES)))
    assert femto(subtraction.equalising(case(), ["p0", "p7"])) == pytest.approx({"p0": 5.5, "p7": 0})
    assert femto(subtraction.equalising(case(), ["p7", "p0"])) == pytest.approx({"p7": 0, "p0": 5.5})


def test_equalised_adds_ground_capacitors_only():
    added = subtraction.equalised(case(), PHASES)[len(case()):]
    assert len(added) == 8 and all(capacitor.second == subtraction.GROUND for capacitor in added)
    assert "p8" not in {capacitor.first for capacitor in added}


# GROUNDING

def test_grounded_moves_each_coupling_to_ground_on_both_nets():
    capacitors = subtraction.grounded(case())
    assert femto(subtraction.wiring(capacitors, PHASES + ["xs8_xp"])) == pytest.approx(TOTALS | {"xs8_xp": 3.5})
    assert all(capacitor.first in subtraction.SUPPLIES or capacitor.second in subtraction.SUPPLIES for capacitor in capacitors)
    moved = [capacitor for capacitor in capacitors if capacitor.name.startswith("C9")]
    assert {(capacitor.first, capacitor.second, capacitor.farads) for capacitor in moved} == {("p0", "vss", 2e-15), ("p1", "vss", 2e-15)}


def test_grounded_keeps_supply_capacitors():
    capacitors = subtraction.grounded(case())
    assert subtraction.Capacitor("C1", "p1", "vdd", 4.1e-14) in capacitors
    assert len(capacitors) == len(case()) + 3


# VARIANTS

@pytest.mark.parametrize("name", list(subtraction.VARIANTS))
def test_rewritten_netlist_reads_back(name):
    capacitors = subtraction.VARIANTS[name](case())
    text = subtraction.rewritten(CASE.read_text(), capacitors)
    back = subtraction.read_capacitors(text)
    assert [(capacitor.name, capacitor.first, capacitor.second) for capacitor in back] == \
           [(capacitor.name, capacitor.first, capacitor.second) for capacitor in capacitors]
    assert [capacitor.farads for capacitor in back] == pytest.approx([capacitor.farads for capacitor in capacitors], rel=1e-6)
    assert "X1 p2 xs1_sb0 sky130_fd_pr__cap_mim_m3_1" in text and text.rstrip().endswith(".ends ring")


def test_variants_leave_the_phase_totals_as_meant():
    for name, expected in (("extracted", TOTALS), ("equalised", {node: 50 for node in PHASES}), ("grounded", {node: 50 for node in PHASES})):
        assert femto(subtraction.wiring(subtraction.VARIANTS[name](case()), PHASES)) == pytest.approx(expected)
