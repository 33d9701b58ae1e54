"""Bench post-step tests."""

import itertools
from pathlib import Path

import numpy as np
import pytest

from violetmatchline import pattern, post, timing
from violetmatchline.measure import MeasureError, expected_match_vector, priority_address
from violetmatchline.search_bench import Search, bisect

TIMING = timing.read_timing(Path(__file__).resolve().parent / "cases" / "timing.inc")
TCLK = TIMING["tclk"]
RISE = TIMING["tse_rise"]
FALL = TIMING["tse_fall"]
WRITE_END = pattern.ROWS * TIMING["twrite"]
HOLD_STROBE = TCLK + RISE + 10 * (FALL - RISE)
WRITTEN = pattern.TWO_ROW_WRITES * TIMING["twrite"]

NS = 1e-9
UA = 1e-6
NA = 1e-9
FEMTO = 1e15
VDD = 1.2
RAMP = 1e-15
LATCH = FALL + 0.2 * NS
BENCHES = ["macro", "energy", "ratio", "sense", "hold", "leakage", "phase_load", "latch_hold", "bias", "startup"]
TIMED = ["macro", "energy", "ratio", "sense", "hold", "phase_load", "latch_hold"]


def approx(expected, rel=1e-3, absolute=0.0):
    """Tolerance without pytest's 1e-12 absolute floor; printed figures carry four digits."""
    return pytest.approx(expected, rel=rel, abs=absolute)


def level(initial, changes):
    """Knots of a level that settles at each new value exactly at the time given."""
    knots = [(0.0, initial)]
    for time, value in changes:
        knots += [(time - RAMP, knots[-1][1]), (time, value)]
    return knots


def ramp(start, stop, cross, duration=0.1 * NS):
    """Knots of one edge crossing the midpoint at the time given."""
    return [(0.0, start), (cross - duration / 2, start), (cross + duration / 2, stop)]


def sample(stop, traces, step=50e-12):
    """Traces given as knots on one time axis holding every knot."""
    times = [np.arange(0.0, stop, step), [stop]]
    times += [[time for time, _ in knots] for knots in traces.values()]
    time = np.unique(np.round(np.concatenate(times), 18))
    time = time[time <= stop]
    data = {"time": time}
    for name, knots in traces.items():
        knot_times, values = zip(*knots)
        data[name] = np.interp(time, knot_times, values)
    return data


def write_wrdata(path, stop, traces, step=50e-12):
    data = sample(stop, traces, step)
    rows = [" ".join(f"{value: .15e}" for value in row) for row in zip(*data.values())]
    path.write_text(" " + "  ".join(data) + "\n" + "\n".join(rows) + "\n")


def run(bench, capsys):
    code = post.main([bench])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, err


def per_bit(match, miss, bias):
    return ((match + 15 * miss) / 16 + bias / 16) / 16


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "run.log").write_text("Initial Transient Solution\nNo. of Data Rows : 400\n")
    return tmp_path


# Energy

def shifted(traces, offset=WRITTEN):
    """Traces delayed by the write cycles that precede the searches."""
    return {name: [(0.0, knots[0][1])] + [(time + offset, value) for time, value in knots]
            for name, knots in traces.items()}


def search_pulse(cycle_zero, cycle_one):
    """Supply current drawn for 2 ns after each SE rise, negative as ngspice reports it."""
    return level(0.0, [(RISE, -cycle_zero), (RISE + 2 * NS, 0.0),
                       (TCLK + RISE, -cycle_one), (TCLK + RISE + 2 * NS, 0.0)])


def output(vdd, first, second, third=None):
    """Latched match output of consecutive searches."""
    values = [first, second] + ([] if third is None else [third])
    return level(0.0, [(cycle * TCLK + LATCH, value * vdd) for cycle, value in enumerate(values)])


