"""Match-line and MLSA model."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .search_bench import bisect

STEP = 1e-12
ENERGY_STEP = 4e-12


class ModelError(ValueError):
    """A parameter set or a question that the model can't answer."""


def _increasing(name, axis):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or axis.size < 2 or np.any(np.diff(axis) <= 0) or not np.all(np.isfinite(axis)):
        raise ModelError(f"{name} must be a strictly increasing 1-D grid")
    return axis


def _finite(name, values, shape):
    values = np.asarray(values, dtype=float)
    if values.shape != shape:
        raise ModelError(f"{name} has shape {values.shape}, expected {shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a non-finite value")
    return values


def _locate(axis, value):
    """Cell index and weight of value on a grid, held at the ends."""
    if value <= axis[0]:
        return 0, 0.0
    if value >= axis[-1]:
        return axis.size - 2, 1.0
    index = int(np.searchsorted(axis, value)) - 1
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def lookup(axis, values, x):
    index, weight = _locate(axis, x)
    return values[index] * (1 - weight) + values[index + 1] * weight


def lookup2(rows, columns, values, row, column):
    """Bilinear table value; values[i, j] belongs to rows[i], columns[j]."""
    i, u = _locate(rows, row)
    j, w = _locate(columns, column)
    return ((values[i, j] * (1 - w) + values[i, j + 1] * w) * (1 - u)
            + (values[i + 1, j] * (1 - w) + values[i + 1, j + 1] * w) * u)


@dataclass
class LatchFit:
    """The MLSA's output latch, which follows the feedback node while SE is high and which the strobe closes.

    A match is kept when the feedback node has fallen through threshold at least setup before seb_l
    closes the input, so that the storage node passes the keeper's trip in time, and its MATCH edge
    follows that crossing by a delay that grows as that lead shrinks toward setup, because the keeper
    then resolves a barely formed decision. leads and delays are the replays that kept the match;
    delay is the one at the longest lead.
    """

    threshold: float
    setup: float
    delay: float
    leads: tuple = ()
    delays: tuple = ()

    def delay_at(self, lead):
        """MATCH edge after the crossing for a crossing lead before the close, held at the end points."""
        if not self.leads:
            return self.delay
        return float(np.interp(lead, self.leads, self.delays))


def fit_latch(leads, right, delays, threshold):
    """Setup time and delay of the latch from replays whose input crossed threshold lead before the close.

    The setup time lies between the shortest lead that kept the match and the longest that lost it. The
    delay is the one at the longest lead, where the close does not disturb the latch.
    """
    leads = np.asarray(leads, dtype=float)
    if len(delays) != leads.size:
        raise ModelError("every replayed lead needs its delay, or None where the match was lost")
    setup = effective_threshold(leads, right, "high")
    kept = [(lead, delay) for lead, delay, decided in zip(leads, delays, right) if decided]
    if any(delay is None or not math.isfinite(delay) or delay <= 0 for _, delay in kept):
        raise ModelError("a kept match needs a positive, finite delay")
    kept.sort()
    return LatchFit(threshold=float(threshold), setup=float(setup), delay=float(kept[-1][1]),
                    leads=tuple(float(lead) for lead, _ in kept), delays=tuple(float(delay) for _, delay in kept))


def effective_threshold(levels, right, side):
    """Latch input level at the strobe between the last wrong and the first right decision.

    side is 'low' where the right decision needs an input under the threshold (a match).
    """
    levels = np.asarray(levels, dtype=float)
    right = np.asarray(right, dtype=bool)
    if levels.shape != right.shape or levels.size < 2:
        raise ModelError("the threshold needs at least two levels, each with its decision")
    if side not in ("low", "high"):
        raise ModelError(f"unknown latch side {side!r}")
    sign = 1.0 if side == "low" else -1.0
    good, bad = sign * levels[right], sign * levels[~right]
    if good.size == 0 or bad.size == 0:
        raise ModelError("the levels hold no boundary between a wrong and a right decision")
    if good.max() >= bad.min():
        raise ModelError("right and wrong decisions are not separated by one threshold")
    return sign * (good.max() + bad.min()) / 2


