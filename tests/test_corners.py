import pytest

from phasering import corners, spice


def test_corners_of_the_limits():
    known = corners.corners()
    assert known["ss"] == {"process": "ss", "vdd": 1.71, "temp": 125.0, "res": "high", "cap": "high"}
    assert known["ff"]["temp"] == -40.0


def test_unknown_corner_raises():
    with pytest.raises(corners.CornerError):
        corners.corner("nokit")


def test_slow_corner_takes_high_passives(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = "\n".join(corners.model_lines("ss"))
    assert "parameters_res_high" in text and "parameters_cap_high" in text
    assert "parameters_fet_ss" in text and "res_nom" not in text


def test_header_moves_temperature_and_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = corners.header("tt", vdd=1.71, temp=-40)
    assert ".temp -40\n" in text and ".param vdd=1.71\n" in text and ".temp 27" not in text


def test_signoff_header_is_used_and_moved(monkeypatch, tmp_path):
    given = tmp_path / "header.spice"
    given.write_text(".include models\n.temp 125\n.param vdd=1.71\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert str(given) in corners.header("ss")
    moved = corners.header("ss", temp=-40)
    assert ".temp -40" in moved and ".temp 125" not in moved and ".include models" in moved
    with pytest.raises(corners.CornerError):
        corners.header("tt")


def test_crossings_cross_supply_temperature_and_passives(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    cold = corners.header("ss_cold")
    assert ".temp -40\n" in cold and ".param vdd=1.71\n" in cold and "parameters_fet_ss" in cold
    low = "\n".join(corners.model_lines("ss_rc_low"))
    assert "parameters_res_low" in low and "parameters_cap_low" in low and "parameters_fet_ss" in low
    high = "\n".join(corners.model_lines("ff_rc_high"))
    assert "parameters_res_high" in high and "parameters_fet_ff" in high
    assert corners.corner("ff_hot") == {"process": "ff", "vdd": 1.71, "temp": 125.0, "res": "low", "cap": "low"}
    assert "ff_hot" not in corners.corners()


def test_signoff_never_runs_a_crossing(monkeypatch, tmp_path):
    given = tmp_path / "header.spice"
    given.write_text(".include models\n.temp 125\n.param vdd=1.71\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    with pytest.raises(corners.CornerError):
        corners.header("ss_cold")


def test_printed_values():
    assert spice.values("f_min_mhz = 309.1\n# band 0\nlock_cycles = 106\n") == {"f_min_mhz": 309.1, "lock_cycles": 106.0}


def test_ngspice_error_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "broken", "* broken deck\nX1 a b nosuchcell\n.tran 1p 1n\n.end\n", minutes=1)
