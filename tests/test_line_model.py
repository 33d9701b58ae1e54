"""Line model tests."""

import json

import numpy as np
import pytest

from violetmatchline import line_model, model_bench, records, search_bench
from violetmatchline.line_model import Line, ModelError
from violetmatchline.measure import MeasureError

VDD = 1.2
ML = np.linspace(0.0, VDD, 61)
NODE = np.linspace(0.0, VDD, 31)


def quiet_line(**terms):
    """A line whose every current is zero unless given."""
    tables = {"source": np.zeros(ML.size), "stack": np.zeros(ML.size), "leak": np.zeros(ML.size),
              "input": np.zeros((NODE.size, ML.size)), "load": np.zeros((NODE.size, ML.size)),
              "feedback": np.zeros((NODE.size, ML.size)), "regen": np.zeros((NODE.size, NODE.size)),
              "inverter": np.zeros((NODE.size, NODE.size)), "pullup": np.zeros((NODE.size, NODE.size)),
              "c_ml": np.full(ML.size, 20e-15), "c_sense": 4e-15, "c_feedback": 4e-15, "kick": 0.0}
    tables.update(terms)
    return Line(vdd=VDD, ml=ML, sense=NODE, feedback_node=NODE, bits=16, **tables)


# constant current into a capacitor

@pytest.mark.parametrize("capacitance", [10e-15, 20e-15])
def test_constant_source_charges_ml_linearly(capacitance):
    line = quiet_line(source=np.full(ML.size, 5e-6), c_ml=np.full(ML.size, capacitance))
    trace = line.evaluate(0, 1e-9)
    assert trace.ml[-1] == pytest.approx(5e-6 * 1e-9 / capacitance, rel=1e-6)
    assert trace.ml[500] == pytest.approx(5e-6 * 0.5e-9 / capacitance, rel=1e-3)
    assert np.all(trace.sense == 0.0)
    assert np.all(trace.latch_input == VDD)


@pytest.mark.parametrize("kick, capacitance", [(1e-15, 20e-15), (2e-15, 10e-15)])
def test_release_kick_starts_the_line_at_its_charge_over_capacitance(kick, capacitance):
    line = quiet_line(source=np.full(ML.size, 5e-6), c_ml=np.full(ML.size, capacitance), kick=kick)
    trace = line.evaluate(0, 1e-9)
    assert trace.ml[0] == pytest.approx(kick / capacitance, rel=1e-9)
    assert trace.ml[-1] == pytest.approx((kick + 5e-6 * 1e-9) / capacitance, rel=1e-6)
    assert trace.sense[0] == 0.0


def test_release_kick_must_be_finite():
    with pytest.raises(ModelError):
        quiet_line(kick=float("nan"))


def test_constant_load_charges_sense_node():
    line = quiet_line(load=np.full((NODE.size, ML.size), 2e-6))
    trace = line.evaluate(0, 0.5e-9)
    assert trace.sense[-1] == pytest.approx(2e-6 * 0.5e-9 / 4e-15, rel=1e-6)
    assert np.all(trace.ml == 0.0)


def test_supply_charge_is_source_and_load():
    line = quiet_line(source=np.full(ML.size, 1e-6), load=np.full((NODE.size, ML.size), 3e-6))
    trace = line.evaluate(0, 1e-9)
    assert trace.charge(0.8e-9) == pytest.approx(4e-6 * 0.8e-9, rel=1e-6)
    timing = line_model.Timing(sl=0.1e-9, release=0.3e-9, input_close=0.1e-9, close=0.2e-9)
    assert line_model.line_energy(line, timing, 0.9e-9, 0) == pytest.approx(VDD * 4e-6 * 0.8e-9, rel=1e-3)


# a stack that exactly balances the source

def test_stack_balancing_the_source_holds_the_line():
    line = quiet_line(source=np.full(ML.size, 1e-6), stack=np.full(ML.size, 1e-6))
    assert np.all(line.evaluate(1, 1e-9).ml == 0.0)
    assert line.evaluate(0, 1e-9).ml[-1] > 0.04
    assert line.evaluate(2, 1e-9).ml[-1] < -0.04


