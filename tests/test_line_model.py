"""Line model tests."""

import json

import numpy as np
import pytest

from violetmatchline import line_model, model_bench, records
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
              "c_ml": np.full(ML.size, 20e-15), "c_sense": 4e-15, "c_feedback": 4e-15}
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


def test_constant_load_charges_sense_node():
    line = quiet_line(load=np.full((NODE.size, ML.size), 2e-6))
    trace = line.evaluate(0, 0.5e-9)
    assert trace.sense[-1] == pytest.approx(2e-6 * 0.5e-9 / 4e-15, rel=1e-6)
    assert np.all(trace.ml == 0.0)


def test_supply_charge_is_source_and_load():
    line = quiet_line(source=np.full(ML.size, 1e-6), load=np.full((NODE.size, ML.size), 3e-6))
    trace = line.evaluate(0, 1e-9)
    assert trace.charge(0.8e-9) == pytest.approx(4e-6 * 0.8e-9, rel=1e-6)
    assert line_model.line_energy(line, line_model.Timing(sl=0.1e-9, release=0.3e-9, close=0.2e-9, se=0.03e-9),
                                  0.9e-9, 0) == pytest.approx(VDD * 4e-6 * 0.8e-9, rel=1e-3)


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

def test_latch_fit_recovers_a_logarithmic_delay():
    overdrives = np.array([0.01, 0.03, 0.1, 0.3])
    delays = 0.2e-9 + 0.05e-9 * np.log(0.3 / overdrives)
    fit = line_model.fit_latch(overdrives, delays, 0.55, setup=0.2e-9)
    assert fit.delay(0.03) == pytest.approx(0.2e-9 + 0.05e-9 * np.log(10), rel=1e-6)
    assert fit.delay(0.3) == pytest.approx(0.2e-9, rel=1e-6)
    assert fit.delay(0.001) == pytest.approx(fit.delay(0.01))
    with pytest.raises(ModelError):
        fit.delay(0.0)
    with pytest.raises(ModelError):
        line_model.fit_latch([0.1, -0.1], [1e-10, 2e-10], 0.5)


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


def test_search_picks_the_later_edge_at_the_earliest_strobe():
    # the matching line's feedback node falls 2 V/ns once its sense node passes 0.6 V
    inverter = np.where(NODE[:, None] > 0.6, -8e-6, 0.0) * np.ones((1, NODE.size))
    line = quiet_line(load=np.full((NODE.size, ML.size), 4e-6), stack=np.full(ML.size, 5e-6),
                      input=np.where(ML[None, :] < 0.05, 4e-6, 0.0) * np.ones((NODE.size, 1)), inverter=inverter)
    timing = line_model.Timing(sl=0.1e-9, release=0.3e-9, close=0.2e-9, se=0.03e-9)
    rise = line_model.LatchFit(threshold=0.6, offset=0.3e-9, slope=0.0, setup=0.1e-9)
    fall = line_model.LatchFit(threshold=0.6, offset=0.25e-9, slope=0.0, setup=0.1e-9)
    search = line_model.Search(line=line, timing=timing, rise=rise, fall=fall, tse_rise=0.15e-9, tse_fall=1.7e-9)
    earliest = search.earliest()
    assert search.right(earliest) and not search.right(earliest - 10e-12)
    assert round(earliest / 10e-12) * 10e-12 == pytest.approx(earliest)
    delays = search.delays(earliest)
    assert delays["match"] - delays["miss"] == pytest.approx(0.05e-9)

    # a line that never matches has no earliest strobe
    search.match = search.miss
    with pytest.raises(ModelError):
        search.earliest()


def test_parameter_file_round_trip(tmp_path):
    line = quiet_line(source=np.full(ML.size, 1e-6))
    edges = line_model.Timing(sl=0.1e-9, release=0.3e-9, close=0.2e-9, se=0.03e-9)
    fit = line_model.LatchFit(threshold=0.6, offset=0.3e-9, slope=0.0)
    model_bench.save_parameters(tmp_path / "line_model.json", line, edges, fit, fit, {"von": 0.12})
    loaded, timing, rise, _, extra = line_model.load(tmp_path / "line_model.json")
    assert np.array_equal(loaded.source, line.source) and timing == edges and rise == fit
    assert extra["von"] == 0.12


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


def test_latch_threshold_meets_the_keeper_trip():
    levels = np.linspace(0, 1.2, 121)
    master = 1.2 / (1 + np.exp((levels - 0.5) / 0.03))
    keeper = 1.2 / (1 + np.exp((levels - 0.6) / 0.03))
    threshold = model_bench.threshold_of(levels, master, keeper)
    assert float(np.interp(threshold, levels, master)) == pytest.approx(0.6, abs=0.01)
    with pytest.raises(MeasureError):
        model_bench.threshold_of(levels, master, np.zeros(levels.size))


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


# random-pattern records

def test_mismatching_bits_skip_masked_and_stored_x():
    assert records.mismatches("10X1", "1101") == 1
    assert records.mismatches("1111", "0000") == 4
    assert records.mismatches("XXXX", "0101") == 0
    assert records.mismatches("0101", "XXXX") == 0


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
