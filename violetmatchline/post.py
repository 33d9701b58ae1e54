"""Bench post steps."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, pattern
from .measure import MeasureError
from .timing import read_timing
from .waveform import read_wrdata, value_at

FEMTO = 1e15


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


SOLVER_FAILURES = ("source stepping failed", "timestep too small", "simulation aborted")
RECOVERED = "stepping completed"


def check_log(path):
    """Fail on a simulator log that shows a failed operating point or transient."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no simulator log {path}")
    text = path.read_text(errors="replace").lower()
    for failure in SOLVER_FAILURES:
        if failure in text:
            raise MeasureError(f"{path.name} reports '{failure}', so the run's initial state can't be trusted")

    # a singular matrix counts only where no gmin or source stepping completed after it
    singular = text.rfind("singular matrix")
    if singular >= 0 and RECOVERED not in text[singular:]:
        raise MeasureError(f"{path.name} reports 'singular matrix', so the run's initial state can't be trusted")


def load(name):
    folder = run_dir()
    check_log(folder / "run.log")
    return read_wrdata(folder / name)


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def decision(data, node, time, vdd):
    return measure.logic_level(data["time"], data[node], time, vdd)


def search_cycle_energy(data, current, cycle, timing, vdd, offset=0.0):
    start = offset + cycle * timing["tclk"]
    return measure.supply_energy(data["time"], data[current], vdd, start, start + timing["tclk"])


def check_decisions(data, checks, vdd):
    """Fail on any wrong latched decision; checks are (node, time, expected)."""
    for node, time, expected in checks:
        got = decision(data, node, time, vdd)
        if got != expected:
            raise MeasureError(f"{node} reads {got} at {time * 1e9:.2f} ns, expected {expected}")


ADDRESS_BITS = 4
ENCODER_NODES = [f"v(addr{bit})" for bit in range(ADDRESS_BITS)] + ["v(valid)"]


def encoder_output(data, time, vdd):
    """Address and valid flag on the encoder's bridged outputs at one time."""
    bits = [decision(data, node, time, vdd) for node in ENCODER_NODES]
    return sum(bit << index for index, bit in enumerate(bits[:ADDRESS_BITS])), bits[ADDRESS_BITS]


def encoder_captures(timing, keys, words):
    """(name, read time, expected address and valid) of each encoder capture of the macro run.

    The edge that ends the last write, the edge after each search and the edge after the idle cycle each
    register one result. Each is read 0.1 ns before the next edge, and the idle cycle's before the run ends.
    """
    if "ttail" not in timing:
        raise MeasureError("the bench timing lacks ttail, the end of the macro run after its last edge")
    write_end = pattern.ROWS * timing["twrite"]
    tclk = timing["tclk"]
    captures = [("after the last write", write_end + tclk - 0.1e-9, (0, 0))]
    for cycle, key in enumerate(keys):
        expected = measure.priority_address(measure.expected_match_vector(words, key))
        captures.append((f"after search {cycle}", write_end + (cycle + 2) * tclk - 0.1e-9, expected))
    idle_edge = write_end + (len(keys) + 1) * tclk
    captures.append(("after the idle cycle", idle_edge + timing["ttail"] - 0.1e-9, (0, 0)))
    return captures


