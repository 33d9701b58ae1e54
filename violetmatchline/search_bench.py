"""Search delay at the earliest correct strobe."""

import math
import os
import subprocess
import sys
from pathlib import Path

from . import measure, pattern
from .measure import MeasureError
from .post import check_log, report, supply
from .timing import TIMING_FILE, read_timing
from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STEP = 10e-12
MAX_HALVINGS = 12
BUSES = ("kp", "kn", "bla", "blab", "blb", "blbb")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


class View:
    """The drawn row's view in this run, with the slice and the inner node names that go with it.

    The schematic view runs the row's schematic with the wire loads of its extraction and names the
    MLSA's nodes hierarchically (xsa.sns). The extraction is flat and names them xsa_sns.
    """

    def __init__(self, netlist):
        text = Path(netlist).read_text()
        start = text.find(".subckt tcam_row ")
        if start < 0:
            raise MeasureError(f"{netlist} holds no tcam_row")
        body = text[start:text.find(".ends", start)]
        self.schematic = any(line.startswith("xsa ") for line in body.splitlines())
        if self.schematic:
            self.name = "schematic"
            self.levels = [ROOT / "levels" / "tcam_row_wired.sp", ROOT / "levels" / "search_wired_slice.sp"]
            self.slice = "search_wired_slice"
        else:
            self.name = "extracted"
            self.levels = [ROOT / "levels" / "search_slice.sp"]
            self.slice = "search_slice"

    def node(self, row, name):
        return f"xdut.xrow{row}.xrow.xsa.{name}" if self.schematic else f"xdut.xrow{row}.xsa_{name}"

    def saved(self):
        # The inner nodes of both rows are kept for the datasheet's timing diagram.
        inner = " ".join(f"v({self.node(row, name)})" for name in ("sns", "fb") for row in "mx")
        return ("v(xdut.sl15) v(se) v(matchm) v(matchx) v(xdut.se_l) v(xdut.seb_l) v(xdut.rowm_ml) "
                f"v(xdut.rowx_ml) {inner}")


