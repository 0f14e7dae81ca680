import pytest

from phasering.benches import wireload


def test_every_phase_node_gets_the_added_wiring_once():
    text = wireload.deck("tt", 20e-15)
    added = [line for line in text.split("\n") if line.startswith("Cadded")]
    assert sorted(line.split()[1] for line in added) == [f"p{stage}" for stage in range(9)]
    assert all(line.split()[3] == "2e-14" for line in added)
    assert text.index("Cadded0") < text.index(".option method=trap klu")


def test_negative_wiring_fails():
    with pytest.raises(ValueError):
        wireload.deck("tt", -1e-15)


def test_unknown_corner_fails():
    with pytest.raises(Exception):
        wireload.deck("nokit", 20e-15)