@dataclass
class Line:
    """One match line and its MLSA at one corner, every term from block runs.

    C_ML dV/dt   = I_src(V) + I_in(V, Vs) + I_fb(V, Vf) - k I_stack(V) - (n - k) I_leak(V)
    C_s  dVs/dt  = I_load(V, Vs) + I_regen(Vs, Vf) - I_in(V, Vs)
    C_f  dVf/dt  = I_inv(Vs, Vf)

    V is the ML, Vs the sense node and Vf the feedback node, which the inverter pulls down once the
    sense node passes its trip point, and which is also the latch input. Tables of two variables are
    indexed [row variable, column variable] as named in their attribute. The release puts the charge
    Q_kick, parked on the load node while SE is low, onto the line, which starts at Q_kick / C_ML(0).
    """

    vdd: float
    ml: np.ndarray
    sense: np.ndarray
    feedback_node: np.ndarray
    source: np.ndarray
    stack: np.ndarray
    leak: np.ndarray
    input: np.ndarray
    load: np.ndarray
    feedback: np.ndarray
    regen: np.ndarray
    inverter: np.ndarray
    pullup: np.ndarray
    c_ml: np.ndarray
    c_sense: float
    c_feedback: float
    kick: float
    bits: int = 16

    def __post_init__(self):
        self.ml = _increasing("ml grid", self.ml)
        self.sense = _increasing("sense grid", self.sense)
        self.feedback_node = _increasing("feedback grid", self.feedback_node)
        for name in ("source", "stack", "leak", "c_ml"):
            setattr(self, name, _finite(name, getattr(self, name), self.ml.shape))
        shapes = {"input": (self.sense.size, self.ml.size), "load": (self.sense.size, self.ml.size),
                  "feedback": (self.feedback_node.size, self.ml.size),
                  "regen": (self.sense.size, self.feedback_node.size),
                  "inverter": (self.sense.size, self.feedback_node.size),
                  "pullup": (self.sense.size, self.feedback_node.size)}
        for name, shape in shapes.items():
            setattr(self, name, _finite(name, getattr(self, name), shape))
        if np.any(self.c_ml <= 0) or not self.c_sense > 0 or not self.c_feedback > 0:
            raise ModelError("every capacitance must be positive")
        if not np.isfinite(self.kick):
            raise ModelError("the release kick must be a finite charge")

    def currents(self, v, vs, vf, mismatches):
        """Currents into the three nodes, and the current drawn from the supply."""
        i_in = lookup2(self.sense, self.ml, self.input, vs, v)
        i_fb = lookup2(self.feedback_node, self.ml, self.feedback, vf, v)
        i_src = lookup(self.ml, self.source, v)
        i_load = lookup2(self.sense, self.ml, self.load, vs, v)
        i_regen = lookup2(self.sense, self.feedback_node, self.regen, vs, vf)
        i_ml = (i_src + i_in + i_fb - mismatches * lookup(self.ml, self.stack, v)
                - (self.bits - mismatches) * lookup(self.ml, self.leak, v))
        i_supply = i_src + i_load + i_fb + i_regen + lookup2(self.sense, self.feedback_node, self.pullup, vs, vf)
        return (i_ml, i_load + i_regen - i_in,
                lookup2(self.sense, self.feedback_node, self.inverter, vs, vf), i_supply)

    def charging_current(self, onset):
        """Current into a line at ground with its sense node just under the onset, source and load."""
        return lookup(self.ml, self.source, 0.0) + lookup2(self.sense, self.ml, self.load, onset, 0.0)

    def rates(self, state, mismatches):
        """dV/dt of the three nodes, and the supply current, at one state."""
        v, vs, vf = state
        i_ml, i_sense, i_feedback, i_supply = self.currents(v, vs, vf, mismatches)
        slopes = np.array([i_ml / lookup(self.ml, self.c_ml, v), i_sense / self.c_sense, i_feedback / self.c_feedback])
        return slopes, i_supply

    def evaluate(self, mismatches, duration, step=STEP):
        """Trace from the release of the line, the ML lifted by the kick and the sense node at ground."""
        if not 0 <= mismatches <= self.bits:
            raise ModelError(f"a line has 0 to {self.bits} mismatching bits, not {mismatches}")
        if duration <= 0 or step <= 0:
            raise ModelError("duration and step must be positive")
        count = int(math.ceil(duration / step - 1e-6)) + 1
        states = np.zeros((count, 3))
        supply = np.zeros(count)
        states[0] = (self.kick / lookup(self.ml, self.c_ml, 0.0), 0.0, self.vdd)
        for n in range(count - 1):
            # advance with Heun's method
            slope, supply[n] = self.rates(states[n], mismatches)
            guess = states[n] + step * slope
            states[n + 1] = states[n] + step * (slope + self.rates(guess, mismatches)[0]) / 2
        supply[-1] = self.rates(states[-1], mismatches)[1]
        return Trace(time=np.arange(count) * step, ml=states[:, 0], sense=states[:, 1],
                     latch_input=states[:, 2], supply=supply)


