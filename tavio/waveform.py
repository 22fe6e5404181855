"""Waveform tables written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A table that can't give the figure asked of it."""


def read_table(path, needed=()):
    """Read a wrdata table with one time column and a header of names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: the first line must name the columns, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: a value is not a number") from None
    if len(rows) < 3:
        raise WaveformError(f"{path}: fewer than three rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    # Steps shorter than the printed digits repeat a time: keep the last row of each.
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    table = {name.lower(): data[:, column] for column, name in enumerate(names)}
    if missing := [name for name in needed if name.lower() not in table]:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    return table


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, by linear interpolation."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, signal, level, rising=True, after=-math.inf, what="signal"):
    """The first crossing after a time; a missing one is an error."""
    found = crossings(time, signal, level, rising)
    found = found[found > after]
    if not len(found):
        edge = "rise" if rising else "fall"
        raise WaveformError(f"{what} does not {edge} through {level:.3g} after {after:.4g} s")
    return float(found[0])


def integrate(time, signal, start, stop):
    """Trapezoidal integral of a sampled signal between two times."""
    if stop <= start:
        raise WaveformError(f"empty window from {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)
