import pytest

from phasering import results

ROWS = {"f_max": {"name": "f_max", "min": 800, "unit": "MHz"}, "spacing": {"name": "spacing", "max": 12, "unit": "ps"},
        "bandwidth": {"name": "bandwidth", "min": 1.6, "max": 2.4}}


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_known_table(tmp_path):
    found = results.values(write(tmp_path, ["f_max,tt,1111.1,MHz,schematic", "f_max,ss,894,MHz,schematic",
                                            "f_max,ff,1370,MHz,schematic", "bandwidth,tt,2.1,MHz,schematic"]))
    text = results.table(ROWS, found)
    assert "| f_max | 1111 | 894 | 1370 | at least 800 MHz | yes |" in text
    assert "| bandwidth | 2.1 |  |  | 1.6 to 2.4 | yes |" in text
    assert "spacing" not in text


@pytest.mark.parametrize("order", [(9.0, 14.0), (14.0, 9.0)])
def test_worst_sample_either_order(tmp_path, order):
    found = results.values(write(tmp_path, [f"spacing,tt/{index},{value},ps,schematic" for index, value in enumerate(order)]))
    assert "| spacing | 14 (worst of 2) |  |  | at most 12 ps | no |" in results.table(ROWS, found)


@pytest.mark.parametrize("order", [(900.0, 790.0), (790.0, 900.0)])
def test_worst_of_a_min_row_either_order(tmp_path, order):
    found = results.values(write(tmp_path, [f"f_max,ss,{value},MHz,schematic" for value in order]))
    assert "| f_max |  | 790 (worst of 2) |  | at least 800 MHz | no |" in results.table(ROWS, found)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.values(tmp_path / "absent.csv")
    with pytest.raises(results.ResultsError):
        results.values(write(tmp_path, ["f_max,tt,fast,MHz,schematic"]))
    with pytest.raises(results.ResultsError):
        results.values(write(tmp_path, []))


def test_rewrite_needs_one_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{results.BEGIN}\nold\n{results.END}\nafter\n")
    results.rewrite(readme, "new")
    assert readme.read_text() == f"intro\n{results.BEGIN}\nnew\n{results.END}\nafter\n"
    readme.write_text("no block\n")
    with pytest.raises(results.ResultsError):
        results.rewrite(readme, "new")
