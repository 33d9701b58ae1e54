"""Line model against the drawn row."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import line_model, measure, pattern
from .line_model import Line, ModelError, Timing
from .measure import MeasureError, crossing, feedback_onset, latch_close, worst_delay
from .post import check_log, report, supply
from .search_bench import ROOT, Search, View, environment, strobe_search, write_spiceinit
from .timing import TIMING_FILE, read_timing
from .waveform import WaveformError, read_wrdata

ML_STEP = 0.02
NODE_STEP = 0.02
RAMP = 1e-9
ML_TOP = 0.9
SPAN = (0.1, 0.9)

# The replays are placed on estimates of the SE driver's delays, and their leads are taken again from
# the edges that each replay run measures. A lead is the time from the feedback node's crossing of the
# latch threshold to seb_l closing the latch's input.
ESTIMATED_RELEASE = 0.1e-9
ESTIMATED_INPUT_CLOSE = 0.1e-9
# Most leads lie near the setup time, where the latch's delay grows as it resolves a barely formed match.
LEADS = tuple(lead * 1e-9 for lead in (0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.12, 0.15, 0.2, 0.28, 0.4))
PARAMETERS = "line_model.json"
REPLAY_RESOLUTION = 20e-3
# The release in the kick run, and the window after it over which the charging current is steady
KICK_RELEASE = 0.5e-9
KICK_STEADY = (0.8e-9, 1.2e-9)


def header_lines(timing=True):
    lines = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    if timing:
        lines.append(f".include {TIMING_FILE}")
    return lines


def bias_lines(supply_net="vddb"):
    return [f"v{supply_net} {supply_net} 0 {{vdd}}",
            f"xbias vbias vref {supply_net} 0 ml_bias",
            ".nodeset v(vbias)={vdd-0.55} v(vref)=0.65"]


def follow(name, node, reference):
    """Drive node at the voltage of reference; the current read in v<name> is what the node sinks."""
    return [f"e{name} {name}_drive 0 {reference} 0 1", f"v{name} {name}_drive {node} 0"]


def cell_storage(cell, vdd, value="0"):
    qa, qb = pattern.cell_state(value)
    return [f"vqa{cell} {cell}.qa 0 {qa * vdd}", f"vqab{cell} {cell}.qab 0 {(1 - qa) * vdd}",
            f"vqb{cell} {cell}.qb 0 {qb * vdd}", f"vqbb{cell} {cell}.qbb 0 {(1 - qb) * vdd}"]


def common_lines():
    return header_lines(timing=False) + bias_lines() + [
        "vsel se_l 0 {vdd}", "vsebl seb_l 0 0", "vrstl rst_l 0 0", "vhigh high 0 {vdd}"]


def control_lines():
    return [".control", "set wr_singlescale", "set wr_vecnames"]


def currents_decks(vdd):
    """Two DC decks, each with only the copies that its sweep reads, to keep the sweeps short."""
    full = f"0 {vdd:.4g}"
    input_deck = ["violetmatchline model input, load, source and cells"] + common_lines() + [
        "* MLSA with its feedback held off",
        "vvsa vsa 0 {vdd}",
        "xsa ml se_l seb_l rst_l vref vbias match vsa 0 mlsa",
        "vml ml 0 0", "vsns xsa.sns 0 0", "vfba xsa.fb 0 {vdd}",

        "* base current source",
        "vvpre vpre 0 {vdd}",
        "xpre mls seb_l rst_l vbias vpre 0 ml_precharge",
        *follow("mls", "mls", "ml"),

        "* one missing and one matching cell, storing 0",
        "xcx 0 high high high high high 0 mlx high 0 tcam_cell",
        *follow("mlx", "mlx", "ml"), *cell_storage("xcx", vdd),
        "xcm 0 high high high high 0 high mlm high 0 tcam_cell",
        *follow("mlm", "mlm", "ml"), *cell_storage("xcm", vdd),

        "* latch threshold: the output of the open latch against its input",
        "xla ml high 0 qa high 0 follow_latch",
        *control_lines(), f"dc vml {full} {ML_STEP} vsns {full} {NODE_STEP}",
        "wrdata input.txt v(xsa.sns) i(vml) i(vsns) i(vmls) i(vmlx) i(vmlm) v(qa) v(vbias) v(vref)",
        ".endc", ".end"]
    feedback_deck = ["violetmatchline model feedback source"] + common_lines() + [
        "* MLSA with no drop across its input",
        "vvsf vsf 0 {vdd}",
        "xsf ml se_l seb_l rst_l vref vbias matchf vsf 0 mlsa",
        "vml ml 0 0", *follow("snsf", "xsf.sns", "ml"), "vfbf xsf.fb 0 {vdd}",
        *control_lines(), f"dc vml {full} {ML_STEP} vfbf {full} {NODE_STEP}", "wrdata feedback.txt v(xsf.fb) i(vml)",
        ".endc", ".end"]
    return {name: "\n".join(deck) + "\n" for name, deck in (("input", input_deck), ("feedback", feedback_deck))}


def inverter_deck(vdd, onset):
    full = f"0 {vdd:.4g}"
    deck = ["violetmatchline model regeneration and inverter"] + common_lines() + [
        "* MLSA with the ML held at the onset",
        "vvsr vsr 0 {vdd}",
        "xsr mlr se_l seb_l rst_l vref vbias matchr vsr 0 mlsa",
        f"vmlr mlr 0 {onset:.4g}", "vsnsr xsr.sns 0 0", "vfbr xsr.fb 0 {vdd}",

        "* inverter pull-up alone, with the load and feedback switched off",
        "vvsp vsp 0 {vdd}",
        "* Set the closed latch's storage node and its complement, or the sweep can start its keeper loop",
        "* at the metastable point, where it draws about 11 uA, more than the line's whole charging current.",
        "* A node set on the output alone no longer holds the loop, because an inverter stands between them.",
        "xsp mlp 0 high 0 vref vbias matchp vsp 0 mlsa", "vmlp mlp 0 0",
        ".nodeset v(matchp)=0 v(xsp.xlat.s)=0 v(xsp.xlat.sb)={vdd}",
        *follow("snsp", "xsp.sns", "xsr.sns"), *follow("fbp", "xsp.fb", "xsr.fb"),
        *control_lines(), f"dc vsnsr {full} {NODE_STEP} vfbr {full} {NODE_STEP}",
        "wrdata inverter.txt v(xsr.fb) i(vsnsr) i(vfbr) i(vvsp)", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def input_onset(ml, sense, input_current, load, level):
    """ML at which the input, its sense node at level, passes exactly the load's current.

    Under it the input carries more than the load and holds the sense node down, so this is the onset
    that VREF sets, without the feedback and the regeneration.
    """
    excess = np.array([line_model.lookup2(sense, ml, input_current - load, level, v) for v in ml])
    if not excess[0] > 0:
        raise MeasureError("the input passes less than its load with the ML at ground")
    try:
        return crossing(ml, excess, 0.0, "fall")
    except MeasureError:
        raise MeasureError("the input passes more than its load over the whole ML sweep") from None


def row_instance(name, ports, view):
    """A drawn row instance; ports maps port names to nets and every other port idles."""
    idle = {"wl": "0", "se_l": "0", "seb_l": "high", "rst_l": "0", "vbias": "high", "vref": "0",
            "ml": f"{name}_ml", "match": f"{name}_match", "vddml": "high", "vddc": "high", "vss": "0"}
    idle.update(ports)
    nets = [idle[port] for port in ("wl", "se_l", "seb_l", "rst_l", "vbias", "vref", "ml", "match", "vddml",
                                    "vddc", "vss")]
    for bus, level in (("sl", "0"), ("slb", "0"), ("bla", "high"), ("blab", "high"), ("blb", "high"),
                       ("blbb", "high")):
        nets += [idle.get(f"{bus}{bit}", level) for bit in range(pattern.BITS)]
    return f"x{name} " + " ".join(nets) + f" {view.row}"


def storage_ics(instance, word, view):
    """.ic lines for a word stored in a drawn row, named as the view names the cells' storage nodes."""
    lines = []
    for bit in range(pattern.BITS):
        qa, qb = pattern.cell_state(pattern.bit_of(word, bit))
        node = {name: view.inner(instance, f"xc{bit}", name) for name in ("qa", "qab", "qb", "qbb")}
        lines.append(f".ic v({node['qa']})={{{qa}*vdd}} v({node['qab']})={{{1 - qa}*vdd}} "
                     f"v({node['qb']})={{{qb}*vdd}} v({node['qbb']})={{{1 - qb}*vdd}}")
    return lines