def energy_traces(vdd, match_right=True, miss_right=True):
    return {
        "v(matchm)": output(vdd, 0, 1 if match_right else 0),
        "v(matchx)": output(vdd, 1, 0 if miss_right else 1),
        "v(vddm)": [(0.0, vdd)],
        "i(vvddm)": search_pulse(70 * UA, 40 * UA),
        "i(vvddx)": search_pulse(25 * UA, 10 * UA),
        "i(vvddb)": [(0.0, -2.5 * UA)],
        "i(vvddse)": [(0.0, -1.0 * UA)],
    }


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_energy_per_bit(run_dir, capsys, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    write_wrdata(run_dir / "energy.txt", WRITTEN + 2 * TCLK + 0.1 * NS, shifted(energy_traces(vdd)))
    code, figures, err = run("energy", capsys)
    assert code == 0, err

    # check against the cycle-1 pulses only
    match = vdd * 40 * UA * 2 * NS * FEMTO
    miss = vdd * 10 * UA * 2 * NS * FEMTO
    bias = vdd * 2.5 * UA * TCLK * FEMTO
    se = vdd * 1.0 * UA * TCLK * FEMTO
    assert figures["match_fj"] == approx(match)
    assert figures["miss_fj"] == approx(miss)
    assert figures["bias_fj"] == approx(bias)
    assert figures["se_driver_fj"] == approx(se)
    assert figures["fj_per_bit"] == approx(per_bit(match, miss, bias + se))


def test_energy_per_bit_known_value(run_dir, capsys):
    write_wrdata(run_dir / "energy.txt", WRITTEN + 2 * TCLK + 0.1 * NS, shifted(energy_traces(VDD)))
    code, figures, err = run("energy", capsys)
    assert code == 0, err
    assert figures["match_fj"] == approx(96.0)
    assert figures["miss_fj"] == approx(24.0)
    assert figures["bias_fj"] == approx(12.0)
    assert figures["se_driver_fj"] == approx(4.8)
    assert figures["fj_per_bit"] == approx(1.846875)

    # make sure swapped match and miss energies, or a dropped shared supply, would be caught
    swapped = per_bit(24.0, 96.0, 16.8)
    assert swapped == approx(5.784375)
    assert figures["fj_per_bit"] != approx(swapped)
    assert figures["fj_per_bit"] != approx(per_bit(96.0, 24.0, 12.0))
    assert figures["fj_per_bit"] != approx(per_bit(96.0, 24.0, 0.0))


def test_energy_breakdown_known_values(run_dir, capsys):
    write_wrdata(run_dir / "energy.txt", WRITTEN + 2 * TCLK + 0.1 * NS, shifted(energy_traces(VDD)))
    code, figures, err = run("energy", capsys)
    assert code == 0, err

    # the 2 ns pulse covers SE high, the 0.3 ns strobe window and what is left of it after that
    after = RISE + 2 * NS - FALL - 0.3 * NS
    assert after > 0
    assert figures["match_before_fj"] == approx(0.0, absolute=1e-3)
    assert figures["match_sense_fj"] == approx(VDD * 40 * UA * (FALL - RISE) * FEMTO)
    assert figures["match_strobe_fj"] == approx(VDD * 40 * UA * 0.3 * NS * FEMTO)
    assert figures["match_after_fj"] == approx(VDD * 40 * UA * after * FEMTO)
    assert figures["miss_sense_fj"] == approx(VDD * 10 * UA * (FALL - RISE) * FEMTO)
    assert figures["se_driver_per_line_fj"] == approx(VDD * 1.0 * UA * TCLK / 16 * FEMTO)
    assert figures["bias_per_line_fj"] == approx(VDD * 2.5 * UA * TCLK / 16 * FEMTO)
    for line in ("match", "miss"):
        parts = sum(figures[f"{line}_{name}_fj"] for name in post.PHASES_OF_CYCLE)
        assert parts == approx(figures[f"{line}_fj"])


@pytest.mark.parametrize("offset, window", [(-0.2 * NS, "sense"), (0.1 * NS, "strobe"), (0.5 * NS, "after"),
                                            (RISE / 2 - 0.05 * NS - FALL, "before")])
def test_energy_breakdown_places_a_pulse(run_dir, capsys, offset, window):
    # a 0.1 ns pulse of 50 uA at a known place around the cycle-1 strobe
    start = TCLK + FALL + offset
    traces = energy_traces(VDD)
    traces["i(vvddx)"] = level(0.0, [(start, -50 * UA), (start + 0.1 * NS, 0.0)])
    write_wrdata(run_dir / "energy.txt", WRITTEN + 2 * TCLK + 0.1 * NS, shifted(traces), step=10e-12)
    code, figures, err = run("energy", capsys)
    assert code == 0, err
    for name in post.PHASES_OF_CYCLE:
        expected = VDD * 50 * UA * 0.1 * NS * FEMTO if name == window else 0.0
        assert figures[f"miss_{name}_fj"] == approx(expected, absolute=1e-3)


def test_energy_breakdown_rejects_long_strobe_window(run_dir, monkeypatch):
    monkeypatch.setattr(post, "STROBE_WINDOW", TCLK)
    data = sample(2 * TCLK, energy_traces(VDD))
    with pytest.raises(MeasureError):
        post.phase_energies(data, "i(vvddx)", 1, TIMING, VDD)


@pytest.mark.parametrize("match_right, miss_right, node", [
    (False, True, "v(matchm)"),
    (True, False, "v(matchx)"),
])
def test_energy_fails_on_wrong_decision(run_dir, capsys, match_right, miss_right, node):
    write_wrdata(run_dir / "energy.txt", WRITTEN + 2 * TCLK + 0.1 * NS, shifted(energy_traces(VDD, match_right, miss_right)))
    code, figures, err = run("energy", capsys)
    assert code == 1
    assert node in err
    assert "fj_per_bit" not in figures


def test_energy_fails_on_undecided_output(run_dir, capsys):
    traces = energy_traces(VDD)
    traces["v(matchm)"] = [(0.0, 0.5 * VDD)]
    write_wrdata(run_dir / "energy.txt", WRITTEN + 2 * TCLK + 0.1 * NS, shifted(traces))
    code, _, err = run("energy", capsys)
    assert code == 1
    assert "undecided" in err


def test_missing_vector_fails_with_message(run_dir, capsys):
    traces = energy_traces(VDD)
    del traces["i(vvddb)"]
    write_wrdata(run_dir / "energy.txt", WRITTEN + 2 * TCLK + 0.1 * NS, shifted(traces))
    code, _, err = run("energy", capsys)
    assert code == 1
    assert "i(vvddb)" in err


# Ratio

ML_AT_STROBE = 0.1
RESTORE = 0.55 * NS


def ratio_traces(vdd, reference_right=True, ml_at_strobe=ML_AT_STROBE):
    strobe = TCLK + FALL
    traces = energy_traces(vdd)
    traces.update({
        "v(rmatchm)": output(vdd, 0, 1 if reference_right else 0),
        "v(rmatchx)": output(vdd, 1, 0),
        "v(xref.xrowx.ml0)": [(0.0, vdd), (TCLK + RISE + 0.1 * NS, vdd), (TCLK + 1.0 * NS, 0.16),
                              (strobe, ml_at_strobe), (strobe + 0.5 * NS, vdd)],
        "i(vvddrm)": search_pulse(20 * UA, 12 * UA),
        "i(vvddrse)": [(0.0, -0.5 * UA)],
        "i(vvddrx)": level(0.0, [(RISE, -5 * UA), (RISE + 2 * NS, 0.0),
                                 (TCLK + RISE, -3 * UA), (strobe, -40 * UA), (strobe + RESTORE, 0.0)]),
    })
    return traces


def test_ratio_known_values(run_dir, capsys):
    write_wrdata(run_dir / "ratio.txt", 2 * TCLK, ratio_traces(VDD))
    code, figures, err = run("ratio", capsys)
    assert code == 0, err

    # restore charge 40 uA x 0.55 ns over a 1.1 V swing
    assert figures["reference_cml_ff"] == approx(20.0)
    assert figures["cml_vdd2_fj"] == approx(28.8)

    active = per_bit(96.0, 24.0, 12.0 + 4.8)
    reference_match = VDD * 12 * UA * 2 * NS * FEMTO
    reference_miss = VDD * (3 * UA * (FALL - RISE) + 40 * UA * RESTORE) * FEMTO
    reference = per_bit(reference_match, reference_miss, 2.4)
    # by hand for the committed sense window of 1.55 ns
    assert FALL - RISE == approx(1.55 * NS)
    assert reference_miss == approx(31.98)
    assert reference == approx(1.995703125)
    assert figures["active_fj_per_bit"] == approx(active)
    assert figures["reference_miss_line_fj"] == approx(reference_miss)
    assert figures["reference_fj_per_bit"] == approx(reference)
    assert figures["energy_ratio"] == approx(active / reference)
    assert figures["energy_ratio"] != approx(reference / active)


def test_ratio_line_capacitance_follows_supply(run_dir, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    write_wrdata(run_dir / "ratio.txt", 2 * TCLK, ratio_traces(1.32))
    code, figures, err = run("ratio", capsys)
    assert code == 0, err
    capacitance = 40 * UA * RESTORE / (1.32 - ML_AT_STROBE) * FEMTO
    assert figures["reference_cml_ff"] == approx(capacitance)
    assert figures["cml_vdd2_fj"] == approx(capacitance * 1.32 ** 2)


def test_ratio_fails_on_wrong_reference_decision(run_dir, capsys):
    write_wrdata(run_dir / "ratio.txt", 2 * TCLK, ratio_traces(VDD, reference_right=False))
    code, _, err = run("ratio", capsys)
    assert code == 1
    assert "v(rmatchm)" in err


def test_ratio_fails_on_small_swing(run_dir, capsys):
    write_wrdata(run_dir / "ratio.txt", 2 * TCLK, ratio_traces(VDD, ml_at_strobe=0.7))
    code, figures, err = run("ratio", capsys)
    assert code == 1
    assert "swings only" in err
    assert "reference_cml_ff" not in figures


# Sense

SLOPE = 0.25 / NS
KNEE = RISE + 0.8 * NS
ONSET = 0.05 + SLOPE * (KNEE - RISE)
MISS_LEVEL = 0.12
CHARGE = 5 * UA
STATIC_TRIP = 0.15
LATCH_THRESHOLD = 0.45
RELEASE = RISE + 0.1 * NS
SENSE_END = TCLK + FALL + 0.3 * NS
ANALYSIS_TOTALS = (10.5, 14.7, 16.0)


def sense_traces(first, second, miss_level=MISS_LEVEL):
    """Match with a five-fold knee at ONSET, then the one-bit miss, to 0.3 ns past its strobe."""
    strobe = FALL
    ml = [(0.0, 0.05), (RISE, 0.05), (KNEE, ONSET), (strobe, ONSET + 5 * SLOPE * (strobe - KNEE)),
          (strobe + 0.1 * NS, VDD), (strobe + 0.3 * NS, VDD), (strobe + 0.6 * NS, 0.05),
          (TCLK + RISE, 0.05), (TCLK + 1.0 * NS, miss_level - 0.03),
          (TCLK + strobe, miss_level), (TCLK + strobe + 0.1 * NS, 0.05)]
    fb = [(0.0, VDD), (KNEE + 0.1 * NS, VDD), (KNEE + 0.2 * NS, 0.0), (FALL + 0.5 * NS, 0.0),
          (FALL + 0.6 * NS, VDD)]
    sns = [(0.0, 0.0), (KNEE, 0.1), (KNEE + 0.3 * NS, VDD), (FALL + 0.5 * NS, VDD), (FALL + 0.6 * NS, 0.0)]
    supply_current = level(0.0, [(TCLK + RISE, -CHARGE - 50 * UA), (TCLK + RISE + 0.1 * NS, -CHARGE),
                                 (TCLK + FALL, -80 * UA), (TCLK + FALL + 0.1 * NS, 0.0)])
    seb_l = [(0.0, VDD)] + ramp(VDD, 0.0, RELEASE)[1:] + [(FALL, 0.0), (FALL + 0.1 * NS, VDD)]
    return {"v(match)": output(VDD, first, second), "v(xdut.xrow.ml0)": ml, "v(xdut.xrow.xsa.fb)": fb,
            "v(xdut.xrow.xsa.sns)": sns, "i(vvddml)": supply_current,
            "v(xdut.seb_l)": seb_l}


def write_sweep(path, columns, start, stop, step):
    """A DC sweep as wrdata writes it, each column given as knots over the swept value."""
    sweep = np.round(np.arange(start, stop + step / 2, step), 12)
    data = {"v-sweep": sweep}
    for name, knots in columns.items():
        points, values = zip(*knots)
        data[name] = np.interp(sweep, points, values)
    rows = [" ".join(f"{value: .15e}" for value in row) for row in zip(*data.values())]
    path.write_text(" " + "  ".join(data) + "\n" + "\n".join(rows) + "\n")


def write_sense(run_dir, traces, trip=STATIC_TRIP, threshold=LATCH_THRESHOLD, totals=ANALYSIS_TOTALS):
    """The transient, the static sweeps (the latch's where a threshold is given) and ngspice's analysis times."""
    write_wrdata(run_dir / "sense.txt", SENSE_END, traces, step=20e-12)
    write_sweep(run_dir / "static.txt", {"v(xdut.xrow.ml0)": [(-0.2, -0.2), (0.3, 0.3)],
                                          "v(xdut.xrow.xsa.fb)": [(-0.2, VDD), (trip - 0.001, VDD), (trip + 0.001, 0.0)]},
                -0.2, 0.3, 0.0025)
    if threshold is not None:
        write_sweep(run_dir / "latch.txt", {"v(xdut.xrow.xsa.fb)": [(0.0, 0.0), (1.32, 1.32)],
                                             "v(match)": [(0.0, VDD), (threshold - 0.05, VDD), (threshold + 0.05, 0.0)]},
                    0.0, 1.32, 0.02)
    log = "".join(f"Total analysis time (seconds) = {total}\n" for total in totals)
    (run_dir / "run.log").write_text("Initial Transient Solution\n" + log)


def miss_dips(traces, first, second):
    """Two feedback-node dips of the missing line while SE is high, an early and a late one."""
    fb = traces["v(xdut.xrow.xsa.fb)"]
    dips = []
    for offset, low in ((0.5 * NS, first), (1.2 * NS, second)):
        middle = TCLK + RISE + offset
        dips += [(middle - 0.1 * NS, VDD), (middle, low), (middle + 0.1 * NS, VDD)]
    traces["v(xdut.xrow.xsa.fb)"] = fb + dips
    return traces


def test_sense_known_values(run_dir, capsys):
    assert ONSET == approx(0.25, rel=1e-12)
    write_sense(run_dir, sense_traces(1, 0))
    code, figures, err = run("sense", capsys)
    assert code == 0, err

    # the central difference blurs the knee by about one grid step of 1.3 ps
    assert figures["false_decisions"] == 0
    assert figures["onset_mv"] == approx(250.0, absolute=0.5)
    assert figures["miss_level_mv"] == approx(120.0)
    assert figures["onset_margin_mv"] == approx(130.0, absolute=0.5)
    assert figures["time_to_onset_ns"] == approx(0.8, absolute=0.005)
    assert figures["timing_margin_ns"] == approx((FALL - RISE) / NS - 0.8, absolute=0.005)

    # the sense node stands at 0.65 V when the feedback node falls through mid-supply
    assert figures["trip_mv"] == approx(650.0)
    assert figures["charge_ua"] == approx(5.0)

    # the line crosses the static trip 0.4 ns after SE rises, 0.3 ns after seb_l, 0.55 ns before fb falls
    assert figures["static_trip_mv"] == approx(150.0)
    assert figures["sense_margin_mv"] == approx(30.0)
    assert figures["overshoot_mv"] == approx(100.0, absolute=0.5)
    assert figures["release_to_trip_ns"] == approx(0.3)
    assert figures["trip_to_feedback_ns"] == approx(0.55)
    assert figures["static_sweep_s"] == approx(4.2)
    assert figures["latch_threshold_mv"] == approx(450.0)
    assert figures["miss_feedback_low_mv"] == approx(VDD * 1e3)
    assert figures["latch_input_margin_mv"] == approx(VDD * 1e3 - 450.0)


@pytest.mark.parametrize("first, second", [(0.9, 1.0), (1.0, 0.9)])
def test_sense_takes_lowest_miss_feedback(run_dir, capsys, first, second):
    write_sense(run_dir, miss_dips(sense_traces(1, 0), first, second))
    code, figures, err = run("sense", capsys)
    assert code == 0, err
    assert figures["miss_feedback_low_mv"] == approx(900.0)
    assert figures["latch_input_margin_mv"] == approx(450.0)


def test_sense_static_trip_follows_sweep(run_dir, capsys):
    write_sense(run_dir, sense_traces(1, 0), trip=0.2)
    code, figures, err = run("sense", capsys)
    assert code == 0, err
    assert figures["static_trip_mv"] == approx(200.0)
    assert figures["overshoot_mv"] == approx(50.0, absolute=0.5)
    assert figures["trip_to_feedback_ns"] == approx(0.35)


@pytest.mark.parametrize("name", ["static.txt", "latch.txt"])
def test_sense_fails_without_sweep(run_dir, capsys, name):
    write_sense(run_dir, sense_traces(1, 0))
    (run_dir / name).unlink()
    code, _, err = run("sense", capsys)
    assert code == 1
    assert name in err


def test_mismatch_sample_has_no_latch_sweep(run_dir, capsys):
    write_sense(run_dir, sense_traces(1, 0), threshold=None, totals=ANALYSIS_TOTALS[:2])
    code, figures, err = run("mismatch", capsys)
    assert code == 0, err
    assert figures["false_decisions"] == 0
    assert figures["sense_margin_mv"] == approx(30.0)
    assert figures["static_sweep_s"] == approx(4.2)
    assert figures["miss_feedback_low_mv"] == approx(VDD * 1e3)
    assert "latch_threshold_mv" not in figures and "latch_input_margin_mv" not in figures


@pytest.mark.parametrize("bench, analyses", [("mismatch", 3), ("sense", 2)])
def test_sense_fails_on_the_other_bench_log(run_dir, capsys, bench, analyses):
    write_sense(run_dir, sense_traces(1, 0), totals=ANALYSIS_TOTALS[:analyses])
    code, _, err = run(bench, capsys)
    assert code == 1
    assert f"times {analyses} analyses" in err


def test_sense_fails_on_garbled_sweep(run_dir, capsys):
    write_sense(run_dir, sense_traces(1, 0))
    text = (run_dir / "static.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (run_dir / "static.txt").write_text("\n".join(text) + "\n")
    code, _, err = run("sense", capsys)
    assert code == 1
    assert "not a number" in err


def test_sense_fails_when_sweep_starts_tripped(run_dir, capsys):
    write_sense(run_dir, sense_traces(1, 0))
    write_sweep(run_dir / "static.txt", {"v(xdut.xrow.ml0)": [(-0.2, -0.2), (0.3, 0.3)],
                                          "v(xdut.xrow.xsa.fb)": [(-0.2, 0.02), (0.3, 0.02)]}, -0.2, 0.3, 0.0025)
    code, _, err = run("sense", capsys)
    assert code == 1
    assert "already on" in err


def test_sense_fails_without_analysis_times(run_dir, capsys):
    write_sense(run_dir, sense_traces(1, 0), totals=(10.5,))
    code, _, err = run("sense", capsys)
    assert code == 1
    assert "analyses" in err


def test_sense_reports_decisions_when_the_kick_sets_the_feedback_off(run_dir, capsys):
    # the feedback node falls while the line is still under its static trip
    traces = sense_traces(1, 1)
    traces["v(xdut.xrow.xsa.fb)"] = [(0.0, VDD), (RISE + 0.3 * NS, VDD), (RISE + 0.4 * NS, 0.0),
                                     (FALL + 0.5 * NS, 0.0), (FALL + 0.6 * NS, VDD)]
    write_sense(run_dir, traces, trip=0.28)
    code, figures, err = run("sense", capsys)
    assert code == 0, err
    assert figures["false_decisions"] == 1
    assert figures["static_trip_mv"] == approx(280.0)
    assert "release_to_trip_ns" not in figures
    assert "trip_to_feedback_ns" not in figures


def test_sense_fails_when_run_ends_before_the_miss_latch_closes(run_dir, capsys):
    write_sense(run_dir, sense_traces(1, 0))
    write_wrdata(run_dir / "sense.txt", TCLK + FALL + 0.1 * NS, sense_traces(1, 0), step=20e-12)
    code, _, err = run("sense", capsys)
    assert code == 1
    assert "closed" in err


def test_sense_fails_when_feedback_never_falls(run_dir, capsys):
    traces = sense_traces(1, 0)
    traces["v(xdut.xrow.xsa.fb)"] = [(0.0, 0.0), (KNEE + 0.1 * NS, 0.0), (KNEE + 0.2 * NS, VDD)]
    write_sense(run_dir, traces)
    code, _, err = run("sense", capsys)
    assert code == 1
    assert "fall crossing" in err


def test_sense_fails_without_sense_node(run_dir, capsys):
    traces = sense_traces(1, 0)
    del traces["v(xdut.xrow.xsa.sns)"]
    write_sense(run_dir, traces)
    code, _, err = run("sense", capsys)
    assert code == 1
    assert "sns" in err


def test_sense_margin_keeps_sign(run_dir, capsys):
    write_sense(run_dir, sense_traces(1, 0, miss_level=0.3))
    code, figures, err = run("sense", capsys)
    assert code == 0, err
    assert figures["miss_level_mv"] == approx(300.0)
    assert figures["sense_margin_mv"] == approx(-150.0)
    assert figures["onset_margin_mv"] == approx(-50.0, absolute=0.5)


def test_sense_leaves_margin_unmeasured_when_onset_is_past_strobe(run_dir, capsys):
    # a straight ramp that latched right has no knee before the strobe
    traces = sense_traces(1, 0)
    strobe = FALL
    traces["v(xdut.xrow.ml0)"] = [(0.0, 0.05), (RISE, 0.05), (strobe, 0.4), (strobe + 0.3 * NS, VDD),
                                  (strobe + 0.6 * NS, 0.05), (TCLK + RISE, 0.05),
                                  (TCLK + strobe, MISS_LEVEL), (TCLK + strobe + 0.1 * NS, 0.05)]
    write_sense(run_dir, traces)
    code, figures, err = run("sense", capsys)
    assert code == 0, err
    assert figures["false_decisions"] == 0
    assert figures["miss_level_mv"] == approx(120.0)
    assert figures["sense_margin_mv"] == approx(30.0)
    assert "onset_margin_mv" not in figures
    assert "onset_mv" not in figures


@pytest.mark.parametrize("first, second, wrong", [(0, 0, 1), (1, 1, 1), (0, 1, 2)])
def test_sense_counts_false_decisions(run_dir, capsys, first, second, wrong):
    write_sense(run_dir, sense_traces(first, second))
    code, figures, err = run("sense", capsys)
    assert code == 0, err
    assert figures["false_decisions"] == wrong


# Hold

def hold_traces(dip=None, match_at_end=0):
    fb = [(0.0, VDD), (1.4 * NS, VDD), (1.6 * NS, 0.0), (2.0 * NS, 0.0), (2.3 * NS, VDD)]
    if dip is not None:
        time, low = dip
        fb += [(time - 0.1 * NS, VDD), (time, low), (time + 0.1 * NS, VDD)]
    ml = [(0.0, 0.0), (RISE, 0.0), (1.5 * NS, VDD), (2.0 * NS, VDD), (2.3 * NS, 0.0),
          (TCLK + RISE, 0.0), (TCLK + 1.0 * NS, 0.15), (10 * NS, 0.18), (HOLD_STROBE, 0.17),
          (HOLD_STROBE + 0.5 * NS, 0.5)]
    match = level(0.0, [(LATCH, VDD), (HOLD_STROBE + 0.2 * NS, match_at_end * VDD)])
    return {"v(match)": match, "v(xdut.xrow.ml0)": ml, "v(xdut.xrow.xsa.fb)": fb}


@pytest.mark.parametrize("dip, match_at_end, false_matches", [
    (None, 0, 0),
    ((12 * NS, 0.5), 0, 1),
    ((12 * NS, 0.65), 0, 0),
    ((HOLD_STROBE - 0.3 * NS, 0.5), 0, 1),
    ((TCLK + RISE - 0.3 * NS, 0.2), 0, 0),
    ((HOLD_STROBE + 0.5 * NS, 0.2), 0, 0),
    (None, 1, 1),
    ((12 * NS, 0.5), 1, 2),
])
def test_hold_false_matches(run_dir, capsys, dip, match_at_end, false_matches):
    write_wrdata(run_dir / "hold.txt", HOLD_STROBE + 1 * NS, hold_traces(dip, match_at_end))
    code, figures, err = run("hold", capsys)
    assert code == 0, err
    assert figures["false_matches"] == false_matches
    assert figures["max_ml_mv"] == approx(180.0)


def test_hold_fails_on_sparse_window(run_dir, capsys):
    traces = {"v(match)": [(0.0, 0.0)], "v(xdut.xrow.ml0)": [(0.0, 0.0)],
              "v(xdut.xrow.xsa.fb)": [(0.0, VDD)]}
    write_wrdata(run_dir / "hold.txt", HOLD_STROBE + 1 * NS, traces, step=3 * NS)
    code, _, err = run("hold", capsys)
    assert code == 1
    assert "too few samples" in err


# Leakage

def leakage_traces(currents):
    """Cell supply currents that settle after a start-up surge of 40 nA."""
    return {f"i(vvss{state})": [(0.0, 40 * NA), (2.5 * NS, current)] for state, current in currents.items()}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("state", ["0", "1", "x"])
def test_leakage_of_one_access_device(run_dir, capsys, state, sign):
    currents = {name: 0.0 for name in "01x"}
    currents[state] = sign * 0.3 * NA
    write_wrdata(run_dir / "leakage.txt", 4 * NS, leakage_traces(currents))
    code, figures, err = run("leakage", capsys)
    assert code == 0, err
    assert figures["cell_na"] > 0.0
    assert figures["cell_na"] == approx(0.3, rel=0.01)
    assert figures[f"cell_{state}_na"] == approx(0.3, rel=0.01)
    for other in set("01x") - {state}:
        assert figures[f"cell_{other}_na"] == 0.0


@pytest.mark.parametrize("order", list(itertools.permutations([0.3, 1.1, 0.7])))
def test_leakage_takes_worst_state(run_dir, capsys, order):
    currents = {state: value * NA for state, value in zip("01x", order)}
    write_wrdata(run_dir / "leakage.txt", 4 * NS, leakage_traces(currents))
    code, figures, err = run("leakage", capsys)
    assert code == 0, err
    assert figures["cell_na"] == approx(1.1)
    for state, value in zip("01x", order):
        assert figures[f"cell_{state}_na"] == approx(value)


# Bias

BIAS_STOP = 2.5e-6
BIAS_DEVICES = {"xpd": "pmos", "xpm": "pmos", "xnv": "nmos", "xnf": "nmos"}


def bias_traces(unit=0.75 * UA, load=3.6 * UA, margins=None):
    """Bias bench vectors that settle at 1 us, each loop device with the saturation margin given."""
    margins = margins or {"xpd": 0.30, "xpm": 0.25, "xnv": 0.40, "xnf": 0.09}
    traces = {
        "v(vddb)": [(0.0, 0.0), (0.1e-6, VDD)],
        "v(vbias)": [(0.0, VDD), (1e-6, 0.73)],
        "v(vref)": [(0.0, 0.0), (1e-6, 0.56)],
        "v(xbias.kickb)": [(0.0, 0.0), (0.1e-6, VDD), (0.2e-6, 0.0)],
        "i(vmlp)": [(0.0, 0.0), (1e-6, 16 * unit)],
        "i(vmls)": [(0.0, 0.0), (1.6e-6, 16 * load)],
    }
    for name, kind in BIAS_DEVICES.items():
        sign = -1.0 if kind == "pmos" else 1.0
        prefix = f"@n.xbias.{name}.nsg13_lv_{kind}"
        traces[f"{prefix}[vds]"] = [(0.0, 0.0), (1e-6, sign * (0.1 + margins[name]))]
        traces[f"{prefix}[vdss]"] = [(0.0, sign * 0.1)]
    return traces


def test_bias_known_values(run_dir, capsys):
    write_wrdata(run_dir / "bias.txt", BIAS_STOP, bias_traces(), step=10e-9)
    code, figures, err = run("bias", capsys)
    assert code == 0, err
    assert figures["unit_ua"] == approx(0.75)
    assert figures["mlsa_load_ua"] == approx(3.6)
    assert figures["charge_ua"] == approx(4.35)
    assert figures["vbias_mv"] == approx(730.0)
    assert figures["vref_mv"] == approx(560.0)
    assert figures["headroom_xpm_mv"] == approx(250.0)
    assert figures["headroom_mv"] == approx(90.0)


@pytest.mark.parametrize("order", list(itertools.permutations([0.30, 0.12, 0.45, 0.20])))
def test_bias_takes_smallest_headroom(run_dir, capsys, order):
    margins = dict(zip(BIAS_DEVICES, order))
    write_wrdata(run_dir / "bias.txt", BIAS_STOP, bias_traces(margins=margins), step=10e-9)
    code, figures, err = run("bias", capsys)
    assert code == 0, err
    assert figures["headroom_mv"] == approx(120.0)
    for name, margin in margins.items():
        assert figures[f"headroom_{name}_mv"] == approx(margin * 1e3)


def test_bias_fails_when_the_loop_never_starts(run_dir, capsys):
    write_wrdata(run_dir / "bias.txt", BIAS_STOP, bias_traces(unit=2 * NA), step=10e-9)
    code, figures, err = run("bias", capsys)
    assert code == 1
    assert "not started" in err
    assert "unit_ua" not in figures


def test_bias_fails_without_device_vectors(run_dir, capsys):
    traces = bias_traces()
    del traces["@n.xbias.xnf.nsg13_lv_nmos[vdss]"]
    write_wrdata(run_dir / "bias.txt", BIAS_STOP, traces, step=10e-9)
    code, _, err = run("bias", capsys)
    assert code == 1
    assert "xnf" in err


# Start-up

KICK_RISE = post.KICK_TIME + RISE
STARTUP_STOP = post.KICK_TIME + 2 * TCLK


def startup_traces(units=(0.75 * UA, 0.75 * UA), kickb=(0.0, 0.0), vbias_tail=(1.5 * NS, 1.0 * NS),
                   vref_tail=(2.5 * NS, 2.0 * NS), ml_peak=0.45):
    """Two bias copies that start, then a kick at the SE rise that returns linearly over each tail."""
    traces = {"v(se)": ramp(0.0, VDD, KICK_RISE)}
    for index, tag in enumerate("sf"):
        start = 1e-6 if tag == "s" else 10e-9
        traces[f"i(vprobe{tag})"] = [(0.0, 0.0), (start, 0.5 * units[index]), (2 * start + 0.5e-6, units[index])]
        traces[f"v(xbias{tag}.kickb)"] = [(0.0, 0.0), (start / 2, 0.6), (start, kickb[index])]
        for node, base, kick, tail in (("vbias", 0.73, -0.010, vbias_tail[index]),
                                       ("vref", 0.56, 0.020, vref_tail[index])):
            traces[f"v({node}{tag})"] = [(0.0, base), (KICK_RISE, base), (KICK_RISE + 0.1 * NS, base + kick),
                                         (KICK_RISE + 0.1 * NS + tail, base)]
        for row in range(16):
            traces[f"v(xrow{tag}{row}.ml)"] = [(0.0, 0.0), (KICK_RISE, 0.0), (KICK_RISE + 0.8 * NS, ml_peak),
                                               (post.KICK_TIME + FALL + 0.3 * NS, 0.0)]
    return traces


def linear_settle(kick, band, tail):
    return 0.1 * NS + tail * (1.0 - band / kick)


def test_startup_known_values(run_dir, capsys):
    write_wrdata(run_dir / "startup.txt", STARTUP_STOP, startup_traces(units=(0.70 * UA, 0.75 * UA)), step=5e-9)
    code, figures, err = run("startup", capsys)
    assert code == 0, err
    assert figures["failed_ramps"] == 0
    assert figures["unit_slow_ramp_ua"] == approx(0.70)
    assert figures["unit_fast_ramp_ua"] == approx(0.75)
    assert figures["vbias_kick_mv"] == approx(10.0)
    assert figures["vref_kick_mv"] == approx(20.0)
    # the current reaches 95% of its level 95% of the way up its last knot segment
    assert figures["start_slow_ramp_ns"] == approx(1e3 + 0.9 * 1.5e3, rel=1e-3)
    assert figures["start_fast_ramp_ns"] == approx(10 + 0.9 * 510, rel=1e-3)
    assert figures["settle_ns"] == approx(linear_settle(0.020, 0.005, 2.5 * NS) * 1e9, rel=1e-3)


@pytest.mark.parametrize("vbias_tail, vref_tail, expected", [
    ((6.0 * NS, 1.0 * NS), (1.0 * NS, 1.0 * NS), linear_settle(0.010, 0.002, 6.0 * NS)),
    ((1.0 * NS, 6.0 * NS), (1.0 * NS, 1.0 * NS), linear_settle(0.010, 0.002, 6.0 * NS)),
    ((1.0 * NS, 1.0 * NS), (1.0 * NS, 5.0 * NS), linear_settle(0.020, 0.005, 5.0 * NS)),
    ((1.0 * NS, 1.0 * NS), (5.0 * NS, 1.0 * NS), linear_settle(0.020, 0.005, 5.0 * NS)),
])
def test_startup_settle_takes_worst_node_and_copy(run_dir, capsys, vbias_tail, vref_tail, expected):
    traces = startup_traces(vbias_tail=vbias_tail, vref_tail=vref_tail)
    write_wrdata(run_dir / "startup.txt", STARTUP_STOP, traces, step=5e-9)
    code, figures, err = run("startup", capsys)
    assert code == 0, err
    assert figures["settle_ns"] == approx(expected * 1e9, rel=1e-3)


@pytest.mark.parametrize("units, kickb, failed", [
    ((2 * NA, 0.75 * UA), (0.0, 0.0), 1),
    ((0.75 * UA, 2 * NA), (0.0, 0.0), 1),
    ((0.75 * UA, 0.75 * UA), (0.9, 0.0), 1),
    ((2 * NA, 2 * NA), (0.0, 0.0), 2),
])
def test_startup_fails_on_a_failed_ramp(run_dir, capsys, units, kickb, failed):
    write_wrdata(run_dir / "startup.txt", STARTUP_STOP, startup_traces(units=units, kickb=kickb), step=5e-9)
    code, figures, err = run("startup", capsys)
    assert code == 1
    assert figures["failed_ramps"] == failed
    assert "settle_ns" not in figures
    assert "without current" in err


def test_startup_leaves_settling_unmeasured_when_a_line_misses(run_dir, capsys):
    write_wrdata(run_dir / "startup.txt", STARTUP_STOP, startup_traces(ml_peak=0.1), step=5e-9)
    code = post.main(["startup"])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert "did not match" in out
    assert "failed_ramps = 0" in out
    assert "settle_ns" not in out
    assert "kick_mv" not in out


def test_startup_fails_when_never_settled(run_dir, capsys):
    traces = startup_traces(vref_tail=(20 * NS, 1.0 * NS))
    write_wrdata(run_dir / "startup.txt", STARTUP_STOP, traces, step=5e-9)
    code, _, err = run("startup", capsys)
    assert code == 1
    assert "outside the band" in err


# Macro

VBIAS_KICK = 0.004
VREF_KICK = 0.009


MACRO_STOP = WRITE_END + 7 * TCLK + TIMING["ttail"]
ENCODER_DELAY = 0.1 * NS


def encoder_traces(vectors, wrong_addresses=(), wrong_valids=()):
    """Encoder outputs registered at each clock edge from the last write's to the idle cycle's.

    wrong_addresses holds (capture, bit) and wrong_valids the captures to flip, where capture 0 is the
    last write's, capture k + 1 that of search k, and the last the idle cycle's.
    """
    results = [(0, 0)] + [priority_address(vector) for vector in vectors] + [(0, 0)]
    changes = {f"v(addr{bit})": [] for bit in range(4)} | {"v(valid)": []}
    for capture, (address, valid) in enumerate(results):
        edge = WRITE_END + capture * TCLK + ENCODER_DELAY
        for bit in range(4):
            value = (address >> bit) & 1
            if (capture, bit) in wrong_addresses:
                value = 1 - value
            changes[f"v(addr{bit})"].append((edge, value * VDD))
        if capture in wrong_valids:
            valid = 1 - valid
        changes["v(valid)"].append((edge, valid * VDD))
    return {name: level(0.0, knots) for name, knots in changes.items()}


def macro_traces(wrong_cells=(), wrong_matches=(), wrong_addresses=(), wrong_valids=()):
    """Written cells, match outputs and encoder outputs as the ternary truth has them, with the flips given."""
    words = pattern.row_words()
    traces = {}
    for row, word in enumerate(words):
        written = row * TIMING["twrite"] + TIMING["twl_fall"]
        for bit in range(pattern.BITS) if row < 2 else [0]:
            state = pattern.cell_state(pattern.bit_of(word, bit))
            for side, value in zip(("qa", "qb"), state):
                if (row, bit, side) in wrong_cells:
                    value = 1 - value
                traces[f"v(xdut.xrow{row}.xc{bit}.{side})"] = level((1 - value) * VDD, [(written, value * VDD)])

    # invert the first search, which is not measured
    vectors = [expected_match_vector(words, key) for key in pattern.macro_keys()]
    for row in range(pattern.ROWS):
        changes = []
        for cycle, vector in enumerate(vectors):
            value = vector[row]
            if cycle == 0 or (cycle, row) in wrong_matches:
                value = 1 - value
            changes.append((WRITE_END + cycle * TCLK + LATCH, value * VDD))
        traces[f"v(match{row})"] = level(0.0, changes)

    # kick the bias nodes in the fully masked search only
    masked = WRITE_END + pattern.macro_keys().index("X" * pattern.BITS) * TCLK
    traces["v(xdut.vbias)"] = level(0.7, [(masked + RISE + 0.5 * NS, 0.7 - VBIAS_KICK), (masked + TCLK, 0.7)])
    traces["v(xdut.vref)"] = level(0.65, [(masked - 2 * NS, 0.65 + 0.02), (masked, 0.65),
                                          (masked + RISE + 0.5 * NS, 0.65 + VREF_KICK)])
    return traces | encoder_traces(vectors, wrong_addresses, wrong_valids)


def test_macro_all_right(run_dir, capsys):
    write_wrdata(run_dir / "macro.txt", MACRO_STOP, macro_traces(), step=0.5 * NS)
    code, figures, err = run("macro", capsys)
    assert code == 0, err
    assert figures["wrong_cells"] == 0
    assert figures["wrong_match_bits"] == 0
    assert figures["wrong_addr_bits"] == 0
    assert figures["wrong_valid_bits"] == 0
    assert figures["wrong_bits"] == 0
    assert figures["vbias_kick_mv"] == approx(VBIAS_KICK * 1e3, rel=1e-3)
    assert figures["vref_kick_mv"] == approx(VREF_KICK * 1e3, rel=1e-3)


def test_macro_counts_flipped_cell_and_match_bit(run_dir, capsys):
    traces = macro_traces(wrong_cells={(1, 6, "qb")}, wrong_matches={(3, 4)})
    write_wrdata(run_dir / "macro.txt", MACRO_STOP, traces, step=0.5 * NS)
    code, figures, err = run("macro", capsys)
    assert code == 0, err
    assert figures["wrong_cells"] == 1
    assert figures["wrong_match_bits"] == 1
    assert figures["wrong_bits"] == 2


def test_macro_counts_cell_once(run_dir, capsys):
    traces = macro_traces(wrong_cells={(0, 9, "qa"), (0, 9, "qb"), (15, 0, "qa")})
    write_wrdata(run_dir / "macro.txt", MACRO_STOP, traces, step=0.5 * NS)
    code, figures, err = run("macro", capsys)
    assert code == 0, err
    assert figures["wrong_cells"] == 2
    assert figures["wrong_bits"] == 2


def test_macro_counts_last_search(run_dir, capsys):
    traces = macro_traces(wrong_matches={(5, 0), (5, 15), (1, 1)})
    write_wrdata(run_dir / "macro.txt", MACRO_STOP, traces, step=0.5 * NS)
    code, figures, err = run("macro", capsys)
    assert code == 0, err
    assert figures["wrong_match_bits"] == 3
    assert figures["wrong_bits"] == 3


def test_macro_prints_every_encoder_capture(run_dir, capsys):
    write_wrdata(run_dir / "macro.txt", MACRO_STOP, macro_traces(), step=0.5 * NS)
    code = post.main(["macro"])
    out, err = capsys.readouterr()
    assert code == 0, err
    lines = [line for line in out.splitlines() if line.startswith("encoder ")]
    assert len(lines) == len(pattern.macro_keys()) + 2
    assert lines[0] == "encoder after the last write: expected addr 0 valid 0, observed addr 0 valid 0"
    assert lines[3] == "encoder after search 2: expected addr 2 valid 1, observed addr 2 valid 1"
    assert lines[-1] == "encoder after the idle cycle: expected addr 0 valid 0, observed addr 0 valid 0"


def test_macro_counts_encoder_bits(run_dir, capsys):
    # search 2's address reads 3 for 2, and valid stays high through the idle cycle
    traces = macro_traces(wrong_addresses={(3, 0)}, wrong_valids={7})
    write_wrdata(run_dir / "macro.txt", MACRO_STOP, traces, step=0.5 * NS)
    code, figures, err = run("macro", capsys)
    assert code == 0, err
    assert figures["wrong_match_bits"] == 0
    assert figures["wrong_addr_bits"] == 1
    assert figures["wrong_valid_bits"] == 1
    assert figures["wrong_bits"] == 2


def test_macro_counts_valid_after_last_write_and_address_bits(run_dir, capsys):
    traces = macro_traces(wrong_matches={(2, 1)}, wrong_addresses={(0, 3), (6, 2), (6, 3)}, wrong_valids={0})
    write_wrdata(run_dir / "macro.txt", MACRO_STOP, traces, step=0.5 * NS)
    code, figures, err = run("macro", capsys)
    assert code == 0, err
    assert figures["wrong_match_bits"] == 1
    assert figures["wrong_addr_bits"] == 3
    assert figures["wrong_valid_bits"] == 1
    assert figures["wrong_bits"] == 5


@pytest.mark.parametrize("node", ["v(addr0)", "v(addr3)", "v(valid)"])
def test_macro_fails_without_encoder_output(run_dir, capsys, node):
    traces = macro_traces()
    del traces[node]
    write_wrdata(run_dir / "macro.txt", MACRO_STOP, traces, step=0.5 * NS)
    code, _, err = run("macro", capsys)
    assert code == 1
    assert node in err


def test_macro_fails_on_undecided_encoder_output(run_dir, capsys):
    # an undefined encoder output reaches the node as half the supply
    traces = macro_traces()
    traces["v(addr1)"] = level(0.0, [(WRITE_END + 3 * TCLK + ENCODER_DELAY, 0.5 * VDD)])
    write_wrdata(run_dir / "macro.txt", MACRO_STOP, traces, step=0.5 * NS)
    code, _, err = run("macro", capsys)
    assert code == 1
    assert "undecided" in err


def test_macro_fails_on_unparsed_encoder_value(run_dir, capsys):
    write_wrdata(run_dir / "macro.txt", MACRO_STOP, macro_traces(), step=0.5 * NS)
    path = run_dir / "macro.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    row = lines[40].split()
    row[header.index("v(valid)")] = "1.2V"
    lines[40] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run("macro", capsys)
    assert code == 1
    assert "not a number" in err


def test_macro_fails_when_the_run_ends_before_the_idle_capture(run_dir, capsys):
    write_wrdata(run_dir / "macro.txt", WRITE_END + 7 * TCLK, macro_traces(), step=0.5 * NS)
    code, _, err = run("macro", capsys)
    assert code == 1
    assert "outside the data" in err


# Search delays

def search_phases(seb_delay, se_l_delay):
    """SE crossing mid-supply at its edges in cycles 0 and 1, seb_l and se_l following it."""
    se, seb_l, se_l = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.0)]
    for begin in (0.0, TCLK):
        for time, low, high in ((begin + RISE, 0.0, VDD), (begin + FALL, VDD, 0.0)):
            se += ramp(low, high, time)[1:]
            seb_l += ramp(high, low, time + seb_delay)[1:]
            se_l += ramp(low, high, time + se_l_delay)[1:]
    return {"v(se)": se, "v(xdut.seb_l)": seb_l, "v(xdut.se_l)": se_l}


def search_data(edge, match_cross, miss_cross, seb_delay=0.08 * NS, se_l_delay=0.12 * NS):
    """Cycle-1 SL15 edge at 4.03 ns after a cycle-0 glitch of the same sense.

    The missing row matched in cycle 0 and its MATCH falls at miss_cross in cycle 1.
    """
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    sl = [(0.0, low), (1.0 * NS, low), (1.05 * NS, high), (1.5 * NS, high), (1.55 * NS, low),
          (TCLK, low), (TCLK + 0.06 * NS, high)]
    traces = {
        "v(xdut.sl15)": sl,
        "v(matchm)": ramp(0.0, VDD, match_cross),
        "v(matchx)": ramp(0.0, VDD, FALL - 0.4 * NS) + ramp(VDD, 0.0, miss_cross)[1:],
        **search_phases(seb_delay, se_l_delay),
    }
    return sample(WRITTEN + 2 * TCLK, shifted(traces), step=10e-12)


def bare_search(vdd=VDD):
    search = object.__new__(Search)
    search.vdd = vdd
    search.timing = TIMING
    search.written = WRITTEN
    search.tried = {}
    return search


# The latch closes 0.12 ns after the strobe unless seb_l is given later. A miss cleared at the SE rise settles
# at the close, and a miss edge after the close, or a late match, sets the path after the strobe.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("match_cross, miss_cross, seb_delay, match, miss, after", [
    (5.90 * NS, 4.35 * NS, 0.08 * NS, 1.87, 1.79, 0.20),
    (5.70 * NS, 4.35 * NS, 0.15 * NS, 1.67, 1.82, 0.15),
    (5.70 * NS, 5.95 * NS, 0.08 * NS, 1.67, 1.92, 0.25),
])
def test_search_delays(edge, match_cross, miss_cross, seb_delay, match, miss, after):
    data = search_data(edge, match_cross, miss_cross, seb_delay=seb_delay)
    search = bare_search()
    delays = search.delays(data)
    assert delays["match"] == approx(match * NS, rel=1e-6)
    assert delays["miss"] == approx(miss * NS, rel=1e-6)
    assert search.after_strobe(data) == approx(after * NS, rel=1e-6)