def test_leak_counts_only_the_matching_bits():
    leak = np.full(ML.size, 0.1e-6)
    line = quiet_line(source=np.full(ML.size, 1.6e-6), leak=leak, stack=np.full(ML.size, 1.6e-6 - 15 * 0.1e-6))
    assert np.all(np.abs(line.evaluate(1, 1e-9).ml) < 1e-12)
    assert np.all(line.evaluate(0, 1e-9).ml == 0.0)


def test_inverter_pulls_feedback_node_down():
    # a constant pull-down of 4 uA on 4 fF moves the node 1 V/ns
    line = quiet_line(inverter=np.full((NODE.size, NODE.size), -4e-6))
    trace = line.evaluate(0, 0.5e-9)
    assert trace.latch_input[-1] == pytest.approx(VDD - 0.5, rel=1e-6)


def test_bad_parameters_fail():
    with pytest.raises(ModelError):
        quiet_line(c_sense=0.0)
    with pytest.raises(ModelError):
        quiet_line(source=np.zeros(ML.size - 1))
    with pytest.raises(ModelError):
        quiet_line(source=np.full(ML.size, np.nan))
    with pytest.raises(ModelError):
        quiet_line().evaluate(17, 1e-9)


# latch fit, threshold and strobe search

@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_latch_fit_takes_the_setup_boundary_and_the_longest_lead(order):
    leads = np.array([0.05, 0.1, 0.15, 0.2, 0.3]) * 1e-9
    right = np.array([False, False, True, True, True])
    delays = np.array([None, None, 0.14e-9, 0.13e-9, 0.12e-9], dtype=object)
    fit = line_model.fit_latch(leads[order], right[order], list(delays[order]), 0.55)
    assert fit.setup == pytest.approx(0.125e-9)
    assert fit.delay == pytest.approx(0.12e-9)
    assert fit.threshold == 0.55


def test_latch_fit_fails_on_missing_or_bad_delays():
    leads = [0.1e-9, 0.2e-9, 0.3e-9]
    with pytest.raises(ModelError):
        line_model.fit_latch(leads, [False, True, True], [None, None, 0.1e-9], 0.55)
    with pytest.raises(ModelError):
        line_model.fit_latch(leads, [False, True, True], [None, 0.1e-9, float("nan")], 0.55)
    with pytest.raises(ModelError):
        line_model.fit_latch(leads, [False, True, True], [None, 0.1e-9], 0.55)
    with pytest.raises(ModelError):
        line_model.fit_latch(leads, [True, True, True], [0.1e-9] * 3, 0.55)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_effective_threshold_in_both_orders(order):
    leads = np.array([0.1, 0.15, 0.2, 0.25, 0.3])[order]
    right = np.array([False, False, True, True, True])[order]
    assert line_model.effective_threshold(leads, right, "high") == pytest.approx(0.175)
    assert line_model.effective_threshold(-leads, right, "low") == pytest.approx(-0.175)


def test_effective_threshold_needs_a_clean_boundary():
    with pytest.raises(ModelError):
        line_model.effective_threshold([0.1, 0.2], [True, True], "high")
    with pytest.raises(ModelError):
        line_model.effective_threshold([0.1, 0.2, 0.3], [True, False, True], "high")


def falling_trace(start, duration=2.5e-9, step=1e-12):
    """Feedback node falling 2 V/ns from VDD from start, or held at VDD when start is None."""
    time = np.arange(int(round(duration / step)) + 1) * step
    node = np.full(time.size, VDD) if start is None else np.clip(VDD - 2e9 * np.clip(time - start, 0, None), 0, VDD)
    zeros = np.zeros(time.size)
    return line_model.Trace(time=time, ml=zeros, sense=zeros, latch_input=node, supply=zeros)


class RampLine:
    """A line whose feedback node falls 2 V/ns from 0.803 ns after the release when it matches."""

    def evaluate(self, mismatches, duration, step=1e-12):
        return falling_trace(None if mismatches else 0.803e-9, duration, step)


def test_first_crossing_interpolates_and_never_crosses():
    assert line_model.first_crossing(falling_trace(0.803e-9), 0.6) == pytest.approx(1.103e-9, rel=1e-6)
    assert line_model.first_crossing(falling_trace(None), 0.6) == float("inf")
    assert line_model.first_crossing(falling_trace(0.803e-9), 1.3) == 0.0


