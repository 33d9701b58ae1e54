"""Bench timing."""

import re
from pathlib import Path

TIMING_FILE = Path(__file__).resolve().parent.parent / "benches" / "timing.inc"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([a-zA-Z]*)\s*$")


class TimingError(ValueError):
    """A timing file that can't be read."""


def number(text, suffix=""):
    suffix = suffix.lower()
    if suffix and suffix not in SUFFIXES:
        raise TimingError(f"unknown suffix {suffix!r}")
    return float(text) * SUFFIXES.get(suffix, 1.0)


def read_timing(path=TIMING_FILE):
    """Read the .param lines of a timing include into a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"no timing file {path}")
    values = {}
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        match = PARAM.match(line)
        if not match:
            raise TimingError(f"unparsed line in {path}: {line!r}")
        values[match.group(1).lower()] = number(match.group(2), match.group(3))
    for name in ("tclk", "tse_rise", "tse_fall", "tedge", "twrite", "twl_rise", "twl_fall"):
        if name not in values:
            raise TimingError(f"{path} lacks {name}")
    if not 0 < values["tse_rise"] < values["tse_fall"] < values["tclk"]:
        raise TimingError("SE edges must fall inside the clock period in order")
    return values