def test_search_delays_need_cycle_one_edge():
    data = search_data("rise", 5.9 * NS, 5.95 * NS)
    data["v(xdut.sl15)"] = np.where(data["time"] < WRITTEN + 2 * NS, data["v(xdut.sl15)"], VDD)
    with pytest.raises(MeasureError):
        bare_search().delays(data)


@pytest.mark.parametrize("node", ["v(xdut.se_l)", "v(xdut.seb_l)", "v(se)"])
def test_search_delays_need_every_phase(node):
    data = search_data("rise", 5.9 * NS, 4.35 * NS)
    del data[node]
    with pytest.raises(KeyError):
        bare_search().delays(data)


def test_search_delays_need_a_closed_latch():
    data = search_data("rise", 5.9 * NS, 4.35 * NS)
    data["v(xdut.seb_l)"] = np.zeros(data["time"].size)
    with pytest.raises(MeasureError):
        bare_search().after_strobe(data)


# The row that matched before leaves its rail at 10 % of the supply 0.01 ns into its 0.1 ns ramp.
@pytest.mark.parametrize("match_cross, miss_cross, change", [
    (5.90 * NS, 4.35 * NS, 0.31),
    (5.70 * NS, 5.95 * NS, 1.66),
])
def test_search_output_change_takes_the_earlier_row(match_cross, miss_cross, change):
    data = search_data("rise", match_cross, miss_cross)
    assert bare_search().output_change(data) == approx(change * NS, rel=1e-6)