def macro():
    timing, vdd = read_timing(), supply()
    data = load("macro.txt")
    missing = [node for node in ENCODER_NODES if node not in data]
    if missing:
        raise MeasureError(f"macro.txt lacks the encoder outputs {', '.join(missing)}")
    words = pattern.row_words()
    keys = pattern.macro_keys()
    write_end = pattern.ROWS * timing["twrite"]

    # check the written cells
    wrong_cells = 0
    for row, word in enumerate(words):
        bits = range(pattern.BITS) if row < 2 else [0]
        for bit in bits:
            expected = pattern.cell_state(pattern.bit_of(word, bit))
            node = f"v(xdut.xrow{row}.xc{bit}"
            got = (decision(data, node + ".qa)", write_end, vdd), decision(data, node + ".qb)", write_end, vdd))
            if got != expected:
                wrong_cells += 1
                print(f"row {row} bit {bit}: stored {got}, written {expected}")

    # compare every measured search with the ternary truth
    wrong_match = 0
    for cycle, key in enumerate(keys):
        if cycle == 0:
            continue
        sample = write_end + (cycle + 1) * timing["tclk"] - 0.1e-9
        expected = measure.expected_match_vector(words, key)
        observed = [decision(data, f"v(match{row})", sample, vdd) for row in range(pattern.ROWS)]
        wrong = measure.count_wrong_bits(expected, observed)
        wrong_match += wrong
        print(f"search {cycle} key {key}: expected {''.join(map(str, expected))} "
              f"observed {''.join(map(str, observed))} wrong {wrong}")

    # measure the bias kick in the fully masked search, where all 16 lines feed back at once
    masked = write_end + keys.index("X" * pattern.BITS) * timing["tclk"]
    time = data["time"]
    window = (time >= masked + timing["tse_rise"]) & (time <= masked + timing["tclk"])
    for node, name in (("v(xdut.vbias)", "vbias_kick_mv"), ("v(xdut.vref)", "vref_kick_mv")):
        before = value_at(time, data[node], masked + timing["tse_rise"])
        report(name, np.abs(data[node][window] - before).max() * 1e3)

    # compare every encoder capture with the first match of the ternary truth
    wrong_address = wrong_valid = 0
    for name, sample, (address, valid) in encoder_captures(timing, keys, words):
        observed_address, observed_valid = encoder_output(data, sample, vdd)
        wrong_address += bin(address ^ observed_address).count("1")
        wrong_valid += int(valid != observed_valid)
        print(f"encoder {name}: expected addr {address} valid {valid}, "
              f"observed addr {observed_address} valid {observed_valid}")

    report("wrong_cells", wrong_cells)
    report("wrong_match_bits", wrong_match)
    report("wrong_addr_bits", wrong_address)
    report("wrong_valid_bits", wrong_valid)
    report("wrong_bits", wrong_cells + wrong_match + wrong_address + wrong_valid)


# The strobe window runs from the SE falling edge past the late reset phase and the latch's settling.
STROBE_WINDOW = 0.3e-9
PHASES_OF_CYCLE = ("before", "sense", "strobe", "after")


def phase_energies(data, current, cycle, timing, vdd, offset=0.0):
    """Energy of one supply in each part of a search cycle: before SE, SE high, strobe, after."""
    start = offset + cycle * timing["tclk"]
    edges = [start, start + timing["tse_rise"], start + timing["tse_fall"],
             start + timing["tse_fall"] + STROBE_WINDOW, start + timing["tclk"]]
    if edges[3] >= edges[4]:
        raise MeasureError("the strobe window runs past the end of the cycle")
    return {name: measure.supply_energy(data["time"], data[current], vdd, edges[index], edges[index + 1])
            for index, name in enumerate(PHASES_OF_CYCLE)}


def energy():
    timing, vdd = read_timing(), supply()
    data = load("energy.txt")

    # the second row is written before the two searches
    written = pattern.TWO_ROW_WRITES * timing["twrite"]
    sample = written + 2 * timing["tclk"] - 0.1e-9
    check_decisions(data, [("v(matchm)", sample, 1), ("v(matchx)", sample, 0)], vdd)
    match = search_cycle_energy(data, "i(vvddm)", 1, timing, vdd, written)
    miss = search_cycle_energy(data, "i(vvddx)", 1, timing, vdd, written)
    bias = search_cycle_energy(data, "i(vvddb)", 1, timing, vdd, written)
    se = search_cycle_energy(data, "i(vvddse)", 1, timing, vdd, written)

    # split each line's cycle at the SE edges and the end of the strobe window
    for line, current in (("miss", "i(vvddx)"), ("match", "i(vvddm)")):
        for name, value in phase_energies(data, current, 1, timing, vdd, written).items():
            report(f"{line}_{name}_fj", value * FEMTO)
    report("se_driver_per_line_fj", se / 16 * FEMTO)
    report("bias_per_line_fj", bias / 16 * FEMTO)

    report("match_fj", match * FEMTO)
    report("miss_fj", miss * FEMTO)
    report("bias_fj", bias * FEMTO)
    report("se_driver_fj", se * FEMTO)
    report("fj_per_bit", measure.energy_per_bit(match, miss, bias + se) * FEMTO)


