import os

import pytest

from phasering import benchtimes


def make_run(root, bench, where, start, end, name="command"):
    folder = root / bench / where
    folder.mkdir(parents=True)
    started, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    started.write_text("cmd\n")
    log.write_text("log\n")
    os.utime(started, (start, start))
    os.utime(log, (end, end))


def test_known_times(tmp_path):
    make_run(tmp_path, "spec/ring", "tt", 1000, 1600)
    make_run(tmp_path, "spec/ring", "ss", 1000, 2200)
    make_run(tmp_path, "spec/preset", "tt", 500, 530, name="run")
    found = benchtimes.runs(tmp_path)
    table = benchtimes.sums(found)
    assert table["spec/ring"] == [1800.0, 2]
    assert table["spec/preset"] == [30.0, 1]
    assert benchtimes.longest(found) == ("spec/ring", "ss", 1200.0)


def test_layout_tools_are_not_bench_runs(tmp_path):
    make_run(tmp_path, "spec/ring_alone", "tt", 0, 90)
    make_run(tmp_path, "cells", "ring", 0, 5, name="extract")
    (tmp_path / "drc").mkdir()
    for name in ("magic_drc", "main"):
        (tmp_path / "drc" / f"{name}.log.cmd").write_text("cmd\n")
        (tmp_path / "drc" / f"{name}.log").write_text("log\n")
    found = benchtimes.runs(tmp_path)
    assert found == [("spec/ring_alone", "tt", 90.0)]


def test_only_layout_tools_is_no_bench_run(tmp_path):
    make_run(tmp_path, "cells", "ring", 0, 5, name="extract")
    with pytest.raises(benchtimes.TimesError):
        benchtimes.runs(tmp_path)


def test_longest_either_order(tmp_path):
    make_run(tmp_path, "spec/a", "tt", 0, 100)
    make_run(tmp_path, "spec/b", "tt", 0, 300)
    assert benchtimes.longest(benchtimes.runs(tmp_path))[0] == "spec/b"
    found = list(reversed(benchtimes.runs(tmp_path)))
    assert benchtimes.longest(found)[0] == "spec/b"


def test_unfinished_run_fails(tmp_path):
    folder = tmp_path / "spec" / "ring" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cmd\n")
    with pytest.raises(benchtimes.TimesError):
        benchtimes.runs(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(benchtimes.TimesError):
        benchtimes.runs(tmp_path)
    with pytest.raises(benchtimes.TimesError):
        benchtimes.runs(tmp_path / "absent")
    assert benchtimes.main([str(tmp_path / "absent")]) == 1


def test_log_older_than_start_fails(tmp_path):
    make_run(tmp_path, "spec/ring", "tt", 2000, 1000)
    with pytest.raises(benchtimes.TimesError):
        benchtimes.runs(tmp_path)


def test_fault_wrapper_is_not_counted_twice(tmp_path):
    # A fault's folder holds its patch and run logs, which span the bench it reruns further down.
    make_run(tmp_path, "spec/model", "tt", 0, 600)
    make_run(tmp_path, "faults", "quarter", 1000, 1700, name="run")
    faults = tmp_path / "faults" / "quarter"
    (faults / "patch.log.cmd").write_text("cmd\n")
    (faults / "patch.log").write_text("log\n")
    make_run(faults / "run", "spec/model", "tt", 1010, 1690)
    table = benchtimes.sums(benchtimes.runs(tmp_path))
    assert table == {"faults/quarter/run/spec/model": [680.0, 1], "spec/model": [600.0, 1]}


def test_total_over_folders(tmp_path, capsys):
    make_run(tmp_path / "pll", "spec/ring", "tt", 0, 600)
    make_run(tmp_path / "pll", "spec/spur", "tt", 0, 120)
    make_run(tmp_path / "ring", "spec/ring_alone", "ff", 0, 900)
    assert benchtimes.main(["--total", str(tmp_path / "pll"), str(tmp_path / "ring")]) == 0
    line = capsys.readouterr().out.strip()
    assert ": 27.0 in 3 runs" in line
    assert line.endswith("spec/ring_alone at ff, 15.0 min")


def test_total_fails_on_any_missing_folder(tmp_path):
    make_run(tmp_path / "pll", "spec/ring", "tt", 0, 600)
    assert benchtimes.main(["--total", str(tmp_path / "pll"), str(tmp_path / "absent")]) == 1