def test_search_output_change_needs_a_move():
    data = search_data("rise", 5.9 * NS, 4.35 * NS)
    for node in ("v(matchm)", "v(matchx)"):
        data[node] = np.zeros(data["time"].size)
    with pytest.raises(MeasureError):
        bare_search().output_change(data)


# A following latch starts to clear a line that matched once SE rises, so the opening search is read before
# the measured search's clock edge.
@pytest.mark.parametrize("miss_cross, accepted", [(TCLK + 0.12 * NS, True), (TCLK - 0.3 * NS, False)])
def test_search_reads_the_opening_search_before_the_clock(monkeypatch, capsys, miss_cross, accepted):
    search = bare_search()
    monkeypatch.setattr(search, "simulate", lambda strobe: search_data("rise", 5.9 * NS, miss_cross))
    if accepted:
        _, right = search.decide(FALL)
        assert right and search.tried[FALL] == (True, True)
    else:
        with pytest.raises(MeasureError, match="opposite outcome"):
            search.decide(FALL)


# Stored pattern

def test_storage_ic_covers_every_cell_node():
    lines = pattern.storage_ic("xdut.xrowm", pattern.ROW0)
    assert len(lines) == pattern.BITS
    assert "v(xdut.xrowm.xc0.qa)=" in lines[0] and "v(xdut.xrowm.xc0.qbb)=" in lines[0]


