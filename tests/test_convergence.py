import json

import pytest

from phasering.benches import convergence


def record(folder, setting, errors, wall=60.0):
    (folder / setting).mkdir()
    figures = {"errors_ps": errors, "spacing_ps": [1.0] * 3, "up_ps_last_10": 250.0, "dn_ps_last_10": 260.0,
               "zero_mv_change": 0.5, "power_mw_last_10": 11.0, "time_points": 100, "wall_s": wall}
    (folder / setting / "record.json").write_text(json.dumps(figures))


def test_compare_measures_from_the_finest_finished_setting(tmp_path, capsys):
    record(tmp_path, "coarse", [300.0, 100.0, -50.0])
    record(tmp_path, "charge", [290.0, 95.0, -70.0])
    convergence.compare(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "# differences from setting charge"
    coarse = next(line for line in lines if line.startswith("coarse:"))
    assert "phase error worst difference 20.00 ps (cycle 2)" in coarse


def test_compare_fails_with_no_finished_setting(tmp_path):
    with pytest.raises(ValueError):
        convergence.compare(tmp_path)


def test_settings_run_from_the_defaults_to_finer_charge():
    assert convergence.SETTINGS["coarse"] == ({}, 25e-12)
    assert convergence.SETTINGS["charge"][0]["chgtol"] < 1e-14