@dataclass
class Trace:
    time: np.ndarray
    ml: np.ndarray
    sense: np.ndarray
    latch_input: np.ndarray
    supply: np.ndarray

    def at(self, values, when):
        if when < self.time[0] or when > self.time[-1]:
            raise ModelError(f"{when * 1e9:.3f} ns lies outside the trace")
        return float(np.interp(when, self.time, values))

    def charge(self, stop):
        """Charge drawn from the supply from the release to stop."""
        if stop > self.time[-1]:
            raise ModelError("the trace ends before the strobe")
        keep = self.time <= stop
        time, current = self.time[keep], self.supply[keep]
        return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))


@dataclass
class Timing:
    """Edges of a search from block runs, in seconds after the clock.

    sl: 50 % of the search-line edge at its driver; release: seb_l at mid-supply after SE rises;
    input_close: seb_l at mid-supply after SE falls, less the strobe time; close: the later of seb_l
    and se_l at mid-supply after SE falls, less the strobe time.
    """

    sl: float
    release: float
    input_close: float
    close: float


def first_crossing(trace, threshold):
    """Time from the release at which a trace's feedback node first falls through threshold, or inf."""
    under = np.flatnonzero(trace.latch_input < threshold)
    if under.size == 0:
        return math.inf
    index = under[0]
    if index == 0:
        return float(trace.time[0])
    start, stop = trace.time[index - 1], trace.time[index]
    before, after = trace.latch_input[index - 1], trace.latch_input[index]
    return float(start + (before - threshold) / (before - after) * (stop - start))


def deadline(timing, latch, strobe):
    """Time from the release by which the feedback node must cross the latch threshold to be kept."""
    return strobe + timing.input_close - latch.setup - timing.release


@dataclass
class Search:
    """The model's search pair at a strobe t_s, in times after the clock.

    t_x    = release + first fall of Vf through the latch threshold (inf for a line that never falls)
    match  : kept if t_x <= t_s + input_close - setup, MATCH edge at t_x + delay(t_s + input_close - t_x)
    miss   : right if t_x > t_s + input_close - setup, final at t_s + close
    delay  = the later of the two, less sl
    """

    line: Line
    timing: Timing
    latch: LatchFit
    tse_rise: float
    tse_fall: float

    def __post_init__(self):
        end = self.tse_fall + self.timing.close - self.timing.release + 0.2e-9
        self.match = self.line.evaluate(0, end)
        self.miss = self.line.evaluate(1, end)
        self.crossings = {name: first_crossing(trace, self.latch.threshold)
                          for name, trace in (("match", self.match), ("miss", self.miss))}

    def right(self, strobe):
        limit = deadline(self.timing, self.latch, strobe)
        return self.crossings["match"] <= limit < self.crossings["miss"]

    def delays(self, strobe):
        """SL edge to the match's MATCH edge and to the miss's closed latch at a strobe."""
        crossed = self.timing.release + self.crossings["match"]
        match = crossed + self.latch.delay_at(strobe + self.timing.input_close - crossed)
        miss = strobe + self.timing.close
        return {"match": match - self.timing.sl, "miss": miss - self.timing.sl}

    def earliest(self):
        """Earliest correct strobe, bisected on the search bench's own grid."""
        if not self.right(self.tse_fall):
            raise ModelError("a decision is wrong at the operating strobe")
        return bisect(self.right, self.tse_rise + 0.1e-9, self.tse_fall)


def line_energy(line, timing, tse_fall, mismatches):
    """Energy drawn from VDDML between the release and the strobe by a line with mismatching bits."""
    stop = tse_fall + timing.close - timing.release
    trace = line.evaluate(mismatches, stop + ENERGY_STEP, step=ENERGY_STEP)
    return line.vdd * trace.charge(stop)


def load(path):
    """Line, timing and latch fit from the parameter file that the model bench leaves in its run."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model parameters {path}")
    try:
        record = json.loads(path.read_text())
        line = Line(vdd=record["vdd"], bits=record["bits"], c_sense=record["c_sense"],
                    c_feedback=record["c_feedback"], kick=record["kick"],
                    **{name: np.array(values) for name, values in record["tables"].items()})
        latch = dict(record["latch"], leads=tuple(record["latch"]["leads"]), delays=tuple(record["latch"]["delays"]))
        return line, Timing(**record["timing"]), LatchFit(**latch), record["extra"]
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path.name} is not a model parameter file: {error}") from None