# Strobe bisection

def threshold_decider(threshold, calls):
    def decide(strobe):
        calls.append(strobe)
        return strobe >= threshold - 1e-15
    return decide


@pytest.mark.parametrize("threshold, earliest", [(1.234 * NS, 1.24 * NS), (0.87 * NS, 0.87 * NS),
                                                 (1.69 * NS, 1.69 * NS), (0.41 * NS, 0.41 * NS)])
def test_bisect_finds_earliest_grid_strobe(threshold, earliest):
    calls = []
    found = bisect(threshold_decider(threshold, calls), 0.4 * NS, 1.7 * NS)
    assert found == approx(earliest, rel=1e-9)
    assert len(calls) <= 8
    assert len(set(calls)) == len(calls)
    assert all(0.4 * NS < strobe < 1.7 * NS for strobe in calls)


def test_bisect_reports_one_step_above_floor_when_all_are_right():
    assert bisect(lambda strobe: True, 0.4 * NS, 1.7 * NS) == approx(0.41 * NS, rel=1e-9)


def test_bisect_reports_the_operating_strobe_when_all_earlier_are_wrong():
    assert bisect(lambda strobe: False, 0.4 * NS, 1.7 * NS) == approx(1.7 * NS, rel=1e-9)


def test_bisect_needs_an_interval():
    with pytest.raises(MeasureError):
        bisect(lambda strobe: True, 1.7 * NS, 1.7 * NS)


