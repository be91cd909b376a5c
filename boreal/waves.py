"""Waveform reading and interpolation."""

import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
ROW = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER})*\s*")


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if path is None:
        raise ValueError("wrdata path is missing")
    if names is None or isinstance(names, str) or len(names) == 0:
        raise ValueError("names must be a non-empty list of vector names")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # Split header from rows
    lines = path.read_text(errors="replace").rstrip().splitlines()
    if not lines:
        raise ValueError(f"{path}: file is empty")
    header = lines[0].split()
    rows = lines[1:]
    if len(header) < 2 or header[0].lower() != "time":
        raise ValueError(f"{path}: first line is not a header starting with 'time'")
    if "time" in (name.lower() for name in header[1:]):
        raise ValueError(f"{path}: more than one time column, so wr_singlescale was not set")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")

    # Locate each requested vector
    columns = {}
    lowered = [name.lower() for name in header]
    for name in names:
        if not isinstance(name, str) or not name:
            raise ValueError(f"{path}: bad vector name {name!r}")
        hits = [k for k, column in enumerate(lowered) if column == name.lower()]
        if not hits:
            raise ValueError(f"{path}: vector {name!r} not in header {header[1:]}")
        if hits[0] == 0:
            raise ValueError(f"{path}: {name!r} is the time scale, not a vector")
        if len(hits) > 1:
            raise ValueError(f"{path}: vector {name!r} appears more than once in the header")
        columns[name] = hits[0]

    # Parse rows strictly
    data = np.empty((len(rows), len(header)))
    for k, line in enumerate(rows):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(
                f"{path}: line {k + 2} has {len(fields)} columns, header has {len(header)}")
        if not ROW.fullmatch(line):
            if any(field.lower().lstrip("+-") in ("nan", "inf", "infinity") for field in fields):
                raise ValueError(f"{path}: line {k + 2} holds a NaN or infinity")
            raise ValueError(f"{path}: line {k + 2} holds a non-number")
        data[k] = np.asarray(fields, dtype=float)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ValueError(f"{path}: line {row + 2} holds a number out of range")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0))
        raise ValueError(f"{path}: time does not increase at line {row + 3}")
    return time, {name: data[:, column].copy() for name, column in columns.items()}


def crossings(t, v, level, direction):
    """Return the interpolated times where v crosses level in one direction."""
    t, v = waveform(t, v)
    level = finite_number(level, "level")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")

    # Find the intervals where the side of level changes
    above = v >= level
    if direction == "rise":
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate within each interval
    fraction = (level - v[starts]) / (v[starts + 1] - v[starts])
    return t[starts] + fraction * (t[starts + 1] - t[starts])


def value_at(t, v, times):
    """Interpolate v linearly at times inside the simulated span."""
    t, v = waveform(t, v)
    scalar = np.ndim(times) == 0
    times = finite_array(times, "times", allow_scalar=True)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(
            f"times must lie within [{t[0]:.6g}, {t[-1]:.6g}] s, "
            f"got {times.min():.6g} to {times.max():.6g} s")
    values = np.interp(times, t, v)
    return float(values[0]) if scalar else values


def waveform(t, v):
    """Check a sampled waveform and return it as two float arrays."""
    t = finite_array(t, "t")
    v = finite_array(v, "v")
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} samples but v has {len(v)}")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    return t, v


def finite_array(values, name, allow_scalar=False):
    """Return values as a non-empty, finite, 1-D float array."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except ValueError:
        raise ValueError(f"{name} is ragged") from None
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} holds something that is not a number")
    array = array.astype(float)
    if allow_scalar and array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or infinity")
    return array


def finite_number(value, name):
    """Return value as a finite float."""
    if value is None or isinstance(value, (bool, str)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number
