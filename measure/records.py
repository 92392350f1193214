"""Simulator records: reading, clock edges and sampling."""

import math
import os
import sys
from pathlib import Path

import numpy as np

CLOCK_HZ = 40.0e6
CLOCK_TOLERANCE = 1.0e-3


class RecordError(Exception):
    """A record that can't be measured."""


def read(path, names, scale="time"):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != scale:
        raise RecordError(f"{path}: the first column is not {scale}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numbers") from None
        if len(row) != len(header):
            raise RecordError(f"{path}: line {number} has {len(row)} columns, not {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path}: too few rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: holds values that are not finite")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise RecordError(f"{path}: {scale} runs backwards")
    # ngspice writes a breakpoint twice; keep the later point
    table = table[np.r_[steps > 0, True]]
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    return {name: columns[name.lower()] for name in [scale, *names]}


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_falls(time, clock, supply):
    """Falling edges of a clock at half its supply, checked against the nominal rate."""
    falls = crossings(time, clock, 0.5 * supply, rising=False)
    if len(falls) < 3:
        raise RecordError("fewer than three clock edges in the record")
    period = float(np.median(np.diff(falls)))
    rate = 1.0 / period
    if abs(rate / CLOCK_HZ - 1.0) > CLOCK_TOLERANCE:
        raise RecordError(f"the clock runs at {rate / 1e6:.4f} MHz, not {CLOCK_HZ / 1e6:.1f} MHz within "
                          f"{CLOCK_TOLERANCE * 100:.1f} %")
    return falls, period


def sample(time, value, at):
    """Values at the given times, by linear interpolation inside the record."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise RecordError("a sampling time lies outside the record")
    return np.interp(at, time, value)


def first_time(time, value, threshold):
    """First time at which |value| exceeds threshold."""
    index = np.nonzero(np.abs(value) > threshold)[0]
    if not index.size:
        raise RecordError(f"the signal never exceeds {threshold:g}")
    return float(time[index[0]])


def default_record(argument, name):
    """The record named on the command line, or the one in the sign-off tool's run folder."""
    return Path(argument) if argument else Path(os.environ.get("SIGNOFF_DIR", "."), name)


def print_figures(tool, figures):
    """Print each (name, value) of a callable's result; a record that can't be measured exits 1."""
    try:
        for name, value in figures():
            report(name, value)
    except RecordError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    return 0


def report(name, value, digits=5):
    """One figure as the sign-off tool reads it."""
    if not math.isfinite(value):
        raise RecordError(f"{name} is not a finite number")
    print(f"{name} = {value:.{digits}g}")