def test_bisect_fails_when_the_count_runs_out():
    with pytest.raises(MeasureError):
        bisect(lambda strobe: strobe > 1.0 * NS, 0.4 * NS, 1.7 * NS, limit=3)


# Phase load

def phase_edges(vdd, delay=0.0):
    """SE phases of two cycles with 0.1 ns edges, rst_l rising 0.2 ns after the strobe."""
    phases = {}
    for name, high_in_sense, late in (("se_l", True, 0.0), ("seb_l", False, 0.0), ("rst_l", False, 0.2 * NS)):
        changes = []
        for cycle in range(2):
            base = cycle * TCLK + delay
            first, second = (1, 0) if high_in_sense else (0, 1)
            changes += [(base + RISE, first), (base + FALL + late, second)]
        knots = [(0.0, 0.0 if high_in_sense else vdd)]
        for time, value in changes:
            knots += [(time - 0.05 * NS, knots[-1][1]), (time + 0.05 * NS, value * vdd)]
        phases[name] = knots
    return phases


def charge_pulse(edge, charge):
    """Current of a source that delivers a charge in the 40 ps after an edge's midpoint."""
    return level(0.0, [(edge, -charge / (40e-12)), (edge + 40e-12, 0.0)])


def phase_load_traces(vdd, loads_m, loads_x):
    phases = phase_edges(vdd)
    edges = {"se_l": TCLK + RISE, "seb_l": TCLK + FALL, "rst_l": TCLK + FALL + 0.2 * NS}
    traces = {"v(matchm)": output(vdd, 0, 1), "v(matchx)": output(vdd, 1, 0)}
    for name, knots in phases.items():
        traces[f"v(xm.{name})"] = knots
        traces[f"i(v{name}m)"] = charge_pulse(edges[name], loads_m[name] * vdd)
        traces[f"i(v{name}x)"] = charge_pulse(edges[name], loads_x[name] * vdd)
    return traces


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_phase_load_known_values(run_dir, capsys, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    loads_m = {"se_l": 0.8e-15, "seb_l": 2.0e-15, "rst_l": 0.5e-15}
    loads_x = {"se_l": 0.6e-15, "seb_l": 3.0e-15, "rst_l": 0.4e-15}
    write_wrdata(run_dir / "phase_load.txt", 2 * TCLK, phase_load_traces(vdd, loads_m, loads_x), step=10e-12)
    code, figures, err = run("phase_load", capsys)
    assert code == 0, err
    for name in post.PHASES:
        assert figures[f"{name}_match_ff"] == approx(loads_m[name] * FEMTO)
        assert figures[f"{name}_miss_ff"] == approx(loads_x[name] * FEMTO)
        assert figures[f"{name}_ff"] == approx(max(loads_m[name], loads_x[name]) * FEMTO)


def test_phase_load_skips_cycle_zero(run_dir, capsys):
    # a charge on the cycle-0 edge only must not count
    loads = {"se_l": 1e-15, "seb_l": 1e-15, "rst_l": 1e-15}
    traces = phase_load_traces(VDD, loads, loads)
    traces["i(vse_lm)"] = level(0.0, [(RISE, -1e-15 * VDD / 40e-12), (RISE + 40e-12, 0.0)])
    write_wrdata(run_dir / "phase_load.txt", 2 * TCLK, traces, step=10e-12)
    code, figures, err = run("phase_load", capsys)
    assert code == 0, err
    assert figures["se_l_match_ff"] == approx(0.0, absolute=1e-4)
    assert figures["se_l_ff"] == approx(1.0)


def test_phase_load_fails_on_wrong_decision(run_dir, capsys):
    loads = {"se_l": 1e-15, "seb_l": 1e-15, "rst_l": 1e-15}
    traces = phase_load_traces(VDD, loads, loads)
    traces["v(matchm)"] = output(VDD, 0, 0)
    write_wrdata(run_dir / "phase_load.txt", 2 * TCLK, traces, step=10e-12)
    code, _, err = run("phase_load", capsys)
    assert code == 1
    assert "v(matchm)" in err


# Latch hold

def latch_hold_traces(vdd, droop=0.0, rise=0.0, stop=2 * TCLK + 1.1e-6):
    phases = phase_edges(vdd)
    traces = {f"v(xdut.{name})": knots for name, knots in phases.items()}
    hold = 2 * TCLK + 0.5e-6
    traces["v(matchm)"] = level(0.0, [(TCLK + LATCH, vdd), (hold, vdd - droop)])
    traces["v(matchx)"] = level(vdd, [(TCLK + LATCH, 0.0), (hold, rise)])
    traces["v(se)"] = [(0.0, 0.0)]
    return traces, stop


def test_latch_hold_known_values(run_dir, capsys):
    traces, stop = latch_hold_traces(VDD, droop=0.05, rise=0.02)
    write_wrdata(run_dir / "latch_hold.txt", stop, traces, step=1e-9)
    code, figures, err = run("latch_hold", capsys)
    assert code == 0, err

    # 0.1 ns linear edges read 80 ps from 10 to 90 %, and rst_l rises 0.2 ns after seb_l
    for name in post.PHASES:
        assert figures[f"{name}_rise_ps"] == approx(80.0)
        assert figures[f"{name}_fall_ps"] == approx(80.0)
    assert figures["reset_gap_ps"] == approx(200.0)
    assert figures["reset_after_close_ps"] == approx(200.0 - 80.0)
    assert figures["match_droop_mv"] == approx(50.0)
    assert figures["miss_rise_mv"] == approx(20.0)
    assert figures["worst_droop_mv"] == approx(50.0)
    assert figures["hold_failures"] == 0
    assert figures["wrong_at_hold"] == 0


@pytest.mark.parametrize("droop, rise, failures", [(0.2, 0.0, 1), (0.0, 0.2, 1), (0.2, 0.3, 2), (0.1, 0.1, 0)])
def test_latch_hold_counts_lost_outputs(run_dir, capsys, droop, rise, failures):
    traces, stop = latch_hold_traces(VDD, droop=droop, rise=rise)
    write_wrdata(run_dir / "latch_hold.txt", stop, traces, step=1e-9)
    code, figures, err = run("latch_hold", capsys)
    assert code == 0, err
    assert figures["hold_failures"] == failures
    assert figures["worst_droop_mv"] == approx(max(droop, rise) * 1e3)


@pytest.mark.parametrize("late", ["v(xdut.se_l)", "v(xdut.seb_l)"])
def test_latch_hold_closes_on_the_later_phase(run_dir, capsys, late):
    # delay one phase's strobe edge by 50 ps, which must shorten the margin by 50 ps
    traces, stop = latch_hold_traces(VDD)
    traces[late] = [(time + 50e-12 if time > TCLK + FALL - 0.1 * NS and time < TCLK + FALL + 0.1 * NS else time, value)
                    for time, value in traces[late]]
    write_wrdata(run_dir / "latch_hold.txt", stop, traces, step=1e-9)
    code, figures, err = run("latch_hold", capsys)
    assert code == 0, err
    assert figures["reset_after_close_ps"] == approx(70.0)


def test_latch_hold_counts_wrong_latched_decision(run_dir, capsys):
    # a match that never latched reads as a full droop
    traces, stop = latch_hold_traces(VDD)
    traces["v(matchm)"] = [(0.0, 0.0)]
    write_wrdata(run_dir / "latch_hold.txt", stop, traces, step=1e-9)
    code, figures, err = run("latch_hold", capsys)
    assert code == 0, err
    assert figures["hold_failures"] == 1
    assert figures["wrong_at_hold"] == 1


def test_latch_hold_fails_on_short_hold(run_dir, capsys):
    traces, _ = latch_hold_traces(VDD)
    write_wrdata(run_dir / "latch_hold.txt", 2 * TCLK + 0.5e-6, traces, step=1e-9)
    code, _, err = run("latch_hold", capsys)
    assert code == 1
    assert "hold lasts" in err


# Common failures

@pytest.mark.parametrize("bench", BENCHES)
def test_fails_without_run_dir(run_dir, capsys, monkeypatch, bench):
    monkeypatch.delenv("SIGNOFF_DIR")
    code, _, err = run(bench, capsys)
    assert code == 1
    assert err.startswith(f"{bench}: ")
    assert "SIGNOFF_DIR" in err


@pytest.mark.parametrize("bench", BENCHES)
def test_fails_without_wrdata_file(run_dir, capsys, bench):
    code, _, err = run(bench, capsys)
    assert code == 1
    assert f"{bench}.txt" in err


@pytest.mark.parametrize("bench", BENCHES)
def test_fails_without_simulator_log(run_dir, capsys, bench):
    (run_dir / "run.log").unlink()
    code, _, err = run(bench, capsys)
    assert code == 1
    assert "run.log" in err


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("failure", ["Warning: source stepping failed", "Error: Timestep too small"])
def test_fails_on_solver_failure(run_dir, capsys, bench, failure):
    (run_dir / "run.log").write_text(f"Warning: Dynamic gmin stepping failed\n{failure}\n")
    code, _, err = run(bench, capsys)
    assert code == 1
    assert "can't be trusted" in err


def test_recovered_operating_point_is_accepted(run_dir):
    (run_dir / "run.log").write_text("Warning: Dynamic gmin stepping failed\nInitial Transient Solution\n")
    post.check_log(run_dir / "run.log")


def test_singular_matrix_resolved_by_stepping_is_accepted(run_dir):
    (run_dir / "run.log").write_text("Warning: singular matrix:  check node xdut.xrow.ml8\n"
                                     "Note: Starting dynamic gmin stepping\n"
                                     "Note: Dynamic gmin stepping completed\nInitial Transient Solution\n")
    post.check_log(run_dir / "run.log")


@pytest.mark.parametrize("log", ["Warning: singular matrix:  check node x\n",
                                 "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node x\n"])
def test_singular_matrix_left_unresolved_fails(run_dir, log):
    (run_dir / "run.log").write_text(log)
    with pytest.raises(MeasureError, match="singular matrix"):
        post.check_log(run_dir / "run.log")


@pytest.mark.parametrize("bench", TIMED)
@pytest.mark.parametrize("text", ["", "1.2V"])
def test_fails_without_supply(run_dir, capsys, monkeypatch, bench, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    code, _, err = run(bench, capsys)
    assert code == 1
    assert err.startswith(f"{bench}: ")


@pytest.mark.parametrize("bench", TIMED)
@pytest.mark.parametrize("lines, message", [
    ([".param tclk=4n", ".param tse_rise=0.3n", ".param tse_fall=1.7n", "tedge 60p"], "unparsed line"),
    ([".param tclk=4n", ".param tse_rise=0.3n"], "lacks tse_fall"),
    ([".param tclk=4n", ".param tse_rise=1.7n", ".param tse_fall=0.3n"], "SE edges"),
])
def test_fails_on_bad_timing(run_dir, capsys, monkeypatch, bench, lines, message):
    extra = [".param tedge=60p", ".param twrite=2n", ".param twl_rise=0.4n", ".param twl_fall=1.6n"]
    path = run_dir / "timing.inc"
    path.write_text("\n".join(lines + extra) + "\n")
    monkeypatch.setattr(post, "read_timing", lambda: timing.read_timing(path))
    code, _, err = run(bench, capsys)
    assert code == 1
    assert message in err


@pytest.mark.parametrize("argv", [[], ["search"], ["energy", "ratio"]])
def test_usage(capsys, argv):
    assert post.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def strobe_outputs(match_end, miss_end):
    """Match outputs settled at the given levels by the sample time of the measured search."""
    return sample(WRITTEN + 2 * TCLK, shifted({"v(matchm)": level(0.0, [(TCLK + 2 * NS, match_end)]),
                                               "v(matchx)": level(VDD, [(TCLK + 2 * NS, miss_end)])}),
                  step=10e-12)


@pytest.mark.parametrize("match_end, miss_end, right", [
    (VDD, 0.0, True),
    (0.0, 0.0, False),
    (VDD, VDD, False),
    (0.55 * VDD, 0.0, False),
    (VDD, 0.45 * VDD, False),
])
def test_search_decide_counts_undecided_as_wrong(monkeypatch, capsys, match_end, miss_end, right):
    search = bare_search()
    search.tried = {}
    monkeypatch.setattr(search, "simulate", lambda strobe: strobe_outputs(match_end, miss_end))
    _, decided = search.decide(1.5 * NS)
    assert decided is right
    assert search.tried[1.5 * NS] == (match_end == VDD, miss_end == 0.0)
    if 0.3 * VDD < match_end < 0.7 * VDD:
        assert "match undecided" in capsys.readouterr().out


def test_search_decide_needs_opposite_first_outcome(monkeypatch):
    search = bare_search()
    search.tried = {}
    data = sample(WRITTEN + 2 * TCLK, shifted({"v(matchm)": level(VDD, [(TCLK + 2 * NS, VDD)]),
                                               "v(matchx)": level(VDD, [(TCLK + 2 * NS, 0.0)])}),
                  step=10e-12)
    monkeypatch.setattr(search, "simulate", lambda strobe: data)
    with pytest.raises(MeasureError, match="opposite outcome"):
        search.decide(1.5 * NS)