def ratio():
    timing, vdd = read_timing(), supply()
    data = load("ratio.txt")
    sample = 2 * timing["tclk"] - 0.1e-9
    check_decisions(data, [("v(matchm)", sample, 1), ("v(matchx)", sample, 0),
                           ("v(rmatchm)", sample, 1), ("v(rmatchx)", sample, 0)], vdd)
    shared = (search_cycle_energy(data, "i(vvddb)", 1, timing, vdd)
              + search_cycle_energy(data, "i(vvddse)", 1, timing, vdd))
    active = measure.energy_per_bit(search_cycle_energy(data, "i(vvddm)", 1, timing, vdd),
                                    search_cycle_energy(data, "i(vvddx)", 1, timing, vdd), shared)
    reference_miss = search_cycle_energy(data, "i(vvddrx)", 1, timing, vdd)
    reference = measure.energy_per_bit(search_cycle_energy(data, "i(vvddrm)", 1, timing, vdd),
                                       reference_miss, search_cycle_energy(data, "i(vvddrse)", 1, timing, vdd))

    # size the reference line from the charge that restores it after the strobe
    strobe = timing["tclk"] + timing["tse_fall"]
    end = 2 * timing["tclk"]
    swing = vdd - value_at(data["time"], data["v(xref.xrowx.ml0)"], strobe)
    charge = measure.supply_energy(data["time"], data["i(vvddrx)"], 1.0, strobe, end)
    if swing <= 0.5 * vdd:
        raise MeasureError(f"reference miss line swings only {swing:.3f} V")
    line_capacitance = charge / swing

    report("active_fj_per_bit", active * FEMTO)
    report("reference_fj_per_bit", reference * FEMTO)
    report("reference_miss_line_fj", reference_miss * FEMTO)
    report("reference_cml_ff", line_capacitance * FEMTO)
    report("cml_vdd2_fj", line_capacitance * vdd * vdd * FEMTO)
    report("energy_ratio", measure.energy_ratio(active, reference))


SETTLE_AFTER_EDGE = 0.3e-9
RELEASED_V = 0.02
# The miss follows a match, whose latch flips from the SE rise until about 0.5 ns after it at slow.
CHARGE_START = 0.6e-9
# The sense run holds a match and then a far-end one-bit miss, because the following latch keeps nothing
# from before a search, and ends once the miss's latch has closed, which takes about 0.2 ns at slow.
SENSE_CLOSED = 0.25e-9

# ngspice logs its running total after each analysis: the transient, the static sweep and, in the mlsa
# deck alone, the latch sweep
ANALYSIS_TIME = re.compile(r"total analysis time \(seconds\) = ([0-9.eE+-]+)", re.IGNORECASE)


def analysis_times(path):
    """Seconds spent in each analysis of a run, from the running totals in its log."""
    totals = [float(value) for value in ANALYSIS_TIME.findall(Path(path).read_text(errors="replace"))]
    return list(np.diff([0.0] + totals))


