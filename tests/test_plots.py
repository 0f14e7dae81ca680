import pytest

from phasering import plots


def test_tuning_table_reads_control_levels_and_bands(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("# band,0.5,0.85,1.2\n0,447.9,610.9,745.6\n7,250.0,368.5,477.1\n")
    control, table = plots.tuning_table(path)
    assert control == [0.5, 0.85, 1.2]
    assert table.shape == (2, 4) and table[1, 0] == 7 and table[0, 3] == pytest.approx(745.6)


def test_tuning_table_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.tuning_table(tmp_path / "tuning.csv")
    path = tmp_path / "tuning.csv"
    path.write_text("# band,0.5,0.85,1.2\n0,447.9,610.9\n")
    with pytest.raises(ValueError):
        plots.tuning_table(path)