def write_spiceinit(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ng_nomodcheck", "set num_threads=1"] + [f"osdi {models / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(strobe, timing_lines, output, view):
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                ROOT / "levels" / "rows.sp", *view.levels,
                ROOT / "benches" / "stimulus" / "search.inc"]
    saved = view.saved()
    buses = " ".join(f"{name}{bit}" for name in BUSES for bit in range(pattern.BITS))
    supplies = ("vddm", "vddx", "vddb", "vddse", "vdds", "vddc")
    return "\n".join(
        ["violetmatchline search at one strobe"]
        + [f".include {path}" for path in includes]
        + timing_lines
        + [f".param tstrobe={strobe:.6g}"]
        + [f"v{supply} {supply} 0 {{vdd}}" for supply in supplies]
        + [f"xdut se {' '.join(supplies)} 0 {buses} wlinm wlinx matchm matchx {view.slice}",
           "cnextm matchm 0 {cnext}", "cnextx matchx 0 {cnext}",
           ".option method=gear reltol=1e-4",
           f".tran 50p {{{pattern.TWO_ROW_WRITES}*twrite+2*tclk}}",
           ".control", f"save {saved}", "run", "set wr_singlescale", "set wr_vecnames",
           f"wrdata {output} {saved}", ".endc", ".end"]) + "\n"


class Search:
    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.vdd = supply()
        self.timing = read_timing()
        self.timing_lines = [line for line in TIMING_FILE.read_text().splitlines() if line.startswith(".param")]
        self.written = pattern.TWO_ROW_WRITES * self.timing["twrite"]
        self.view = View(environment("SIGNOFF_NETLIST"))
        print(f"drawn row: {self.view.name} view", flush=True)
        write_spiceinit(self.folder)
        self.tried = {}

    def simulate(self, strobe):
        """Run one search pair with the SE falling edge at strobe; return the waveforms."""
        name = f"strobe_{round(strobe * 1e12)}ps"
        (self.folder / f"{name}.sp").write_text(deck(strobe, self.timing_lines, f"{name}.txt", self.view))
        with open(self.folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=900)
        if result.returncode:
            raise MeasureError(f"ngspice failed at strobe {strobe * 1e9:.3f} ns, see {name}.log")
        check_log(self.folder / f"{name}.log")
        return read_wrdata(self.folder / f"{name}.txt")

    def latched(self, data, node, sample=None):
        """The level latched by a search, the measured one by default, or None for an undecided output."""
        sample = self.written + 2 * self.timing["tclk"] - 0.1e-9 if sample is None else sample
        try:
            return measure.logic_level(data["time"], data[node], sample, self.vdd)
        except MeasureError:
            return None

    def decide(self, strobe):
        data = self.simulate(strobe)

        # check that the unmeasured search left the opposite outcome in both latches
        before = self.written + self.timing["tclk"] + self.timing["tse_rise"]
        if (self.latched(data, "v(matchm)", before), self.latched(data, "v(matchx)", before)) != (0, 1):
            raise MeasureError("the unmeasured first search did not latch its opposite outcome")
        outcomes = {"match": (self.latched(data, "v(matchm)"), 1), "miss": (self.latched(data, "v(matchx)"), 0)}
        words = []
        for name, (level, expected) in outcomes.items():
            words.append(f"{name} {'undecided' if level is None else 'right' if level == expected else 'wrong'}")
        match, miss = (level == expected for level, expected in outcomes.values())
        self.tried[strobe] = (match, miss)
        print(f"strobe {strobe * 1e9:.3f} ns: {', '.join(words)}", flush=True)
        return data, match and miss

    def delays(self, data):
        """SL edge at its driver to each MATCH edge, in the measured cycle."""
        tclk, half = self.timing["tclk"], self.vdd / 2
        time = data["time"]
        sl = data["v(xdut.sl15)"]
        edge = "rise" if sl[-1] > half else "fall"
        start = measure.crossing(time, sl, half, edge, after=self.written + tclk - 0.1e-9)
        match = measure.crossing(time, data["v(matchm)"], half, "rise", after=start) - start
        miss = measure.crossing(time, data["v(matchx)"], half, "fall", after=start) - start
        return {"match": match, "miss": miss}


def bisect(decide, floor, operating, step=STEP, limit=MAX_HALVINGS):
    """Earliest strobe on a grid of step at which decide() is right, between floor and operating.

    The strobe at operating must be right already. floor is taken as wrong and never simulated,
    so a strobe one step above it is the earliest that can be reported.
    """
    low = math.ceil(floor / step - 1e-6)
    high = round(operating / step)
    if high <= low:
        raise MeasureError("the operating strobe is not after the search floor")
    for _ in range(limit):
        if high - low <= 1:
            return high * step
        middle = (low + high) // 2
        if decide(middle * step):
            high = middle
        else:
            low = middle
    raise MeasureError(f"the strobe search did not close within {limit} halvings")


def strobe_search(search):
    """Bisect the strobe of the rows in search; return the earliest strobe and both delays."""
    operating = search.timing["tse_fall"]
    data, right = search.decide(operating)
    if not right:
        raise MeasureError("a decision is wrong at the operating strobe")
    operating_delays = search.delays(data)
    kept = {operating: data}

    # halve the interval between the floor and the operating strobe
    def right_at(strobe):
        data, right = search.decide(strobe)
        if right:
            kept[strobe] = data
        return right

    floor = search.timing["tse_rise"] + 0.1e-9
    bisect(right_at, floor, operating)
    strobes = sorted(search.tried)
    earliest = measure.earliest_correct_strobe(strobes, [search.tried[s][0] for s in strobes],
                                               [search.tried[s][1] for s in strobes])
    name, delay = measure.worst_delay(search.delays(kept[earliest]))
    _, operating_delay = measure.worst_delay(operating_delays)
    print(f"earliest correct strobe {earliest * 1e9:.3f} ns after the clock, worse edge {name}")
    return earliest, delay, operating_delay


def main():
    search = Search()
    earliest, delay, operating_delay = strobe_search(search)
    report("earliest_strobe_ns", earliest * 1e9)
    report("delay_ns", delay * 1e9)
    report("operating_delay_ns", operating_delay * 1e9)
    report("strobe_margin_ns", (search.timing["tse_fall"] - earliest) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"search: {error}", file=sys.stderr)
        sys.exit(1)
