"""Waveform measurements for the benches"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# Read a wrdata file with one time column and a header of vector names
def read(path):
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(header) < 2 or header[0].lower() != "time":
        raise MeasureError(f"{path} has no header that starts with time")
    if not rows:
        raise MeasureError(f"{path} has no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows whose length differs from its header")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} has time going backwards")
    names = [_plain(name) for name in header]
    return {name: table[:, column] for column, name in enumerate(names)}


def _plain(name):
    """v(xrow.ml) becomes xrow.ml, and i(vdd) stays as it is."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def column(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveform {name} was not written") from None


# Find the n-th crossing of a level after a time
def cross(time, values, level, edge, after=0.0, n=1):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = values > level
    if edge == "rise":
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    found = 0
    for index in steps:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment < after:
            continue
        found += 1
        if found == n:
            return moment
    raise MeasureError(f"no {edge} through {level:g} after {after:g} s (wanted crossing {n}, found {found})")


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(moment, time, values))


def window(time, values, start, stop):
    """The samples between two times, with the values at both ends interpolated."""
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    ends = [value_at(time, values, start), value_at(time, values, stop)]
    return np.concatenate(([ends[0]], values[inside], [ends[1]]))


def span(time, values, start, stop):
    """Greatest minus least over a window, which is never negative."""
    part = window(time, values, start, stop)
    return float(part.max() - part.min())


def change(time, values, start, stop):
    """How much a cumulative waveform (a charge) grows over a window."""
    return value_at(time, values, stop) - value_at(time, values, start)


# Read a logic level, which must lie within 10% of a rail
def level(time, values, moment, vdd):
    volts = value_at(time, values, moment)
    if volts < 0.1 * vdd:
        return 0
    if volts > 0.9 * vdd:
        return 1
    return None


def bus(time, columns, moment, vdd):
    """A bus read at one moment, least significant bit first, or None if any bit is unknown."""
    bits = [level(time, values, moment, vdd) for values in columns]
    if None in bits:
        return None
    return sum(bit << index for index, bit in enumerate(bits))


def number(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value!r}")
    return value


def report(figures, data_name):
    """Read a bench's data from SIGNOFF_DIR at SIGNOFF_VDD, print each figure, and fail on anything unread."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        values = figures(read(folder / data_name), vdd)
    except KeyError:
        fail("SIGNOFF_VDD is not set")
    except (MeasureError, ValueError) as error:
        fail(str(error))
    for name, value in values.items():
        print(f"{name} = {number(value, name):.6g}")
    return values