def sense(latch_sweep=True):
    timing, vdd = read_timing(), supply()
    data = load("sense.txt")
    static = read_wrdata(run_dir() / "static.txt")
    tclk, rise, fall, edge = timing["tclk"], timing["tse_rise"], timing["tse_fall"], timing["tedge"]
    time = data["time"]
    match_start, miss_start = 0.0, tclk

    # count wrong decisions, the match held before the next search and the miss once its latch has closed
    if time[-1] < miss_start + fall + SENSE_CLOSED:
        raise MeasureError("the sense run ends before the miss's latch has closed")
    decisions = {"match": decision(data, "v(match)", tclk - 0.1e-9, vdd) == 1,
                 "miss": decision(data, "v(match)", time[-1], vdd) == 0}
    report("false_decisions", sum(not right for right in decisions.values()))
    ml = data["v(xdut.xrow.ml0)"]
    miss_level = value_at(time, ml, miss_start + fall)
    report("miss_level_mv", miss_level * 1e3)

    # a missing line draws its charging current for the whole window, away from the SE edges and the latch flip
    window = (miss_start + rise + CHARGE_START, miss_start + fall - SETTLE_AFTER_EDGE)
    report("charge_ua", -measure.mean_current(time, data["i(vvddml)"], *window) * 1e6)

    # static trip of the same MLSA, its ML forced and swept up with SE high
    trip = measure.static_trip(static["v-sweep"], static["v(xdut.xrow.ml0)"], static["v(xdut.xrow.xsa.fb)"], vdd)
    report("static_trip_mv", trip * 1e3)
    report("sense_margin_mv", measure.sense_margin(trip, miss_level) * 1e3)
    analyses = 3 if latch_sweep else 2
    durations = analysis_times(run_dir() / "run.log")
    if len(durations) != analyses:
        raise MeasureError(f"run.log times {len(durations)} analyses, not {analyses}")
    report("static_sweep_s", durations[1])

    # a missing line's feedback node must stay above the latch's input threshold while SE is high
    lowest = measure.lowest_value(time, data["v(xdut.xrow.xsa.fb)"], [(miss_start + rise, miss_start + fall + edge)])
    report("miss_feedback_low_mv", lowest * 1e3)
    if latch_sweep:
        latch = read_wrdata(run_dir() / "latch.txt")
        threshold = measure.input_threshold(latch["v-sweep"], latch["v(match)"], vdd)
        report("latch_threshold_mv", threshold * 1e3)
        report("latch_input_margin_mv", (lowest - threshold) * 1e3)

    # a match that never fed back has no onset, so its onset margin is left unmeasured
    if not decisions["match"]:
        print("the match never fed back before the strobe, so no onset or onset margin is given")
        return
    # take the starting slope once the line has left ground, because the hold-low lets go a little after SE
    start, strobe = match_start + rise, match_start + fall
    released = measure.crossing(time, ml, value_at(time, ml, start) + RELEASED_V, "rise",
                                after=start, before=strobe)
    feedback_on = measure.crossing(time, data["v(xdut.xrow.xsa.fb)"], 0.5 * vdd, "fall",
                                   after=start, before=strobe)

    # time the match from its release (seb_l at mid-supply) to the static trip and on to the feedback
    release = measure.crossing(time, data["v(xdut.seb_l)"], 0.5 * vdd, "fall", after=start)
    try:
        tripped = measure.crossing(time, ml, trip, "rise", after=start, before=feedback_on)
        report("release_to_trip_ns", (tripped - release) * 1e9)
        report("trip_to_feedback_ns", (feedback_on - tripped) * 1e9)
    except MeasureError:
        print("the feedback node fell before the line reached its static trip, so the release kick set it off "
              "and no hand-over times are given")
    try:
        onset_time, onset = measure.feedback_onset(time, ml, released, strobe, window=0.2e-9)
    except measure.NoOnsetError as error:
        print(f"the match latched but its onset lies past the strobe ({error}), so no onset margin is given")
        return
    report("onset_mv", onset * 1e3)
    report("overshoot_mv", (onset - trip) * 1e3)
    report("time_to_onset_ns", (onset_time - start) * 1e9)
    report("timing_margin_ns", (strobe - onset_time) * 1e9)
    report("onset_margin_mv", measure.sense_margin(onset, miss_level) * 1e3)
    report("trip_mv", value_at(time, data["v(xdut.xrow.xsa.sns)"], feedback_on) * 1e3)


def mismatch():
    sense(latch_sweep=False)