def triangle(top, start=0.2e-9):
    return f"pwl(0 0 {start:.4g} 0 {start + RAMP:.4g} {top:.4g} {start + 2 * RAMP:.4g} 0)"


def capacitance_deck(vdd, view, onset):
    sense, feedback = view.inner("xrs", "xsa", "sns"), view.inner("xrf", "xsa", "fb")
    lines = ["violetmatchline model node capacitance of the drawn row"] + header_lines(timing=False) + [
        *[f".include {path}" for path in view.levels],
        "vhigh high 0 {vdd}", "vmid mid 0 {vdd/2}",
        *bias_lines(),

        "* ML with its sources, stacks and MLSA input off",
        row_instance("rc", {}, view),
        f"vmlc rc_ml 0 {triangle(ML_TOP)}",

        "* sense node with the phases idle and the ML held at the onset",
        row_instance("rs", {"vref": "vref", "vbias": "vbias"}, view),
        f"vmls rs_ml 0 {onset:.4g}",
        f"vsns {sense} 0 {triangle(vdd)}",

        "* feedback node with the phases idle and the sense node at mid-supply",
        row_instance("rf", {"vref": "vref", "vbias": "vbias"}, view),
        f"vsnsf {view.inner('xrf', 'xsa', 'sns')} mid 0",
        f"vfb {feedback} 0 {triangle(vdd)}",
    ]
    for row in ("xrc", "xrs", "xrf"):
        lines += storage_ics(row, pattern.ROW0, view)
    saved = f"v(rc_ml) i(vmlc) v({sense}) i(vsns) v({feedback}) i(vfb)"
    lines += [f".tran 10p {0.2e-9 + 2 * RAMP + 0.1e-9:.4g}", ".control", f"save {saved}", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata capacitance.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_deck(view, timing):
    """A drawn row released with its ML held at ground, so that the source takes the release's charge."""
    release = KICK_RELEASE
    edge = timing["tedge"]
    lines = ["violetmatchline model release kick of the drawn row"] + header_lines(timing=False) + [
        *[f".include {path}" for path in view.levels],
        "vhigh high 0 {vdd}",
        *bias_lines(),

        "* the phases of a search's release, the ML held at ground",
        f"vsebl seb_l 0 pwl(0 {{vdd}} {release:.4g} {{vdd}} {release + edge:.4g} 0)",
        f"vsel se_l 0 pwl(0 0 {release:.4g} 0 {release + edge:.4g} {{vdd}})",
        row_instance("rk", {"vref": "vref", "vbias": "vbias", "seb_l": "seb_l", "se_l": "se_l", "ml": "mlk"}, view),
        "vmlk mlk 0 0",
    ]
    lines += storage_ics("xrk", pattern.ROW0, view)
    lines += [f".tran 5p {release + KICK_STEADY[1]:.4g}", ".control", "save i(vmlk)", "run", "set wr_singlescale",
              "set wr_vecnames", "wrdata kick.txt i(vmlk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_charge(time, current):
    """Charge that the release puts on the held ML beyond the steady charging current."""
    steady = measure.mean_current(time, current, KICK_RELEASE + KICK_STEADY[0], KICK_RELEASE + KICK_STEADY[1])
    window = (time >= KICK_RELEASE - 0.05e-9) & (time <= KICK_RELEASE + KICK_STEADY[0])
    if window.sum() < 10:
        raise MeasureError("the kick window holds too few points")
    return float(np.trapezoid(current[window] - steady, time[window]))


def replay(trace, start, shift, before, vdd):
    """PWL points of a model trace of the feedback node replayed from start, moved later by shift.

    Only points 20 mV apart are kept, because every PWL corner is a breakpoint that the simulator
    steps onto.
    """
    points = [(0.0, before), (start - 0.1e-9, before), (start - 0.1e-9 + 60e-12, vdd)]
    kept = trace.latch_input[0]
    for time, level in zip(trace.time, trace.latch_input):
        if abs(level - kept) >= REPLAY_RESOLUTION:
            points.append((start + shift + time, level))
            kept = level
    points.append((start + shift + trace.time[-1], trace.latch_input[-1]))
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the replayed feedback node moves before the replay's start")
    return " ".join(f"{time:.6g} {level:.4g}" for time, level in points)


def latch_deck(name, replays, vdd, timing, view):
    """The search slice with both drawn rows' feedback nodes replaying model traces.

    replays holds (trace, shift, level before) for the matching row and the missing row. The slice and
    its timing are the search bench's, so the phases and the search line see the same load.
    """
    start = timing["tclk"] + timing["tse_rise"] + ESTIMATED_RELEASE
    keys = " ".join("kp15" if (bus, bit) == ("kp", 15) else "0" for bus in ("kp", "kn") for bit in range(pattern.BITS))
    bitlines = " ".join(["high"] * 4 * pattern.BITS)
    lines = [f"violetmatchline model latch replay {name}"] + header_lines() + [
        f".include {ROOT / 'levels' / 'rows.sp'}", *[f".include {path}" for path in view.levels],
        "vhigh high 0 {vdd}",
        *[f"v{net} {net} 0 {{vdd}}" for net in ("vddm", "vddx", "vddb", "vddse", "vdds", "vddc")],
        ".nodeset v(xdut.vbias)={vdd-0.55} v(xdut.vref)=0.65",

        "* SE from the bench timing, two searches, and one search-line edge",
        "vse se_src 0 pwl(0 0 {tse_rise} 0 {tse_rise+tedge} {vdd} {tse_fall} {vdd} {tse_fall+tedge} 0"
        " {tclk+tse_rise} 0 {tclk+tse_rise+tedge} {vdd} {tclk+tse_fall} {vdd} {tclk+tse_fall+tedge} 0)",
        "rse se_src se {rsource}",
        "vkp kp_src 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd})", "rkp kp_src kp15 {rsource}",
        f"xdut se vddm vddx vddb vddse vdds vddc 0 {keys} {bitlines} 0 0 matchm matchx {view.slice}",
        "cnextm matchm 0 {cnext}", "cnextx matchx 0 {cnext}",
    ]
    for row, (trace, shift, before) in zip(("m", "x"), replays):
        lines.append(f"vfb{row} {view.node(row, 'fb')} 0 pwl({replay(trace, start, shift, before, vdd)})")
    saved = "v(se) v(xdut.se_l) v(xdut.seb_l) v(xdut.sl15) v(matchm) v(matchx)"
    lines += [".tran 50p {2*tclk}", ".control", f"save {saved}", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=900)
    if result.returncode:
        raise MeasureError(f"ngspice failed on {name}.sp, see {name}.log")
    check_log(folder / f"{name}.log")


def read_table(path, columns):
    """Columns of a wrdata file whose scale is not monotonic, as a DC sweep of two sources writes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name} holds no table")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(token) for token in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path.name}: unparsed value: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a short or non-finite row")
    return {name: data[:, header.index(name)] for name in columns}


def input_threshold(levels, output, vdd):
    """Input level at which the open latch's output falls through mid-supply."""
    levels, output = np.asarray(levels, dtype=float), np.asarray(output, dtype=float)
    if levels.shape != output.shape or levels.size < 2:
        raise MeasureError("the latch transfer needs an output for every input level")
    high = output > vdd / 2
    changes = np.flatnonzero(high[:-1] != high[1:])
    if changes.size != 1 or not high[0]:
        raise MeasureError("the open latch's output does not fall through mid-supply exactly once")
    index = changes[0]
    fraction = (output[index] - vdd / 2) / (output[index] - output[index + 1])
    return float(levels[index] + fraction * (levels[index + 1] - levels[index]))


def ramp_capacitance(time, voltage, current, axis, start, top):
    """C(V) from a triangle of voltage: the DC part of the current cancels between its two sides."""
    rate = top / RAMP
    rising = (time > start + 0.02 * RAMP) & (time < start + 0.98 * RAMP)
    falling = (time > start + 1.02 * RAMP) & (time < start + 1.98 * RAMP)
    if rising.sum() < 10 or falling.sum() < 10:
        raise MeasureError("the capacitance ramp holds too few points")
    up = np.interp(axis, voltage[rising], -current[rising])
    order = np.argsort(voltage[falling])
    down = np.interp(axis, voltage[falling][order], -current[falling][order])
    return (up - down) / (2 * rate)


def square(values, rows, columns, name):
    """Reshape a DC sweep with its inner source on columns into [rows, columns]."""
    if values.size != rows.size * columns.size:
        raise MeasureError(f"the {name} sweep holds {values.size} points, expected {rows.size * columns.size}")
    return values.reshape(rows.size, columns.size)


def check_axis(name, values, axis):
    if not np.allclose(values, axis, atol=1e-6):
        raise MeasureError(f"the {name} axis of a DC sweep is not the expected grid")


def measure_line(folder, vdd, view):
    """Currents and node capacitances of one line."""
    print("model: block currents", flush=True)
    for name, text in currents_decks(vdd).items():
        simulate(folder, name, text)
    ml = np.round(np.arange(0, vdd + ML_STEP / 2, ML_STEP), 6)
    node = np.round(np.arange(0, vdd + NODE_STEP / 2, NODE_STEP), 6)

    # input, load, source and cells against the ML and the sense node
    table = read_table(folder / "input.txt", ["v-sweep", "v(xsa.sns)", "i(vml)", "i(vsns)", "i(vmls)", "i(vmlx)",
                                               "i(vmlm)", "v(qa)", "v(vbias)", "v(vref)"])
    check_axis("ML", square(table["v-sweep"], node, ml, "input")[0], ml)
    check_axis("sense", square(table["v(xsa.sns)"], node, ml, "input")[:, 0], node)
    if table["v(vbias)"][0] > vdd - 0.2:
        raise MeasureError("the bias holds no current in the DC sweep")
    first = slice(0, ml.size)
    input_current = square(table["i(vml)"], node, ml, "input")
    load = square(table["i(vsns)"], node, ml, "input") + input_current
    threshold = input_threshold(ml, table["v(qa)"][first], vdd)
    onset = input_onset(ml, node, input_current, load, vdd / 2)

    # feedback source against the ML and the feedback node
    feedback = read_table(folder / "feedback.txt", ["v-sweep", "v(xsf.fb)", "i(vml)"])
    check_axis("feedback", square(feedback["v(xsf.fb)"], node, ml, "feedback")[:, 0], node)

    # regeneration, inverter and its pull-up against the sense and feedback nodes
    simulate(folder, "inverter", inverter_deck(vdd, onset))
    inverter = read_table(folder / "inverter.txt", ["v-sweep", "v(xsr.fb)", "i(vsnsr)", "i(vfbr)", "i(vvsp)"])
    check_axis("inverter", square(inverter["v-sweep"], node, node, "inverter")[0], node)
    into_sense = square(inverter["i(vsnsr)"], node, node, "inverter").T
    regen = into_sense - into_sense[:, -1:]

    # node capacitances of the drawn row
    print("model: node capacitance of the drawn row", flush=True)
    simulate(folder, "capacitance", capacitance_deck(vdd, view, onset))
    data = read_wrdata(folder / "capacitance.txt")
    c_ml = ramp_capacitance(data["time"], data["v(rc_ml)"], data["i(vmlc)"], np.minimum(ml, 0.97 * ML_TOP),
                            0.2e-9, ML_TOP)

    # The inverter's gates switch at different levels on the two sides of a ramp, so the sense and
    # feedback nodes take their mean over the swing, charge over swing.
    span = np.linspace(SPAN[0] * vdd, SPAN[1] * vdd, 81)
    nodes = {name: f"v({view.inner(row, 'xsa', name)})" for row, name in (("xrs", "sns"), ("xrf", "fb"))}
    c_sense = ramp_capacitance(data["time"], data[nodes["sns"]], data["i(vsns)"], span, 0.2e-9, vdd).mean()
    c_feedback = ramp_capacitance(data["time"], data[nodes["fb"]], data["i(vfb)"], span, 0.2e-9, vdd).mean()

    # charge that the load node parks while SE is low and the release dumps into the line
    print("model: release kick of the drawn row", flush=True)
    simulate(folder, "kick", kick_deck(view, read_timing()))
    data = read_wrdata(folder / "kick.txt")
    kick = kick_charge(data["time"], data["i(vmlk)"])

    line = Line(vdd=vdd, ml=ml, sense=node, feedback_node=node, source=-table["i(vmls)"][first],
                stack=table["i(vmlx)"][first], leak=table["i(vmlm)"][first], input=input_current, load=load,
                feedback=square(feedback["i(vml)"], node, ml, "feedback"), regen=regen,
                inverter=square(inverter["i(vfbr)"], node, node, "inverter").T,
                pullup=-square(inverter["i(vvsp)"], node, node, "inverter").T,
                c_ml=c_ml, c_sense=float(c_sense), c_feedback=float(c_feedback), kick=kick, bits=pattern.BITS)
    return line, {"onset": onset, "vref": float(table["v(vref)"][0]), "latch_threshold": threshold}


def measure_latch(folder, line, extra, timing, view):
    """Setup time and delay of the drawn latch, its input replaying the model's feedback node."""
    vdd, threshold = line.vdd, extra["latch_threshold"]
    window = timing["tse_fall"] - timing["tse_rise"] + 0.6e-9
    match, miss = line.evaluate(0, window), line.evaluate(1, window)
    crossing_time = line_model.first_crossing(match, threshold)
    if not np.isfinite(crossing_time):
        raise MeasureError("the model's matching line never pulls its feedback node under the latch threshold")

    # place the replays so that the feedback node crosses the threshold at each lead before seb_l rises
    start = timing["tclk"] + timing["tse_rise"] + ESTIMATED_RELEASE
    shut = timing["tclk"] + timing["tse_fall"] + ESTIMATED_INPUT_CLOSE - start
    shifts = [shut - crossing_time - lead for lead in LEADS]

    # two rows a run: matching replays in pairs, the last run's second row replaying the missing line
    if len(shifts) % 2 == 0:
        raise MeasureError("the replays leave no row for the missing line")
    runs = []
    for first in range(0, len(shifts), 2):
        pair = shifts[first:first + 2]
        second = (match, pair[1], vdd) if len(pair) == 2 else (miss, 0.0, 0.0)
        runs.append(((match, pair[0], vdd), second))

    tclk, half = timing["tclk"], vdd / 2
    strobe = tclk + timing["tse_fall"]
    right, delays, edges = [], [], None
    for index, replays in enumerate(runs):
        name = f"latch{index}"
        print(f"model: latch replay {index + 1} of {len(runs)}", flush=True)
        simulate(folder, name, latch_deck(name, replays, vdd, timing, view))
        data = read_wrdata(folder / f"{name}.txt")
        time = data["time"]
        se_fall = crossing(time, data["v(se)"], half, "fall", after=tclk + timing["tse_rise"])
        closed = latch_close(time, data["v(xdut.se_l)"], data["v(xdut.seb_l)"], half, after=se_fall)
        edges = Timing(sl=crossing(time, data["v(xdut.sl15)"], half, "rise", after=tclk) - tclk,
                       release=crossing(time, data["v(xdut.seb_l)"], half, "fall", after=tclk) - tclk,
                       input_close=crossing(time, data["v(xdut.seb_l)"], half, "rise", after=se_fall) - strobe,
                       close=closed - strobe)
        for node, (trace, shift, _) in zip(("v(matchm)", "v(matchx)"), replays):
            output = data[node]
            if trace is miss:
                if output[-1] > 0.1 * vdd:
                    raise MeasureError("the latch replaying the missing line did not read a miss")
                continue
            decided = bool(output[-1] > 0.9 * vdd)
            right.append(decided)
            crossed = start + shift + crossing_time
            delays.append(crossing(time, output, half, "rise", after=crossed) - crossed if decided else None)

    # take the leads again from the measured close of the input
    leads = [lead + edges.input_close - ESTIMATED_INPUT_CLOSE for lead in LEADS]
    for lead, decided, delay in zip(leads, right, delays):
        kept = f"match, MATCH {delay * 1e9:.3f} ns after the crossing" if decided else "no match"
        print(f"model: feedback node under the latch threshold {lead * 1e9:.3f} ns before seb_l rises, {kept}",
              flush=True)
    latch = line_model.fit_latch(leads, right, delays, threshold)
    extra.update({"latch_leads": leads, "latch_right": right, "latch_delays": delays})
    return edges, latch


def save_parameters(path, line, edges, latch, extra):
    """Keep the parameters beside the run, for the long records that run outside CI."""
    arrays = {name: getattr(line, name).tolist() for name in
              ("ml", "sense", "feedback_node", "source", "stack", "leak", "input", "load", "feedback", "regen",
               "inverter", "pullup", "c_ml")}
    record = {"vdd": line.vdd, "bits": line.bits, "c_sense": line.c_sense, "c_feedback": line.c_feedback,
              "kick": line.kick,
              "tables": arrays, "timing": vars(edges), "latch": vars(latch), "extra": extra}
    Path(path).write_text(json.dumps(record))


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = supply()
    timing = read_timing()
    view = View(environment("SIGNOFF_NETLIST"))
    print(f"model: drawn row on its {view.name} view", flush=True)
    write_spiceinit(folder)
    line, extra = measure_line(folder, vdd, view)
    edges, latch = measure_latch(folder, line, extra, timing, view)
    save_parameters(folder / PARAMETERS, line, edges, latch, extra)

    # the model's strobe search
    print("model: strobe search", flush=True)
    search = line_model.Search(line=line, timing=edges, latch=latch, tse_rise=timing["tse_rise"],
                               tse_fall=timing["tse_fall"])
    earliest = search.earliest()
    name, model_delay = worst_delay(search.delays(earliest))
    _, model_operating = worst_delay(search.delays(timing["tse_fall"]))
    print(f"model: earliest correct strobe {earliest * 1e9:.3f} ns, worse edge {name}", flush=True)

    # onset and energy against mismatching bits
    onset_time, onset = feedback_onset(search.match.time, search.match.ml, 0.0,
                                       timing["tse_fall"] - edges.release,
                                       window=0.2e-9)
    energies = [line_model.line_energy(line, edges, timing["tse_fall"], k) for k in range(line.bits + 1)]
    report("model_delay_ns", model_delay * 1e9)
    report("model_operating_delay_ns", model_operating * 1e9)
    report("model_earliest_strobe_ns", earliest * 1e9)
    report("charge_ua", line.charging_current(extra["onset"]) * 1e6)
    report("onset_mv", onset * 1e3)
    report("time_to_onset_ns", (onset_time + edges.release - timing["tse_rise"]) * 1e9)
    report("input_onset_mv", extra["onset"] * 1e3)
    report("c_ml_ff", float(np.interp(extra["onset"], line.ml, line.c_ml)) * 1e15)
    report("c_sense_ff", line.c_sense * 1e15)
    report("c_feedback_ff", line.c_feedback * 1e15)
    report("kick_fc", line.kick * 1e15)
    report("latch_threshold_mv", latch.threshold * 1e3)
    report("latch_setup_ns", latch.setup * 1e9)
    report("latch_delay_ns", latch.delay * 1e9)
    for k, energy in enumerate(energies):
        report(f"line_energy_k{k}_fj", energy * 1e15)

    # the drawn row's strobe search, on the view that runs
    print(f"model: strobe search of the drawn row on its {view.name} view", flush=True)
    row = strobe_search(Search())
    report("row_delay_ns", row["delay"] * 1e9)
    report("row_earliest_strobe_ns", row["earliest"] * 1e9)
    report("delay_error_pct", 100 * abs(model_delay - row["delay"]) / row["delay"])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, WaveformError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
