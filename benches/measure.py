#!/usr/bin/env python3
"""Waveform figures of the Pukari channel benches."""

import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two samples")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path} does not start with a time column")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path} has time running backwards")
    return columns


def column(data, name):
    if name not in data:
        raise MeasureError(f"column {name} is missing")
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
        raise MeasureError(f"time {moment:g} s lies outside the run")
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
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def differential(data, positive, negative):
    return [p - n for p, n in zip(column(data, positive), column(data, negative))]


def done_time(data, vdd):
    rises = crossings(column(data, "time"), column(data, "v(done)"), vdd / 2)
    if not rises:
        raise MeasureError("done never rose, so calibration did not finish")
    return rises[0]


def detect(data, vdd):
    """Stop pulses from the end of calibration to the end of the run."""
    time = column(data, "time")
    finished = done_time(data, vdd)
    pulses = crossings(time, column(data, "v(stop)"), vdd / 2, start=finished)
    return {"stop_pulses": len(pulses), "done_us": finished * 1e6}


def trim(data, vdd, supply_us, ramp_us):
    """Calibration time, and the residual offset found by the slow input ramp.

    The ramp adds input current after calibration. The residual is the change
    of the comparator input between idle and the first flip of stop, which is
    the extra input current times the transimpedance.
    """
    time = column(data, "time")
    finished = done_time(data, vdd)
    ramp_start = ramp_us * 1e-6
    if finished >= ramp_start:
        raise MeasureError("calibration had not finished when the ramp began")
    stop = column(data, "v(stop)")
    drive = differential(data, "v(xdut.cmp_p)", "v(xdut.cmp_n)")
    idle = mean_between(time, drive, ramp_start - 0.3e-6, ramp_start)
    flips = crossings(time, stop, vdd / 2, True, ramp_start) + crossings(time, stop, vdd / 2, False, ramp_start)
    if not flips:
        raise MeasureError("stop never flipped during the ramp, so the residual exceeds its reach")
    flip = min(flips)
    residual = value_at(time, drive, flip) - idle
    return {
        "cal_time_us": (finished - supply_us * 1e-6) * 1e6,
        "residual_mv": abs(residual) * 1e3,
        "residual_signed_mv": residual * 1e3,
    }


def power(data, vdd, window_us):
    """Supply power averaged over a window that starts 0.2 us after done."""
    time = column(data, "time")
    finished = done_time(data, vdd)
    start = finished + 0.2e-6
    current = mean_between(time, column(data, "i(vdd)"), start, start + window_us * 1e-6)
    if current > 0:
        raise MeasureError("the supply sinks current, so the sign of i(vdd) is wrong")
    return {"power_mw": -current * vdd * 1e3, "supply_ma": -current * 1e3}


def overload(data, vdd, echo_us):
    """Stop pulses of the large echo and the recovery 1 us after it."""
    time = column(data, "time")
    echo = echo_us * 1e-6
    if done_time(data, vdd) >= echo - 0.2e-6:
        raise MeasureError("calibration had not finished before the echo and its baseline")
    drive = differential(data, "v(xdut.cmp_p)", "v(xdut.cmp_n)")
    common = column(data, "in_cm")
    before = mean_between(time, drive, echo - 0.2e-6, echo - 0.05e-6)
    after = value_at(time, drive, echo + 1e-6)
    common_before = mean_between(time, common, echo - 0.2e-6, echo - 0.05e-6)
    common_after = value_at(time, common, echo + 1e-6)
    pulses = crossings(time, column(data, "v(stop)"), vdd / 2, start=echo - 0.05e-6)
    return {
        "stop_pulses": len(pulses),
        "recovery_mv": abs(after - before) * 1e3,
        "in_cm_mv": common_after * 1e3,
        "in_cm_shift_mv": (common_after - common_before) * 1e3,
    }


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["detect", "trim", "power", "overload"])
    parser.add_argument("--data", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--supply-us", type=float, default=1.0)
    parser.add_argument("--ramp-us", type=float, default=10.5)
    parser.add_argument("--echo-us", type=float, default=10.5)
    parser.add_argument("--window-us", type=float, default=1.0)
    options = parser.parse_args(argv)

    try:
        path = options.data
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if folder is None:
                raise MeasureError("neither --data nor SIGNOFF_DIR is given")
            path = os.path.join(folder, options.bench + ".dat")
        data = read_wrdata(path)
        vdd = supply_voltage()
        if options.bench == "detect":
            figures = detect(data, vdd)
        elif options.bench == "trim":
            figures = trim(data, vdd, options.supply_us, options.ramp_us)
        elif options.bench == "power":
            figures = power(data, vdd, options.window_us)
        else:
            figures = overload(data, vdd, options.echo_us)
    except MeasureError as error:
        print(f"measure {options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"measure {options.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
