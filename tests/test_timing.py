"""Timing reader tests."""

import pytest

from violetmatchline.timing import TIMING_FILE, TimingError, number, read_timing

GOOD = {
    "tclk": "4n",
    "tse_rise": "0.3n",
    "tse_fall": "1.7n",
    "tedge": "60p",
    "twrite": "2n",
    "twl_rise": "0.4n",
    "twl_fall": "1.6n",
}


def approx(expected, rel=1e-12):
    """Tolerance without pytest's 1e-12 absolute floor, which would pass any nanosecond value."""
    return pytest.approx(expected, rel=rel, abs=0.0)


def write(tmp_path, lines):
    path = tmp_path / "timing.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


def good_lines(**changes):
    values = {**GOOD, **changes}
    return ["* bench timing"] + [f".param {name}={value}" for name, value in values.items() if value is not None]


# Committed file

def test_reads_committed_file():
    timing = read_timing()
    assert timing["tclk"] == approx(4e-9)
    assert timing["tse_rise"] == approx(0.15e-9)
    assert timing["tse_fall"] == approx(1.8e-9)
    assert timing["tedge"] == approx(60e-12)
    assert timing["twrite"] == approx(2e-9)
    assert timing["twl_rise"] == approx(0.4e-9)
    assert timing["twl_fall"] == approx(1.6e-9)
    assert timing["rsource"] == approx(500.0)
    assert timing["cnext"] == approx(2e-15)


def test_default_path_is_bench_include():
    assert TIMING_FILE.name == "timing.inc"
    assert TIMING_FILE.parent.name == "benches"
    assert read_timing(TIMING_FILE) == read_timing()


# Values

@pytest.mark.parametrize("text, expected", [
    ("500", 500.0),
    ("2f", 2e-15),
    ("60p", 60e-12),
    ("4n", 4e-9),
    ("4N", 4e-9),
    ("3u", 3e-6),
    ("5m", 5e-3),
    ("5M", 5e-3),
    ("5meg", 5e6),
    ("5MEG", 5e6),
    ("2k", 2e3),
    ("1g", 1e9),
    ("1.5e-9", 1.5e-9),
    ("2.5E3", 2.5e3),
    ("-2.5n", -2.5e-9),
    (".5n", 0.5e-9),
])
def test_scale_suffixes(tmp_path, text, expected):
    # M is milli in SPICE and only MEG is mega, whatever the case
    timing = read_timing(write(tmp_path, good_lines() + [f".param value={text}"]))
    assert timing["value"] == approx(expected)


def test_number_without_file():
    assert number("4", "n") == approx(4e-9)
    assert number("4") == approx(4.0)
    with pytest.raises(TimingError):
        number("4", "x")


def test_names_are_lower_cased(tmp_path):
    lines = good_lines(tclk=None) + [".param TCLK=5n"]
    timing = read_timing(write(tmp_path, lines))
    assert timing["tclk"] == approx(5e-9)
    assert "TCLK" not in timing


def test_skips_comments_and_blank_lines(tmp_path):
    lines = ["* bench timing", "", "   ", "* .param tclk=9n"]
    lines += [f".param {name} = {value} ; {name}" for name, value in GOOD.items()]
    lines += ["; a whole-line comment", "\t.param cnext=2f  "]
    timing = read_timing(write(tmp_path, lines))
    assert timing["tclk"] == approx(4e-9)
    assert timing["tse_fall"] == approx(1.7e-9)
    assert timing["cnext"] == approx(2e-15)
    assert len(timing) == len(GOOD) + 1


# Failures

def test_missing_file(tmp_path):
    with pytest.raises(TimingError, match="no timing file"):
        read_timing(tmp_path / "absent.inc")


@pytest.mark.parametrize("line", [
    ".param tclk={2*twrite}",
    ".param a=1 b=2",
    ".param tclk=4 n",
    "tclk=4n",
    ".option reltol=1e-4",
    "+ tclk=4n",
])
def test_unparsed_line(tmp_path, line):
    with pytest.raises(TimingError, match="unparsed line"):
        read_timing(write(tmp_path, good_lines() + [line]))


@pytest.mark.parametrize("text", ["4x", "4q"])
def test_unknown_suffix(tmp_path, text):
    with pytest.raises(TimingError, match="unknown suffix"):
        read_timing(write(tmp_path, good_lines(tclk=text)))


def test_garbled_number(tmp_path):
    with pytest.raises(ValueError):
        read_timing(write(tmp_path, good_lines(tclk="4..5n")))


@pytest.mark.parametrize("name", list(GOOD))
def test_missing_parameter(tmp_path, name):
    with pytest.raises(TimingError, match=f"lacks {name}"):
        read_timing(write(tmp_path, good_lines(**{name: None})))


@pytest.mark.parametrize("rise, fall, clock", [
    ("1.7n", "0.3n", "4n"),
    ("0.3n", "0.3n", "4n"),
    ("0", "1.7n", "4n"),
    ("-0.1n", "1.7n", "4n"),
    ("0.3n", "4n", "4n"),
    ("0.3n", "4.5n", "4n"),
    ("4.2n", "4.5n", "4n"),
])
def test_se_edges_out_of_order(tmp_path, rise, fall, clock):
    with pytest.raises(TimingError, match="SE edges"):
        read_timing(write(tmp_path, good_lines(tse_rise=rise, tse_fall=fall, tclk=clock)))
