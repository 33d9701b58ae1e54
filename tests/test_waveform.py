"""Waveform reader tests."""

from pathlib import Path

import numpy as np
import pytest

from violetmatchline.waveform import WaveformError, read_wrdata, value_at

CASES = Path(__file__).parent / "cases"
HEADER = " time             v(ml)            i(vddml)\n"


def write(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return path


# Good file

def test_reads_every_vector_lower_cased():
    data = read_wrdata(CASES / "wrdata_search.txt")
    assert list(data) == ["time", "v(srch)", "v(xcam.ml3)", "i(vddml)"]
    np.testing.assert_allclose(data["v(xcam.ml3)"], [0.0, 0.06, 0.12, 0.18, 0.24])
    np.testing.assert_allclose(data["i(vddml)"], [0.0, -2.5e-5, -5e-5, -7.5e-5, -1e-4])


def test_drops_repeated_breakpoint_time():
    data = read_wrdata(CASES / "wrdata_search.txt")
    np.testing.assert_allclose(data["time"], [0.0, 1e-10, 2e-10, 3e-10, 4e-10])
    np.testing.assert_allclose(data["v(srch)"], [0.0, 0.0, 0.6, 1.2, 1.2])


def test_keeps_first_of_repeated_time(tmp_path):
    path = write(tmp_path, HEADER + "0 0 0\n1e-9 0.5 -1e-6\n1e-9 0.7 -2e-6\n2e-9 1.0 -3e-6\n")
    data = read_wrdata(path)
    np.testing.assert_allclose(data["v(ml)"], [0.0, 0.5, 1.0])


def test_selects_named_vectors_and_scale():
    data = read_wrdata(CASES / "wrdata_search.txt", names=["I(VDDML)"])
    assert list(data) == ["time", "i(vddml)"]
    assert data["i(vddml)"][-1] == pytest.approx(-1e-4)


def test_missing_name_is_reported():
    with pytest.raises(WaveformError, match=r"v\(ml7\)"):
        read_wrdata(CASES / "wrdata_search.txt", names=["v(xcam.ml3)", "v(ml7)"])


# Bad files

def test_missing_file():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "no_such_file.txt")


def test_truncated_row():
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(CASES / "wrdata_truncated.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    HEADER,
    "0 0 0\n1e-9 1 1\n",
    HEADER + "0 0 0\n1e-9 0.5\n",
    HEADER + "0 0 0\n1e-9 0.5 -1e-6 7\n",
    HEADER + "0 0 0\n1e-9 0,5 -1e-6\n",
    HEADER + "0 0 0\n1e-9 nan -1e-6\n",
    HEADER + "0 0 0\n1e-9 inf -1e-6\n",
    HEADER + "0 0 0\n2e-9 0.5 -1e-6\n1e-9 1.0 -2e-6\n",
    " time v(ml) time v(blb)\n0 0 0 0\n1e-9 1 1e-9 1\n",
], ids=["empty", "blank", "header-only", "no-header", "short-row", "long-row",
        "bad-token", "nan", "inf", "time-decreases", "repeated-scale"])
def test_garbled_file(tmp_path, text):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, text))


# Interpolation

def test_value_at_interpolates():
    t = [0.0, 1e-9, 3e-9]
    v = [0.0, 1.2, 0.2]
    assert value_at(t, v, 0.25e-9) == pytest.approx(0.3)
    assert value_at(t, v, 2e-9) == pytest.approx(0.7)
    assert value_at(t, v, 3e-9) == pytest.approx(0.2)


@pytest.mark.parametrize("time", [-1e-12, 3.001e-9, float("nan")])
def test_value_at_outside(time):
    with pytest.raises(WaveformError):
        value_at([0.0, 1e-9, 3e-9], [0.0, 1.2, 0.2], time)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 1.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.0]),
    ([], []),
])
def test_value_at_bad_trace(t, v):
    with pytest.raises(WaveformError):
        value_at(t, v, 0.5e-9)