def hold():
    timing, vdd = read_timing(), supply()
    data = load("hold.txt")
    tclk, rise, fall = timing["tclk"], timing["tse_rise"], timing["tse_fall"]
    start = tclk + rise
    strobe = start + 10 * (fall - rise)
    time = data["time"]
    inside = (time >= start) & (time <= strobe)
    if inside.sum() < 10:
        raise MeasureError("hold window holds too few samples")

    # a flip shows as the feedback node falling, or a match latched at the strobe
    flipped = int(data["v(xdut.xrow.xsa.fb)"][inside].min() < 0.5 * vdd)
    latched = decision(data, "v(match)", time[-1], vdd)
    report("max_ml_mv", data["v(xdut.xrow.ml0)"][inside].max() * 1e3)
    report("false_matches", flipped + latched)


PHASES = ("se_l", "seb_l", "rst_l")

# An output that leaves 10 % of the supply from its rail during the hold counts as lost.
HOLD_TIME = 1e-6
HOLD_BAND = 0.1


def edge_charge(data, node, current, edge, after, vdd, before=0.1e-9, settle=0.3e-9):
    """Charge that a source delivers over the first edge of its net after a time."""
    time = data["time"]
    middle = measure.crossing(time, data[node], 0.5 * vdd, edge, after=after)
    return measure.supply_energy(time, data[current], 1.0, middle - before, middle + settle)


def phase_load():
    tclk, vdd = read_timing()["tclk"], supply()
    data = load("phase_load.txt")
    check_decisions(data, [("v(matchm)", 2 * tclk - 0.1e-9, 1), ("v(matchx)", 2 * tclk - 0.1e-9, 0)], vdd)

    # take each phase's rising-edge charge in both rows and keep the larger
    for phase in PHASES:
        loads = [edge_charge(data, f"v(xm.{phase})", f"i(v{phase}{row})", "rise", tclk, vdd) / vdd for row in "mx"]
        report(f"{phase}_match_ff", loads[0] * FEMTO)
        report(f"{phase}_miss_ff", loads[1] * FEMTO)
        report(f"{phase}_ff", max(loads) * FEMTO)


def latch_hold():
    timing, vdd = read_timing(), supply()
    data = load("latch_hold.txt")
    time = data["time"]
    tclk, fall = timing["tclk"], timing["tse_fall"]

    # time the cycle-1 phase edges at the strobe
    strobe = tclk + fall - 0.2e-9
    seb_rise = measure.crossing(time, data["v(xdut.seb_l)"], 0.5 * vdd, "rise", after=strobe)
    rst_rise = measure.crossing(time, data["v(xdut.rst_l)"], 0.5 * vdd, "rise", after=strobe)
    # the master is closed once se_l is under 10 % and seb_l over 90 % of the supply
    closed = max(measure.crossing(time, data["v(xdut.se_l)"], 0.1 * vdd, "fall", after=strobe),
                 measure.crossing(time, data["v(xdut.seb_l)"], 0.9 * vdd, "rise", after=strobe))
    rst_start = measure.crossing(time, data["v(xdut.rst_l)"], 0.1 * vdd, "rise", after=strobe)
    report("reset_gap_ps", (rst_rise - seb_rise) * 1e12)
    report("reset_after_close_ps", (rst_start - closed) * 1e12)
    for phase in PHASES:
        node = data[f"v(xdut.{phase})"]
        for edge in ("rise", "fall"):
            report(f"{phase}_{edge}_ps", edge_time(time, node, edge, tclk, vdd) * 1e12)

    # hold both outputs with SE low to the end of the run
    start = 2 * tclk
    if time[-1] - start < HOLD_TIME:
        raise MeasureError(f"the hold lasts {(time[-1] - start) * 1e9:.0f} ns, under {HOLD_TIME * 1e9:.0f} ns")
    inside = time >= start
    if inside.sum() < 10:
        raise MeasureError("hold window holds too few samples")
    # a decision that was wrong before the hold counts too, and is printed on its own
    wrong = 0
    for node, expected in (("v(matchm)", 1), ("v(matchx)", 0)):
        try:
            wrong += decision(data, node, start, vdd) != expected
        except MeasureError:
            wrong += 1
    report("wrong_at_hold", wrong)
    high = data["v(matchm)"][inside]
    low = data["v(matchx)"][inside]
    droop = vdd - high.min()
    rise = low.max()
    failures = int(droop > HOLD_BAND * vdd) + int(rise > HOLD_BAND * vdd)
    report("match_droop_mv", droop * 1e3)
    report("miss_rise_mv", rise * 1e3)
    report("worst_droop_mv", max(droop, rise) * 1e3)
    report("hold_failures", failures)