TIMING = line_model.Timing(sl=0.1e-9, release=0.3e-9, input_close=0.1e-9, close=0.15e-9)


# The match crosses 0.6 V 1.103 ns after the release, so it is kept from a strobe of 1.453 ns, and 1.46 ns
# is the earliest on the bench's grid. There a miss settles 1.51 ns after the SL edge and the match 1.423 ns,
# or 1.553 ns with a slower latch.
@pytest.mark.parametrize("latch_delay, worse, delay", [(0.12e-9, "miss", 1.51e-9), (0.25e-9, "match", 1.553e-9)])
def test_search_times_the_match_edge_and_the_closed_miss(latch_delay, worse, delay):
    latch = line_model.LatchFit(threshold=0.6, setup=0.15e-9, delay=latch_delay)
    search = line_model.Search(line=RampLine(), timing=TIMING, latch=latch, tse_rise=0.15e-9, tse_fall=1.7e-9)
    earliest = search.earliest()
    assert earliest == pytest.approx(1.46e-9)
    assert search.right(1.46e-9) and not search.right(1.45e-9)
    delays = search.delays(earliest)
    assert max(delays, key=delays.get) == worse
    assert delays[worse] == pytest.approx(delay, rel=1e-6)
    assert search.delays(1.7e-9)["miss"] == pytest.approx(1.75e-9)


def test_search_without_a_match_or_with_a_false_match_fails():
    latch = line_model.LatchFit(threshold=0.6, setup=0.15e-9, delay=0.12e-9)
    search = line_model.Search(line=RampLine(), timing=TIMING, latch=latch, tse_rise=0.15e-9, tse_fall=1.7e-9)
    search.crossings["match"] = float("inf")
    with pytest.raises(ModelError):
        search.earliest()
    search.crossings = {"match": 1.103e-9, "miss": 1.0e-9}
    assert not search.right(1.7e-9)


def test_latch_delay_follows_the_lead_and_holds_at_the_ends():
    latch = line_model.LatchFit(threshold=0.6, setup=0.08e-9, delay=0.15e-9, leads=(0.1e-9, 0.2e-9, 0.4e-9),
                                delays=(0.3e-9, 0.17e-9, 0.15e-9))
    assert latch.delay_at(0.15e-9) == pytest.approx(0.235e-9)
    assert latch.delay_at(0.09e-9) == pytest.approx(0.3e-9)
    assert latch.delay_at(1e-9) == pytest.approx(0.15e-9)


def test_latch_fit_keeps_each_kept_lead_in_order():
    fit = line_model.fit_latch([0.2e-9, 0.05e-9, 0.1e-9], [True, False, True], [0.16e-9, None, 0.25e-9], 0.6)
    assert fit.leads == pytest.approx((0.1e-9, 0.2e-9))
    assert fit.delays == pytest.approx((0.25e-9, 0.16e-9))
    assert fit.delay == pytest.approx(0.16e-9)


def test_parameter_file_round_trip(tmp_path):
    line = quiet_line(source=np.full(ML.size, 1e-6), kick=1.2e-15)
    latch = line_model.LatchFit(threshold=0.6, setup=0.15e-9, delay=0.12e-9, leads=(0.2e-9, 0.3e-9),
                                delays=(0.2e-9, 0.12e-9))
    model_bench.save_parameters(tmp_path / "line_model.json", line, TIMING, latch, {"onset": 0.12})
    loaded, timing, fit, extra = line_model.load(tmp_path / "line_model.json")
    assert np.array_equal(loaded.source, line.source) and timing == TIMING and fit == latch
    assert loaded.kick == line.kick
    assert extra["onset"] == 0.12


@pytest.mark.parametrize("bump", [1.5e-15, -0.5e-15])
def test_kick_charge_is_the_current_beyond_the_steady_one(bump):
    start = model_bench.KICK_RELEASE
    time = np.linspace(0.0, start + model_bench.KICK_STEADY[1], 4001)
    current = np.full(time.size, 5e-6)
    pulse = (time >= start) & (time < start + 0.1e-9)
    current[pulse] += bump / 0.1e-9
    assert model_bench.kick_charge(time, current) == pytest.approx(bump, rel=2e-2)


