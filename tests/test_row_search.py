"""Drawn-row search post-step tests."""

import pytest

from test_post import NS, TCLK, TIMING, VDD, approx, level, run, run_dir, write_wrdata  # noqa: F401

START = TIMING["twrite"]
STOP = START + 3 * TCLK
SL_CROSS = 0.1 * NS
EDGE = 0.06 * NS
CLEAR = 0.25 * NS


def edge(start, stop, cross):
    """Knots of one edge crossing the midpoint at the time given."""
    return [(cross - EDGE / 2, start), (cross + EDGE / 2, stop)]


def phases(seb_delay, se_l_delay, vdd=VDD):
    """SE crossing mid-supply at the bench's SE edges in every cycle, seb_l and se_l following it."""
    se, seb_l, se_l = [(0.0, 0.0)], [(0.0, vdd)], [(0.0, 0.0)]
    for cycle in range(3):
        rise = START + cycle * TCLK + TIMING["tse_rise"]
        fall = START + cycle * TCLK + TIMING["tse_fall"]
        se += edge(0.0, vdd, rise) + edge(vdd, 0.0, fall)
        seb_l += edge(vdd, 0.0, rise + seb_delay) + edge(0.0, vdd, fall + seb_delay)
        se_l += edge(0.0, vdd, rise + se_l_delay) + edge(vdd, 0.0, fall + se_l_delay)
    return {"v(se)": se, "v(xdut.seb_l)": seb_l, "v(xdut.se_l)": se_l}


def traces(match_delay, miss_delay=CLEAR, match_right=True, miss_right=True, vdd=VDD, seb_delay=0.08 * NS,
           se_l_delay=0.12 * NS):
    """Search line 15 rises into the match search and falls into the one-bit miss.

    A following latch clears the matched line CLEAR after the SL edge by default, at the SE rise.
    """
    sl_rise = START + TCLK + SL_CROSS
    sl_fall = START + 2 * TCLK + SL_CROSS
    sl = [(0.0, 0.0)] + edge(0.0, vdd, sl_rise) + edge(vdd, 0.0, sl_fall)
    match = [(0.0, 0.0)]
    if match_right:
        match += edge(0.0, vdd, sl_rise + match_delay)
        if miss_right:
            match += edge(vdd, 0.0, sl_fall + miss_delay)
    elif not miss_right:
        match += edge(0.0, vdd, sl_fall + miss_delay)
    strobe = START + 2 * TCLK + TIMING["tse_fall"]
    ml = level(0.0, [(strobe - 0.5 * NS, 0.045), (strobe + 0.3 * NS, 0.0)])
    return {"v(match)": match, "v(xdut.sl15)": sl, "v(xdut.ml)": ml, **phases(seb_delay, se_l_delay, vdd)}


# The latch closes at the later of its clocks, so a miss cleared at the SE rise settles there, and an edge
# after the close or a late match sets the path after the strobe.
@pytest.mark.parametrize("match_delay, miss_delay, seb_delay, se_l_delay, miss, worst, after", [
    (1.2 * NS, CLEAR, 0.08 * NS, 0.12 * NS, 1.72, 1.72, 0.12),
    (1.2 * NS, CLEAR, 0.15 * NS, 0.05 * NS, 1.75, 1.75, 0.15),
    (1.2 * NS, 1.9 * NS, 0.08 * NS, 0.12 * NS, 1.9, 1.9, 0.3),
    (1.8 * NS, CLEAR, 0.08 * NS, 0.12 * NS, 1.72, 1.8, 0.2),
])
def test_row_search_delays(run_dir, capsys, match_delay, miss_delay, seb_delay, se_l_delay, miss, worst, after):
    data = traces(match_delay, miss_delay, seb_delay=seb_delay, se_l_delay=se_l_delay)
    write_wrdata(run_dir / "row_search.txt", STOP, data, step=10e-12)
    code, figures, err = run("row_search", capsys)
    assert code == 0, err
    assert figures["wrong_decisions"] == 0
    assert figures["match_delay_ns"] == approx(match_delay / NS)
    assert figures["miss_delay_ns"] == approx(miss)
    assert figures["operating_delay_ns"] == approx(worst)
    assert figures["after_strobe_ns"] == approx(after)
    assert figures["miss_level_mv"] == approx(45.0)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_row_search_delays_follow_the_supply(run_dir, capsys, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    write_wrdata(run_dir / "row_search.txt", STOP, traces(0.9 * NS, 1.75 * NS, vdd=vdd), step=10e-12)
    code, figures, err = run("row_search", capsys)
    assert code == 0, err
    assert figures["operating_delay_ns"] == approx(1.75)


@pytest.mark.parametrize("match_right, miss_right, wrong", [
    (False, True, 1),
    (True, False, 1),
    (False, False, 2),
])
def test_row_search_counts_wrong_decisions(run_dir, capsys, match_right, miss_right, wrong):
    write_wrdata(run_dir / "row_search.txt", STOP, traces(1.5 * NS, 1.5 * NS, match_right, miss_right))
    code, figures, err = run("row_search", capsys)
    assert code == 0, err
    assert figures["wrong_decisions"] == wrong
    assert "operating_delay_ns" not in figures


def test_row_search_counts_undecided_output(run_dir, capsys):
    data = traces(1.5 * NS, 1.5 * NS)
    data["v(match)"] = [(0.0, 0.5 * VDD)]
    write_wrdata(run_dir / "row_search.txt", STOP, data)
    code, figures, err = run("row_search", capsys)
    assert code == 0, err
    assert figures["wrong_decisions"] == 2


def test_row_search_fails_on_missing_vector(run_dir, capsys):
    data = traces(1.5 * NS, 1.5 * NS)
    del data["v(xdut.sl15)"]
    write_wrdata(run_dir / "row_search.txt", STOP, data)
    code, figures, err = run("row_search", capsys)
    assert code == 1
    assert "v(xdut.sl15)" in err
    assert "operating_delay_ns" not in figures


@pytest.mark.parametrize("node", ["v(xdut.se_l)", "v(xdut.seb_l)", "v(se)"])
def test_row_search_fails_without_a_phase(run_dir, capsys, node):
    data = traces(1.2 * NS)
    del data[node]
    write_wrdata(run_dir / "row_search.txt", STOP, data)
    code, figures, err = run("row_search", capsys)
    assert code == 1
    assert node in err
    assert "after_strobe_ns" not in figures


def test_row_search_fails_when_the_latch_never_closes(run_dir, capsys):
    data = traces(1.2 * NS)
    data["v(xdut.se_l)"] = [(0.0, VDD)]
    write_wrdata(run_dir / "row_search.txt", STOP, data)
    code, figures, err = run("row_search", capsys)
    assert code == 1
    assert "fall crossing" in err
    assert "operating_delay_ns" not in figures


def test_row_search_fails_on_garbled_file(run_dir, capsys):
    (run_dir / "row_search.txt").write_text(" time v(match)\n0.0 nonsense\n")
    code, figures, _ = run("row_search", capsys)
    assert code == 1
    assert not figures


def test_row_search_fails_without_waveforms(run_dir, capsys):
    code, figures, err = run("row_search", capsys)
    assert code == 1
    assert "row_search.txt" in err
    assert not figures
