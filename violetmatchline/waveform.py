"""Waveform readers."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or trace that cannot be used."""


def _is_float(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _checked_trace(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"trace is not numeric: {error}") from None
    if t.ndim != 1 or t.size < 2:
        raise WaveformError("time must be a 1-D array of at least two samples")
    if v.shape != t.shape:
        raise WaveformError(f"trace has {v.size} samples but time has {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("trace contains non-finite values")
    if np.any(np.diff(t) <= 0.0):
        raise WaveformError("time is not strictly increasing")
    return t, v


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read: {error}") from None

    # Split header and rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise WaveformError(f"{path}: file is empty")
    header = [name.lower() for name in lines[0][1]]
    rows = lines[1:]
    if all(_is_float(name) for name in header):
        raise WaveformError(f"{path}: no header line (set wr_vecnames before wrdata)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}: repeated vector names {repeated} (set wr_singlescale before wrdata)")
    if not rows:
        raise WaveformError(f"{path}: header but no data")

    # Parse every row
    columns = len(header)
    tokens = []
    for number, row in rows:
        if len(row) != columns:
            raise WaveformError(f"{path}:{number}: {len(row)} columns, header has {columns}")
        tokens.extend(row)
    try:
        data = np.array(tokens, dtype=float).reshape(len(rows), columns)
    except ValueError:
        index = next(i for i, token in enumerate(tokens) if not _is_float(token))
        number = rows[index // columns][0]
        raise WaveformError(f"{path}:{number}: '{tokens[index]}' is not a number") from None
    bad = ~np.isfinite(data)
    if bad.any():
        number = rows[int(np.argwhere(bad)[0][0])][0]
        raise WaveformError(f"{path}:{number}: non-finite value")

    # Drop repeated breakpoint times
    step = np.diff(data[:, 0])
    if np.any(step < 0.0):
        number = rows[int(np.argmax(step < 0.0)) + 1][0]
        raise WaveformError(f"{path}:{number}: {header[0]} decreases")
    data = data[np.concatenate(([True], step > 0.0))]

    # Select the requested vectors
    if names is None:
        wanted = header
    else:
        if isinstance(names, str):
            names = [names]
        wanted = [name.lower() for name in names]
        missing = [name for name in wanted if name not in header]
        if missing:
            raise WaveformError(f"{path}: vectors not found: {', '.join(missing)}")
    keep = [header[0]] + [name for name in wanted if name != header[0]]
    return {name: data[:, header.index(name)].copy() for name in keep}


def value_at(t, v, time):
    """Linearly interpolated value of v at one time."""
    t, v = _checked_trace(t, v)
    try:
        time = float(time)
    except (TypeError, ValueError):
        raise WaveformError(f"time {time!r} is not a number") from None
    if not math.isfinite(time) or time < t[0] or time > t[-1]:
        raise WaveformError(f"time {time:g} s is outside the trace [{t[0]:g}, {t[-1]:g}] s")
    return float(np.interp(time, t, v))
