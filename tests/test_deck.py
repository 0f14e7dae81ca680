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


def test_crossings_set_process_supply_temperature_and_passives(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    path = write(tmp_path, "* bench\n.param vdd=1.8\n.include ../blocks/inverter.spice\nVdd vdd 0 {vdd}\n.end\n")
    hot = deck.deck(path, "ff_hot")
    assert ".temp 125\n" in hot and ".param vdd=1.71\n" in hot and ".param supply=1.71\n" in hot
    assert ".param vdd=1.8" not in hot and hot.count(".param vdd=") == 1
    assert "parameters_fet_ff" in hot and "parameters_res_low" in hot and "res_low__cap_low" in hot
    cold = deck.deck(path, "ss_cold")
    assert ".temp -40\n" in cold and "parameters_fet_ss" in cold and "parameters_cap_high" in cold
    crossed = deck.deck(path, "ss_rc_low")
    assert "parameters_fet_ss" in crossed and "parameters_res_low" in crossed and "res_nom" not in crossed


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
