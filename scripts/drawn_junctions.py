#!/usr/bin/env python3
"""Drawn junctions of the sense block."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from violetmatchline.row_nodes import subckt_lines  # noqa: E402
from violetmatchline.timing import number  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# each leaf of the sense end, its instance path in the drawn row, and the row's nets on its ports
LEAVES = (
    ("mlsa", "xsa", {"ml": "ml", "se_l": "se_l", "seb_l": "seb_l", "rst_l": "rst_l", "vref": "vref",
                     "vbias": "vbias", "match": "match", "vdd": "vddml", "vss": "vss"}),
    ("follow_latch", "xsa_xlat", {"d": "xsa_fb", "se_l": "se_l", "seb_l": "seb_l", "q": "match",
                                  "vdd": "vddml", "vss": "vss"}),
    ("ml_precharge", "xpre", {"ml": "ml", "seb_l": "seb_l", "rst_l": "rst_l", "vbias": "vbias", "vdd": "vddml",
                              "vss": "vss"}),
)
PARAMETER = re.compile(r"(\w+)=([-0-9.eE+]+)([a-zA-Z]*)")


def value(word):
    found = PARAMETER.fullmatch(word)
    suffix = found.group(3).lower()
    return found.group(1).lower(), number(found.group(2), suffix)


def devices(lines):
    """Instance name, terminals, model and parameters of every MOS line."""
    found = []
    for line in lines:
        words = line.split(";")[0].split()
        if words[0][0] not in "Xx" or len(words) < 6 or "_pmos" not in words[5] and "_nmos" not in words[5]:
            continue
        found.append((words[0], words[1:5], words[5], dict(value(word) for word in words[6:] if "=" in word)))
    return found


JUNCTION = re.compile(r"\s+(?:ad|pd|as|ps|pre_layout)=\S+")


def annotate(path, junctions):
    """Set the junction parameters of the named device lines of a leaf, keeping each line's comment."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] not in junctions:
            continue
        body, _, comment = line.partition(";")
        body = JUNCTION.sub("", body.rstrip()) + " " + junctions[words[0]]
        lines[index] = f"{body:<55} ;{comment}" if comment else body
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="the drawn row's extraction, from signoff extract")
    parser.add_argument("--write", action="store_true", help="set them on the device lines in circuits/")
    args = parser.parse_args()
    drawn = devices(subckt_lines(Path(args.extracted).read_text(), "tcam_row"))

    for leaf, path, ports in LEAVES:
        print(f"* {leaf}")
        junctions = {}
        circuit = ROOT / "circuits" / f"{leaf}.sp"
        for name, nets, model, params in devices(subckt_lines(circuit.read_text(), leaf)):
            row_nets = [ports.get(net, f"{path}_{net}") for net in nets]
            fingers = int(params.get("ng", 1))
            width = params["w"] / fingers
            drain, gate, source, bulk = row_nets
            if drain == source:
                junctions[name] = "pre_layout=0"
                print(f"{name}: drain and source on one net, its junctions left at the kit's")
                continue
            area = {drain: 0.0, source: 0.0}
            perimeter = {drain: 0.0, source: 0.0}
            count = 0
            for _, (d, g, s, b), kind, drawn_params in drawn:
                if kind != model or g != gate or b != bulk or {d, s} != {drain, source}:
                    continue
                if abs(drawn_params["w"] - width) > 1e-9 or abs(drawn_params["l"] - params["l"]) > 1e-9:
                    continue
                count += 1
                area[d] += drawn_params["ad"]
                perimeter[d] += drawn_params["pd"]
                area[s] += drawn_params["as"]
                perimeter[s] += drawn_params["ps"]
            if count != fingers:
                print(f"{name}: {count} drawn fingers found against {fingers}")
                continue
            junctions[name] = (f"ad={area[drain] * 1e12:.4g}p pd={perimeter[drain] * 1e6:.4g}u "
                               f"as={area[source] * 1e12:.4g}p ps={perimeter[source] * 1e6:.4g}u pre_layout=0")
            print(f"{name}: {junctions[name]}")
        if args.write:
            annotate(circuit, junctions)
            print(f"wrote the junctions of {len(junctions)} devices into {circuit}")


if __name__ == "__main__":
    main()
