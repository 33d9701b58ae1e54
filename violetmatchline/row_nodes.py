"""Node table of the drawn row."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, pattern
from .measure import MeasureError
from .model_bench import header_lines, ramp_capacitance, row_instance, simulate, triangle
from .post import report, supply
from .search_bench import ROOT, View, environment, write_spiceinit
from .timing import TimingError, number
from .waveform import read_wrdata

FEMTO = 1e15
CHARGE = 2e-6
CHARGE_START = 2.0e-9
ML_WINDOW = (0.05, 0.35)
SWING = (0.1, 0.9)
WIRED_ROW = ROOT / "levels" / "tcam_row_wired.sp"
INNER = ("sns", "fb")
# other inner nodes of the MLSA that carry drawn wire: the load node, the feedback supply and drain, and the
# latch's storage node and its complement
OTHER_INNER = ("ld", "fs", "fd", "xlat.s", "xlat.sb")
PHASES = ("se_l", "seb_l", "rst_l")
NODES = ("ml", *INNER, *OTHER_INNER, *PHASES)
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")


def subckt_lines(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines, inside, header = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt "):
            inside = header = lowered.split()[1] == name
            continue
        if not inside:
            continue
        if lowered.startswith(".ends"):
            return lines
        if line.startswith("+"):
            if not header:
                lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            header = False
            lines.append(line)
    raise MeasureError(f"no complete subcircuit {name}")


def capacitor_value(token):
    """A capacitor value as SPICE writes it (1.5e-15, 1.5f, 1.5fF)."""
    found = VALUE.match(token.lower())
    if not found:
        raise MeasureError(f"unparsed capacitor value {token!r}")
    digits, suffix = found.groups()
    if len(suffix) > 1 and suffix.endswith("f"):
        suffix = suffix[:-1]
    try:
        return number(digits, suffix)
    except TimingError:
        raise MeasureError(f"unparsed capacitor value {token!r}") from None


def wire_capacitance(lines, nodes):
    """Wire capacitance on each of nodes and its coupling to every other net, from the capacitors of a
    netlist's lines. Returns (totals, coupling) with coupling[node][other] in F."""
    totals = {node: 0.0 for node in nodes}
    coupling = {node: {} for node in nodes}
    found = 0
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"unparsed capacitor line {line!r}")
        found += 1
        a, b, value = words[1], words[2], capacitor_value(words[3])
        for node, other in ((a, b), (b, a)):
            if node in totals:
                totals[node] += value
                coupling[node][other] = coupling[node].get(other, 0.0) + value
    if not found:
        raise MeasureError("the netlist holds no capacitor")
    return totals, coupling


def figure(node):
    return node.replace(".", "_")


def extracted(node):
    """Flat name of an MLSA inner node in the extracted row."""
    return "xsa_" + node.replace(".", "_")


class Names:
    """Row cell, node names and wire figures of the view that runs.

    wire holds each node's whole wiring, coupling holds each pair of the nodes' share of it, and
    ground the rest, which ends on supplies or on nets that hold still while the row senses.
    """

    def __init__(self, netlist):
        self.view = View(netlist)
        if self.view.schematic:
            self.levels = [WIRED_ROW]
            lines = subckt_lines(WIRED_ROW.read_text(), "tcam_row_wired")
            flat = {"ml": "ml", **{f"xrow.xsa.{node}": node for node in (*INNER, *OTHER_INNER)},
                    **{p: p for p in PHASES}}
        else:
            self.levels = []
            lines = subckt_lines(Path(netlist).read_text(), "tcam_row")
            flat = {"ml": "ml", **{extracted(node): node for node in (*INNER, *OTHER_INNER)},
                    **{p: p for p in PHASES}}
            nets = {net for line in lines if line[0] in "Xx" for net in line.split()[1:5]}
            missing = [node for node in flat if node not in nets and node not in PHASES and node != "ml"]
            if missing:
                raise MeasureError(f"the extracted row has no net {', '.join(missing)}; its LVS names are missing")
        wired, coupling = wire_capacitance(lines, list(flat))
        self.wire = {flat[node]: value for node, value in wired.items()}
        self.coupling = {flat[node]: {flat.get(other, other): value for other, value in values.items()}
                         for node, values in coupling.items()}
        self.ground = {node: self.wire[node] - sum(value for other, value in self.coupling[node].items()
                                                   if other in NODES and other != node)
                       for node in NODES}

    def inner(self, instance, name):
        return f"x{instance}.xrow.xsa.{name}" if self.view.schematic else f"x{instance}.xsa_{name}"