def edge_time(time, node, edge, after, vdd):
    """10 to 90 % transition time of the first edge after a time."""
    first, last = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
    begin = measure.crossing(time, node, first * vdd, edge, after=after)
    return measure.crossing(time, node, last * vdd, edge, after=begin) - begin


def leakage():
    data = load("leakage.txt")
    time = data["time"]
    stop = time[-1]
    readings = {}
    for state, node in (("0", "i(vvss0)"), ("1", "i(vvss1)"), ("x", "i(vvssx)")):
        readings[state] = measure.leakage_current(time, data[node], stop - 1e-9, stop)
        report(f"cell_{state}_na", readings[state] * 1e9)
    report("cell_na", max(readings.values()) * 1e9)


def row_search():
    timing, vdd = read_timing(), supply()
    data = load("row_search.txt")
    tclk, start = timing["tclk"], timing["twrite"]
    time, sl, match = data["time"], data["v(xdut.sl15)"], data["v(match)"]

    # count wrong latched decisions, match in cycle 1 and one-bit miss in cycle 2
    wrong = 0
    for cycle, expected in ((1, 1), (2, 0)):
        sample = start + (cycle + 1) * tclk - 0.1e-9
        try:
            got = decision(data, "v(match)", sample, vdd)
        except MeasureError as error:
            got = None
            print(f"cycle {cycle}: {error}")
        if got != expected:
            wrong += 1
            print(f"cycle {cycle}: match reads {got}, expected {expected}")
    report("wrong_decisions", wrong)
    if wrong:
        print("a decision is wrong at the operating strobe, so no delay is given")
        return

    # delay from the 50% point of the bit-15 search-line edge at its driver to the match's MATCH edge, and to
    # the miss's settling, the later of its last MATCH edge and the closed latch
    half = vdd / 2
    delays, after_strobe = {}, []
    for cycle, name in ((1, "match"), (2, "miss")):
        begin = start + cycle * tclk
        end = begin + tclk - 0.1e-9
        rising = value_at(time, sl, begin + 0.5 * tclk) > value_at(time, sl, begin - 0.1e-9)
        sl_time = measure.crossing(time, sl, half, "rise" if rising else "fall",
                                   after=begin - 0.1e-9, before=begin + 0.5 * tclk)
        strobe = measure.crossing(time, data["v(se)"], half, "fall", after=begin + timing["tse_rise"], before=end)
        closed = measure.latch_close(time, data["v(xdut.se_l)"], data["v(xdut.seb_l)"], half, after=strobe)
        settled = measure.settled_output(time, match, half, closed, sl_time, end)
        if name == "match":
            out_time = measure.last_crossing(time, match, half, sl_time, end, edge="rise")
        else:
            out_time = settled
        delays[name] = out_time - sl_time
        after_strobe.append(settled - strobe)
        report(f"{name}_delay_ns", delays[name] * 1e9)
    report("miss_level_mv", value_at(time, data["v(xdut.ml)"], start + 2 * tclk + timing["tse_fall"]) * 1e3)
    _, worst = measure.worst_delay(delays)
    report("operating_delay_ns", worst * 1e9)
    report("after_strobe_ns", max(after_strobe) * 1e9)


BIAS_ROWS = 16
BIAS_DEVICES = (("xpd", "pmos"), ("xpm", "pmos"), ("xnv", "nmos"), ("xnf", "nmos"))
BIAS_WINDOW = 0.3e-6
STARTED_UA = 0.1


