#!/usr/bin/env python3
"""Readers of ngspice data files and run logs, and the waveform arithmetic the benches share."""

import os

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveformError(f"no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds fewer than two samples")
    names = lines[0]
    if names[0] != scale:
        raise WaveformError(f"{path} does not start with a {scale} column")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveformError(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numeric") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    steps = columns[scale]
    if any(later < earlier for earlier, later in zip(steps, steps[1:])):
        raise WaveformError(f"{path} has {scale} running backwards")
    return columns


def read_columns(path, names, scale="frequency"):
    """Scale and named columns of a wrdata file, as arrays, checked against the names expected."""
    columns = read_wrdata(path, scale)
    if list(columns)[1:] != list(names):
        raise WaveformError(f"{path} has columns {list(columns)[1:]}, not {list(names)}")
    arrays = {name: np.array(values) for name, values in columns.items()}
    if not all(np.all(np.isfinite(values)) for values in arrays.values()):
        raise WaveformError(f"{path} holds a value that is not finite")
    return arrays[scale], {name: arrays[name] for name in names}


def read_response(path, names=("h_re", "h_im")):
    """Frequency and complex responses from pairs of real and imaginary columns."""
    names = list(names)
    if len(names) % 2:
        raise WaveformError("responses come in real and imaginary pairs")
    freq, columns = read_columns(path, names)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise WaveformError(f"{path} does not sweep upward in frequency")
    return freq, [columns[names[k]] + 1j * columns[names[k + 1]] for k in range(0, len(names), 2)]


def column(data, name):
    if name not in data:
        raise WaveformError(f"column {name} is missing")
    return data[name]


def crossings(time, values, level, rising=True, start=None, stop=None):
    """Interpolated times at which values cross level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and not (before < level <= after):
            continue
        if not rising and not (before > level >= after):
            continue
        fraction = (level - before) / (after - before)
        moment = time[index - 1] + fraction * (time[index] - time[index - 1])
        if start is not None and moment < start:
            continue
        if stop is not None and moment > stop:
            continue
        found.append(moment)
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"time {moment:g} s lies outside the run")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            fraction = (moment - time[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def mean_between(time, values, start, stop):
    """Time average by the trapezoid rule between two moments."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def differential(data, positive, negative):
    return [p - n for p, n in zip(column(data, positive), column(data, negative))]


def logged_figures(path):
    """Figures that a deck printed to its log as 'name = value', the last of each name.

    A name whose last value is not a number maps to None.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"no run log {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=":
                try:
                    found[parts[0]] = float(parts[2])
                except ValueError:
                    found[parts[0]] = None
    return found


def logged_figure(path, name):
    """One figure that a deck printed to its log as 'name = value'."""
    found = logged_figures(path)
    if name not in found:
        raise WaveformError(f"{path} does not print {name}")
    if found[name] is None:
        raise WaveformError(f"{name} in {path} is not a number")
    return found[name]