def written(nets):
    """Ports of a row that the deck writes through its own bitlines, wordline and hold-low, and nets."""
    ports = {"wl": "wl", "rst_l": "rst_l", **nets}
    ports.update({f"{bus}{bit}": f"{bus}{bit}" for bus in ("sl", "slb", "bla", "blab", "blb", "blbb")
                  for bit in range(pattern.BITS)})
    return ports


def deck(names, vdd):
    """Three idle copies of the row, each storing 0 with key 0: one whose ML is charged by a known
    current with every source, stack and the MLSA input off, and two whose sense and feedback nodes
    take a voltage triangle."""
    lines = ["violetmatchline node table of the drawn row"] + header_lines(timing=False)
    lines += [f".include {path}" for path in names.levels]
    lines += [
        "vhigh high 0 {vdd}", "vmid mid 0 {vdd/2}",

        "* write a stored 0 into every cell, hold the MLs low, then release them",
        "vwl wl 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.2n {vdd} 1.3n 0)",
        "vrst rst_l 0 pwl(0 {vdd} 1.8n {vdd} 1.9n 0)"]
    for bit in range(pattern.BITS):
        for bus, level in (("sl", "0"), ("slb", "{vdd}"), ("bla", "{vdd}"), ("blab", "0"), ("blb", "0"),
                           ("blbb", "{vdd}")):
            lines.append(f"v{bus}{bit} {bus}{bit} 0 {level}")
    sense, feedback = names.inner("rs", "sns"), names.inner("rf", "fb")
    lines += [
        "* ML charged from ground",
        row_instance("rc", written({}), names.view),
        f"ich 0 rc_ml pwl(0 0 {CHARGE_START:.4g} 0 {CHARGE_START + 10e-12:.4g} {CHARGE:.4g})",

        "* sense node, ML held at ground",
        row_instance("rs", written({"ml": "0"}), names.view),
        f"vsns {sense} 0 {triangle(vdd, CHARGE_START)}",

        "* feedback node, sense node at mid-supply",
        row_instance("rf", written({"ml": "0"}), names.view),
        f"vsnsf {names.inner('rf', 'sns')} mid 0",
        f"vfb {feedback} 0 {triangle(vdd, CHARGE_START)}",
    ]
    saved = f"v(rc_ml) v({sense}) i(vsns) v({feedback}) i(vfb)"
    lines += [".option method=gear reltol=1e-4", f".tran 10p {CHARGE_START + 6e-9:.4g}", ".control",
              f"save {saved}", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata nodes.txt {saved}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", sense, feedback


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = supply()
    names = Names(environment("SIGNOFF_NETLIST"))
    print(f"row nodes: {names.view.name} view", flush=True)
    write_spiceinit(folder)
    text, sense, feedback = deck(names, vdd)
    simulate(folder, "nodes", text)
    data = read_wrdata(folder / "nodes.txt")

    # ML: time on the known current across the window
    time = data["time"]
    c_ml = measure.charged_capacitance(time, data["v(rc_ml)"], CHARGE, *ML_WINDOW, after=CHARGE_START)

    # sense and feedback nodes: charge over swing, both sides of the triangle
    span = np.linspace(SWING[0] * vdd, SWING[1] * vdd, 81)
    c_sense = ramp_capacitance(time, data[f"v({sense})"], data["i(vsns)"], span, CHARGE_START, vdd).mean()
    c_feedback = ramp_capacitance(time, data[f"v({feedback})"], data["i(vfb)"], span, CHARGE_START, vdd).mean()

    report("ml_ff", c_ml * FEMTO)
    report("sense_ff", c_sense * FEMTO)
    report("feedback_ff", c_feedback * FEMTO)
    for node in NODES:
        report(f"{figure(node)}_wire_ff", names.wire[node] * FEMTO)
    report("phase_wire_ff", max(names.wire[phase] for phase in PHASES) * FEMTO)

    # the split that the schematic levels carry: each node's wire to ground, and the pairs between nodes
    for node in NODES:
        report(f"{figure(node)}_ground_ff", names.ground[node] * FEMTO)
    for index, node in enumerate(NODES):
        for other in NODES[index + 1:]:
            report(f"{figure(node)}_{figure(other)}_ff", names.coupling[node].get(other, 0.0) * FEMTO)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"row_nodes: {error}", file=sys.stderr)
        sys.exit(1)
