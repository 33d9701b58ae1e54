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
    """Clock-to-output time against the input's overdrive one setup time before the strobe.

    delay = offset + slope * ln(reference / overdrive) over the overdrives that were replayed, because a
    regenerative latch resolves a small overdrive left on its master in a time that grows with its
    logarithm. Under the smallest replayed overdrive (least) the delay is held at its value there.
    """

    threshold: float
    offset: float
    slope: float
    setup: float = 0.0
    reference: float = 0.1
    least: float = 0.0

    def delay(self, overdrive):
        if overdrive <= 0:
            raise ModelError("the latch has no overdrive, so it takes no decision")
        return self.offset + self.slope * max(0.0, math.log(self.reference / max(overdrive, self.least)))


def fit_latch(overdrives, delays, threshold, setup=0.0):
    """Fit LatchFit to clock-to-output delays measured at overdrives about threshold."""
    overdrives = np.asarray(overdrives, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if overdrives.shape != delays.shape or overdrives.ndim != 1 or overdrives.size < 1:
        raise ModelError("a latch fit needs overdrives, each with its delay")
    if np.any(overdrives <= 0) or not np.all(np.isfinite(delays)):
        raise ModelError("every fitted point needs a positive overdrive and a finite delay")
    reference = float(overdrives.max())
    x = np.log(reference / overdrives)
    if overdrives.size < 2 or np.ptp(x) == 0:
        slope, offset = 0.0, float(delays.mean())
    else:
        slope, offset = np.polyfit(x, delays, 1)
    return LatchFit(threshold=float(threshold), offset=float(offset), slope=float(max(slope, 0.0)),
                    setup=float(setup), reference=reference, least=float(overdrives.min()))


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
    indexed [row variable, column variable] as named in their attribute.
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
        """Trace from the release of the line, the ML and sense node at ground, for duration."""
        if not 0 <= mismatches <= self.bits:
            raise ModelError(f"a line has 0 to {self.bits} mismatching bits, not {mismatches}")
        if duration <= 0 or step <= 0:
            raise ModelError("duration and step must be positive")
        count = int(math.ceil(duration / step - 1e-6)) + 1
        states = np.zeros((count, 3))
        supply = np.zeros(count)
        states[0] = (0.0, 0.0, self.vdd)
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
    close: se_l at mid-supply less the strobe time; se: SE at mid-supply less the strobe time.
    """

    sl: float
    release: float
    close: float
    se: float


def sample_time(timing, latch, strobe):
    """Time from the release at which the latch takes its input, one setup time before se_l falls."""
    return strobe + timing.close - latch.setup - timing.release


@dataclass
class Search:
    line: Line
    timing: Timing
    rise: LatchFit
    fall: LatchFit
    tse_rise: float
    tse_fall: float

    def __post_init__(self):
        end = self.tse_fall + self.timing.close - self.timing.release + 0.2e-9
        self.match = self.line.evaluate(0, end)
        self.miss = self.line.evaluate(1, end)

    def latch_input(self, trace, strobe, latch):
        return trace.at(trace.latch_input, sample_time(self.timing, latch, strobe))

    def right(self, strobe):
        return (self.latch_input(self.match, strobe, self.rise) < self.rise.threshold
                and self.latch_input(self.miss, strobe, self.fall) > self.fall.threshold)

    def delays(self, strobe):
        """SL edge to each MATCH edge at a strobe, as the latch resolves the overdrive left there."""
        start = strobe + self.timing.se - self.timing.sl
        match = self.rise.delay(self.rise.threshold - self.latch_input(self.match, strobe, self.rise))
        miss = self.fall.delay(self.latch_input(self.miss, strobe, self.fall) - self.fall.threshold)
        return {"match": start + match, "miss": start + miss}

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
    """Line, timing and latch fits from the parameter file that the model bench leaves in its run."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model parameters {path}")
    try:
        record = json.loads(path.read_text())
        line = Line(vdd=record["vdd"], bits=record["bits"], c_sense=record["c_sense"],
                    c_feedback=record["c_feedback"],
                    **{name: np.array(values) for name, values in record["tables"].items()})
        return (line, Timing(**record["timing"]), LatchFit(**record["rise"]), LatchFit(**record["fall"]),
                record["extra"])
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path.name} is not a model parameter file: {error}") from None
