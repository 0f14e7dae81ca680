import pytest

from phasering import rowtable

CONFIG = '''include = "signoff/demo.limits.toml"

[[spec]]
name = "decay"
figure = "ring.decay_ns"
max = 100
unit = "ns"
'''
LIMITS = '''[[spec]]
name = "f_max"
figure = "ring.f_max_mhz"
min = 800
unit = "MHz"

[[spec]]
name = "spacing"
figure = "spacing.error_ps"
max = 12

[[spec]]
name = "power"
figure = "inlock.power_mw"
max = 12
corners = ["tt"]
'''
VALUES = '''row,where,value,unit,netlist
f_max,tt,745.59,MHz,schematic
f_max,ff,934.16,MHz,schematic
spacing,tt sample 1,6.8,ps,schematic
spacing,tt sample 2,11.02,ps,schematic
spacing,tt sample 3,5.1,ps,schematic
'''


def project(tmp_path, values=VALUES):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    run = tmp_path / "run"
    (run / "spec" / "ring" / "ss").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    (run / "spec" / "ring" / "ss" / "command.log").write_text("# f_max_mhz = 1.0 in a comment\nf_max_mhz = 614.69\ndecay_ns = 0.87\n")
    return run


def by_name(found):
    return {row["name"]: values for row, values in found}


def test_rows_follow_the_include_first(tmp_path):
    project(tmp_path)
    assert [row["name"] for row in rowtable.rows(tmp_path, "demo")] == ["f_max", "spacing", "power", "decay"]


def test_judged_logged_and_missing_figures(tmp_path):
    run = project(tmp_path)
    found = by_name(rowtable.figures(tmp_path, "demo", run))
    assert found["f_max"] == {"tt": (745.59, True), "ss": (614.69, False), "ff": (934.16, True)}
    assert found["decay"] == {"ss": (0.87, False)}
    assert found["power"] == {}


@pytest.mark.parametrize("order", [(6.8, 11.02, 5.1), (11.02, 5.1, 6.8)])
def test_samples_give_the_worst_against_a_max(tmp_path, order):
    values = "row,where,value,unit,netlist\n" + "".join(f"spacing,tt sample {k},{v},ps,schematic\n" for k, v in enumerate(order))
    run = project(tmp_path, values)
    assert by_name(rowtable.figures(tmp_path, "demo", run))["spacing"]["tt"] == (11.02, True)


@pytest.mark.parametrize("order", [(745.59, 700.0), (700.0, 745.59)])
def test_samples_give_the_worst_against_a_min(order):
    assert rowtable.worst({"min": 800}, list(order)) == 700.0


def test_table_marks_logged_figures_and_corners_not_held(tmp_path):
    run = project(tmp_path)
    text = rowtable.table(tmp_path, "demo", run, before=run)
    assert "   * - f_max (MHz)\n     - 745.59\n     - (614.69)\n     - 934.16\n     - at least 800\n" in text
    assert "   * - power\n     - --\n     - \n     - \n     - at most 12\n     - -- / n/a / n/a\n" in text


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(rowtable.RowError):
        rowtable.rows(tmp_path, "demo")
    run = project(tmp_path, "row,where,value\nf_max,tt,fast\n")
    with pytest.raises(rowtable.RowError):
        rowtable.figures(tmp_path, "demo", run)
    (run / "spec" / "values.csv").write_text("name,corner\nf_max,tt\n")
    with pytest.raises(rowtable.RowError):
        rowtable.figures(tmp_path, "demo", run)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(rowtable.RowError):
        rowtable.figures(tmp_path, "demo", run)
