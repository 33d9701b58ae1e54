"""Drawn-row search post-step tests."""

import pytest

from violetmatchline import post
from violetmatchline.measure import MeasureError

from test_post import NS, TCLK, TIMING, VDD, approx, level, run, run_dir, write_wrdata  # noqa: F401

START = TIMING["twrite"]
STOP = START + 3 * TCLK
SL_CROSS = 0.1 * NS
EDGE = 0.06 * NS


def edge(start, stop, cross):
    """Knots of one edge crossing the midpoint at the time given."""
    return [(cross - EDGE / 2, start), (cross + EDGE / 2, stop)]


def traces(match_delay, miss_delay, match_right=True, miss_right=True, vdd=VDD):
    """Search line 15 rises into the match search and falls into the one-bit miss."""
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
    return {"v(se)": [(0.0, 0.0)], "v(match)": match, "v(xdut.sl15)": sl, "v(xdut.ml)": ml}


@pytest.mark.parametrize("match_delay, miss_delay, worst", [
    (1.5 * NS, 1.7 * NS, 1.7),
    (1.8 * NS, 1.2 * NS, 1.8),
])
def test_row_search_delays(run_dir, capsys, match_delay, miss_delay, worst):
    write_wrdata(run_dir / "row_search.txt", STOP, traces(match_delay, miss_delay), step=10e-12)
    code, figures, err = run("row_search", capsys)
    assert code == 0, err
    assert figures["wrong_decisions"] == 0
    assert figures["match_delay_ns"] == approx(match_delay / NS)
    assert figures["miss_delay_ns"] == approx(miss_delay / NS)
    assert figures["operating_delay_ns"] == approx(worst)
    assert figures["miss_level_mv"] == approx(45.0)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_row_search_delays_follow_the_supply(run_dir, capsys, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    write_wrdata(run_dir / "row_search.txt", STOP, traces(0.9 * NS, 1.1 * NS, vdd=vdd), step=10e-12)
    code, figures, err = run("row_search", capsys)
    assert code == 0, err
    assert figures["operating_delay_ns"] == approx(1.1)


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


# Match-line capacitance

def cml_traces(drawn, schematic, current=2e-6, start=2 * NS, stop=8 * NS):
    """Both MLs charged from ground by the same current from the start time."""
    traces = {}
    for node, capacitance in (("v(ml)", drawn), ("v(sml0)", schematic)):
        slope = current / capacitance
        traces[node] = [(0.0, 0.0), (start, 0.0), (stop, slope * (stop - start))]
    return traces


def test_row_cml_known_values(run_dir, capsys):
    write_wrdata(run_dir / "row_cml.txt", 8 * NS, cml_traces(24e-15, 20e-15), step=10e-12)
    code, figures, _ = run("row_cml", capsys)
    assert code == 0
    assert figures["cml_drawn_ff"] == approx(24.0)
    assert figures["cml_schematic_ff"] == approx(20.0)


def test_row_cml_reads_the_deck_current_and_start():
    assert post.deck_parameter(post.CML_DECK, "icharge") == pytest.approx(2e-6)
    assert post.deck_parameter(post.CML_DECK, "tcharge") == pytest.approx(2e-9)


def test_row_cml_ignores_a_kick_before_the_current(run_dir, capsys):
    traces = cml_traces(24e-15, 20e-15)
    traces["v(ml)"] = [(0.0, 0.0), (0.3 * NS, 0.1), (0.6 * NS, 0.0)] + traces["v(ml)"][1:]
    write_wrdata(run_dir / "row_cml.txt", 8 * NS, traces, step=10e-12)
    code, figures, _ = run("row_cml", capsys)
    assert code == 0
    assert figures["cml_drawn_ff"] == approx(24.0)


def test_deck_parameter_scales_and_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param icharge=500n\n.param other=3\n")
    assert post.deck_parameter(deck, "icharge") == pytest.approx(5e-7)
    assert post.deck_parameter(deck, "other") == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        post.deck_parameter(deck, "missing")


def test_row_cml_fails_when_a_line_never_charges(run_dir, capsys):
    traces = cml_traces(24e-15, 20e-15)
    traces["v(sml0)"] = [(0.0, 0.0)]
    write_wrdata(run_dir / "row_cml.txt", 8 * NS, traces, step=10e-12)
    code, _, err = run("row_cml", capsys)
    assert code == 1
    assert "crossing" in err