def bias():
    data = load("bias.txt")
    time = data["time"]
    stop = time[-1]
    start = stop - BIAS_WINDOW

    # read the unit current from the 16 held sources, and fail a loop that never started
    unit = measure.mean_current(time, data["i(vmlp)"], start, stop) / BIAS_ROWS
    if unit * 1e6 < STARTED_UA:
        raise MeasureError(f"unit current {unit * 1e6:.3g} uA: the bias loop has not started")
    load_share = measure.mean_current(time, data["i(vmls)"], start, stop) / BIAS_ROWS
    report("unit_ua", unit * 1e6)
    report("mlsa_load_ua", load_share * 1e6)
    report("charge_ua", (unit + load_share) * 1e6)
    report("vbias_mv", measure.mean_value(time, data["v(vbias)"], start, stop) * 1e3)
    report("vref_mv", measure.mean_value(time, data["v(vref)"], start, stop) * 1e3)

    # take the saturation headroom of every loop device from the transient
    headrooms = {}
    for name, kind in BIAS_DEVICES:
        prefix = f"@n.xbias.{name}.nsg13_lv_{kind}"
        headrooms[name] = measure.saturation_headroom(time, data[f"{prefix}[vds]"], data[f"{prefix}[vdss]"],
                                                      start, stop)
        report(f"headroom_{name}_mv", headrooms[name] * 1e3)
    report("headroom_mv", min(headrooms.values()) * 1e3)


RAMPS = (("slow_ramp", "s"), ("fast_ramp", "f"))
KICK_TIME = 3e-6
STARTED_KICK_V = 0.1
START_BAND = 0.05
MATCHED_ML_V = 0.25
SETTLE_BANDS = (("vbias", 2e-3), ("vref", 5e-3))


def startup():
    timing = read_timing()
    data = load("startup.txt")
    time = data["time"]
    rise = KICK_TIME + timing["tse_rise"]
    quiet = (rise - BIAS_WINDOW, rise - 1e-9)

    # judge each ramp by the unit current it reached and by its start-up having let go
    failed = 0
    for name, tag in RAMPS:
        unit = measure.mean_current(time, data[f"i(vprobe{tag})"], *quiet)
        kick = value_at(time, data[f"v(xbias{tag}.kickb)"], quiet[1])
        if unit * 1e6 < STARTED_UA or kick > STARTED_KICK_V:
            failed += 1
            print(f"{name}: unit current {unit * 1e6:.3g} uA, kickb at {kick:.3g} V, so the bias did not start")
            continue
        report(f"unit_{name}_ua", unit * 1e6)
        report(f"kickb_{name}_mv", kick * 1e3)
        start = measure.settling_time(time, data[f"i(vprobe{tag})"], unit, START_BAND * unit, 0.0, quiet[1])
        report(f"start_{name}_ns", start * 1e9)
    report("failed_ramps", failed)
    if failed:
        raise MeasureError(f"{failed} of {len(RAMPS)} ramps left the bias without current")

    # leave the settling unmeasured unless every line matched, so the kick was applied in full
    window = (time >= rise) & (time <= KICK_TIME + timing["tse_fall"])
    for _, tag in RAMPS:
        for row in range(BIAS_ROWS):
            peak = data[f"v(xrow{tag}{row}.ml)"][window].max()
            if peak < MATCHED_ML_V:
                print(f"row {row} of bias copy {tag} reached only {peak:.3g} V, so it did not match "
                      "and no settling time is given")
                return

    # settle VBIAS and VREF after the all-match search
    settle = 0.0
    after = time >= rise
    for node, band in SETTLE_BANDS:
        kick = 0.0
        for _, tag in RAMPS:
            trace = data[f"v({node}{tag})"]
            before = value_at(time, trace, rise)
            kick = max(kick, np.abs(trace[after] - before).max())
            settle = max(settle, measure.settling_time(time, trace, before, band, rise, time[-1]))
        report(f"{node}_kick_mv", kick * 1e3)
    report("settle_ns", settle * 1e9)


BENCHES = {"macro": macro, "energy": energy, "ratio": ratio, "sense": sense, "mismatch": mismatch, "hold": hold,
           "leakage": leakage, "phase_load": phase_load, "latch_hold": latch_hold, "row_search": row_search,
           "bias": bias, "startup": startup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m violetmatchline.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (MeasureError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"{argv[0]}: the waveform file lacks {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