def test_kick_charge_needs_its_window():
    time = np.linspace(0.0, 0.3e-9, 50)
    with pytest.raises(MeasureError):
        model_bench.kick_charge(time, np.full(time.size, 5e-6))


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        line_model.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text(json.dumps({"vdd": 1.2}))
    with pytest.raises(ModelError):
        line_model.load(tmp_path / "bad.json")


# bench measurements

def test_ramp_capacitance_cancels_the_dc_current():
    time = np.linspace(0, 2.4e-9, 2401)
    start, top = 0.2e-9, 1.2
    voltage = np.interp(time, [0, start, start + 1e-9, start + 2e-9, 2.4e-9], [0, 0, top, 0, 0])
    slope = np.gradient(voltage, time)
    current = -(5e-15 * slope + 3e-6 + 2e-6 * voltage)
    axis = np.linspace(0.2, 1.0, 9)
    assert np.allclose(model_bench.ramp_capacitance(time, voltage, current, axis, start, top), 5e-15, rtol=1e-2)


def test_latch_threshold_at_mid_supply_output():
    levels = np.linspace(0, 1.2, 121)
    output = 1.2 / (1 + np.exp((levels - 0.55) / 0.03))
    assert model_bench.input_threshold(levels, output, 1.2) == pytest.approx(0.55, abs=1e-3)


@pytest.mark.parametrize("output", [np.zeros(121), np.full(121, 1.2), np.linspace(0, 1.2, 121),
                                    1.2 * (np.abs(np.linspace(-1, 1, 121)) > 0.5)])
def test_latch_threshold_needs_one_falling_crossing(output):
    with pytest.raises(MeasureError):
        model_bench.input_threshold(np.linspace(0, 1.2, 121), output, 1.2)
    with pytest.raises(MeasureError):
        model_bench.input_threshold(np.linspace(0, 1.2, 120), output, 1.2)


def test_dc_table_fails_on_garbled_input(tmp_path):
    path = tmp_path / "input.txt"
    path.write_text("v-sweep i(vml)\n0 1e-6\n0.1 x\n")
    with pytest.raises(MeasureError):
        model_bench.read_table(path, ["v-sweep", "i(vml)"])
    path.write_text("v-sweep i(vml)\n0 1e-6\n")
    with pytest.raises(MeasureError):
        model_bench.read_table(path, ["v-sweep", "i(vsns)"])
    path.write_text("")
    with pytest.raises(MeasureError):
        model_bench.read_table(path, ["v-sweep"])
    with pytest.raises(MeasureError):
        model_bench.square(np.zeros(5), np.zeros(2), np.zeros(3), "input")


def test_replay_keeps_time_in_order():
    trace = line_model.Trace(time=np.arange(1001) * 1e-12, ml=np.zeros(1001), sense=np.zeros(1001),
                             latch_input=np.clip(1.2 - (np.arange(1001) - 500) * 4e-3, 0, 1.2),
                             supply=np.zeros(1001))
    points = [float(token) for token in model_bench.replay(trace, 4.3e-9, 0.2e-9, 0.0, 1.2).split()]
    times, levels = points[0::2], points[1::2]
    assert np.all(np.diff(times) > 0)
    assert levels[0] == 0.0 and levels[-1] == 0.0
    assert len(times) < 100


def test_replay_fails_when_it_moves_before_its_start():
    trace = line_model.Trace(time=np.arange(1001) * 1e-12, ml=np.zeros(1001), sense=np.zeros(1001),
                             latch_input=np.clip(1.2 - np.arange(1001) * 4e-3, 0, 1.2), supply=np.zeros(1001))
    with pytest.raises(MeasureError):
        model_bench.replay(trace, 4.3e-9, -0.2e-9, 0.0, 1.2)


# views of the drawn row

