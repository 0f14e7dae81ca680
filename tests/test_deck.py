import pytest

from phasering import spice
from phasering.benches import deck


def write(folder, text):
    (folder / "blocks").mkdir()
    (folder / "blocks" / "inverter.spice").write_text(".subckt inverter a y vdd vss\n.ends inverter\n")
    (folder / "benches").mkdir()
    path = folder / "benches" / "bench.sp"
    path.write_text(text)
    return path


def test_kit_temperature_and_supply_come_from_the_corner(tmp_path):
    path = write(tmp_path, "* bench\n.lib /elsewhere/nokit/models.lib tt\n.temp 27\n.param supply=1.8\n"
                           ".include ../blocks/inverter.spice\nVdd vdd 0 {supply}\n.end\n")
    text = deck.deck(path, "ss")
    assert text.startswith("* bench\n")
    assert "nokit" not in text and ".temp 27" not in text and ".param supply=1.8" not in text
    assert ".temp 125" in text and ".param supply=1.71" in text
    assert f'.include "{tmp_path / "blocks" / "inverter.spice"}"' in text
    assert "Vdd vdd 0 {supply}" in text


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        deck.deck(tmp_path / "absent.sp", "tt")


def test_missing_block_fails(tmp_path):
    path = write(tmp_path, "* bench\n.include ../blocks/absent.spice\n.end\n")
    with pytest.raises(spice.SpiceError):
        deck.deck(path, "tt")


def test_subckt_gives_one_definition_from_the_schematic():
    text = spice.subckt("selector", "selector_phase_load")
    lines = text.split("\n")
    assert lines[0] == ".subckt selector_phase_load phase vdd vss"
    assert lines[-1] == ".ends selector_phase_load"
    assert ".subckt" not in "\n".join(lines[1:])


def test_subckt_absent_fails():
    with pytest.raises(spice.SpiceError):
        spice.subckt("selector", "absent")
