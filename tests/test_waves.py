"""Tests of the wrdata reader."""

from pathlib import Path

import numpy
import pytest

from phasering.waves import WaveError, read_wrdata, require

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_output():
    waves = read_wrdata(CASES / "pulse.txt")

    assert list(waves) == ["time", "v(p0)", "i(vdd)"]
    assert len(waves["time"]) == 119
    assert waves["time"][1] == 5e-13
    assert waves["v(p0)"][1] == 9e-3
    assert numpy.all(waves["i(vdd)"] == -1.8e-3)


def test_require_returns_vectors_in_order():
    waves = read_wrdata(CASES / "pulse.txt")

    current, voltage = require(waves, "I(Vdd)", "v(p0)")

    assert current is waves["i(vdd)"]
    assert voltage is waves["v(p0)"]


def test_require_names_missing_vector():
    waves = read_wrdata(CASES / "pulse.txt")

    with pytest.raises(WaveError, match=r"v\(p1\)"):
        require(waves, "v(p0)", "v(p1)")


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param("\n  \n", id="blank"),
    pytest.param(" time v(p0)\n", id="header only"),
    pytest.param(" time v(p0)\n 0 0.1\n 1e-12\n", id="short row"),
    pytest.param(" time v(p0)\n 0 0.1\n 1e-12 0.2 0.3\n", id="long row"),
    pytest.param(" time v(p0)\n 0 0.1\n 1e-12 abc\n", id="not a number"),
    pytest.param(" time v(p0)\n 0 0.1\n 1e-12 nan\n", id="nan"),
    pytest.param(" time v(p0)\n 0 0.1\n 0 0.2\n", id="time repeats"),
    pytest.param(" time v(p0)\n 1e-12 0.1\n 0 0.2\n", id="time falls"),
    pytest.param(" time v(p0) time v(p1)\n 0 0.1 0 0.2\n", id="no singlescale"),
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)

    with pytest.raises(WaveError):
        read_wrdata(path)