def netlist(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt tcam_row wl ml match\n{body}\n.ends\n")
    return path


def test_view_names_inner_nodes_of_each_view(tmp_path):
    schematic = search_bench.View(netlist(tmp_path, "xsa ml se_l seb_l rst_l vref vbias match vdd vss mlsa"))
    assert schematic.name == "schematic" and schematic.row == "tcam_row_wired"
    assert schematic.inner("xrs", "xsa", "sns") == "xrs.xrow.xsa.sns"
    assert schematic.node("m", "fb") == "xdut.xrowm.xrow.xsa.fb"
    extracted = search_bench.View(netlist(tmp_path, "x1 xsa_fb xsa_sns vss sg13_lv_nmos w=1u l=0.13u"))
    assert extracted.name == "extracted" and extracted.row == "tcam_row"
    assert extracted.inner("xrc", "xc3", "qa") == "xrc.xc3_qa"
    assert extracted.node("x", "fb") == "xdut.xrowx.xsa_fb"


def test_view_needs_the_drawn_row(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt mlsa ml\n.ends\n")
    with pytest.raises(MeasureError):
        search_bench.View(path)


def test_storage_ics_follow_the_view(tmp_path):
    extracted = search_bench.View(netlist(tmp_path, "x1 a b c"))
    assert "v(xrc.xc0_qa)=" in model_bench.storage_ics("xrc", "0" * 16, extracted)[0]
    schematic = search_bench.View(netlist(tmp_path, "xsa a b c mlsa"))
    assert "v(xrc.xrow.xc0.qbb)=" in model_bench.storage_ics("xrc", "0" * 16, schematic)[0]


# random-pattern records

def test_mismatching_bits_skip_masked_and_stored_x():
    assert records.mismatches("10X1", "1101") == 1
    assert records.mismatches("1111", "0000") == 4
    assert records.mismatches("XXXX", "0101") == 0
    assert records.mismatches("0101", "XXXX") == 0


@pytest.mark.parametrize("pull, decision", [(-4e-6, True), (0.0, False)])
def test_records_model_decides_at_the_latch_deadline(tmp_path, pull, decision):
    # a pull of 4 uA on 4 fF takes the feedback node under 0.6 V 0.6 ns after the release
    line = quiet_line(inverter=np.full((NODE.size, NODE.size), pull), source=np.full(ML.size, 1e-6))
    latch = line_model.LatchFit(threshold=0.6, setup=0.15e-9, delay=0.12e-9)
    model_bench.save_parameters(tmp_path / "line_model.json", line, TIMING, latch, {})
    model = records.Model(tmp_path / "line_model.json")
    assert model.deadline == pytest.approx(1.7e-9 + 0.1e-9 - 0.15e-9 - 0.3e-9)
    match, energy = model.line_at(3)
    assert match == decision
    assert energy == pytest.approx(VDD * 1e-6 * (1.7e-9 + 0.15e-9 - 0.3e-9), rel=1e-2)


class TruthModel:
    """Decides every line right, with 10 fJ a match and 1 fJ per mismatching bit."""

    def line_at(self, count):
        return count == 0, (10e-15 if count == 0 else count * 1e-15)


def test_records_are_repeatable_and_count_wrong_lines(capsys):
    assert records.run(TruthModel(), 20, seed=3) == 0
    first = capsys.readouterr().out
    records.run(TruthModel(), 20, seed=3)
    assert capsys.readouterr().out == first
    assert "wrong_lines = 0" in first

    class Inverted(TruthModel):
        def line_at(self, count):
            return count != 0, 1e-15

    assert records.run(Inverted(), 5, seed=3) == 5 * 16


@pytest.mark.parametrize("onset", [0.13, 0.26])
def test_input_onset_where_the_input_passes_its_load(onset):
    ml = np.round(np.arange(0.0, VDD + 0.01, 0.02), 6)
    sense = np.round(np.arange(0.0, VDD + 0.01, 0.02), 6)
    load = np.full((sense.size, ml.size), 6e-6)
    saturated = np.minimum(1.0, sense / 0.1)[:, None]
    input_current = 6e-6 * np.exp((onset - ml[None, :]) / 0.04) * saturated
    found = model_bench.input_onset(ml, sense, input_current, load, VDD / 2)
    assert found == pytest.approx(onset, abs=2e-3)


def test_input_onset_needs_a_hand_over():
    ml = np.linspace(0.0, VDD, 61)
    sense = np.linspace(0.0, VDD, 31)
    load = np.full((sense.size, ml.size), 6e-6)
    with pytest.raises(MeasureError, match="less than its load"):
        model_bench.input_onset(ml, sense, load * 0.5, load, VDD / 2)
    with pytest.raises(MeasureError, match="over the whole ML sweep"):
        model_bench.input_onset(ml, sense, load * 2.0, load, VDD / 2)
