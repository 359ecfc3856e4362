#!/usr/bin/env python3
"""Waveform figures of the Pukari channel benches."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two samples")
    names = lines[0]
    if names[0] != scale:
        raise MeasureError(f"{path} does not start with a {scale} column")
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
    steps = columns[scale]
    if any(later < earlier for earlier, later in zip(steps, steps[1:])):
        raise MeasureError(f"{path} has {scale} running backwards")
    return columns


def read_columns(path, names, scale="frequency"):
    """Scale and named columns of a wrdata file, as arrays, checked against the names expected."""
    columns = read_wrdata(path, scale)
    if list(columns)[1:] != list(names):
        raise MeasureError(f"{path} has columns {list(columns)[1:]}, not {list(names)}")
    arrays = {name: np.array(values) for name, values in columns.items()}
    if not all(np.all(np.isfinite(values)) for values in arrays.values()):
        raise MeasureError(f"{path} holds a value that is not finite")
    return arrays[scale], {name: arrays[name] for name in names}


def read_response(path, names=("h_re", "h_im")):
    """Frequency and complex responses from pairs of real and imaginary columns."""
    names = list(names)
    if len(names) % 2:
        raise MeasureError("responses come in real and imaginary pairs")
    freq, columns = read_columns(path, names)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"{path} does not sweep upward in frequency")
    return freq, [columns[names[k]] + 1j * columns[names[k + 1]] for k in range(0, len(names), 2)]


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


def trim(data, vdd, supply_us, ramp_us, reach_mv=None):
    """Calibration time, and the residual offset found by the slow input ramp.

    The ramp adds input current after calibration, first up for 2 us, then
    down for 4 us. The residual is the change of the comparator input between
    idle and the first flip of stop, which is the extra input current times
    the transimpedance. With reach_mv, the ramp must move the comparator input
    at least that far each way.
    """
    time = column(data, "time")
    finished = done_time(data, vdd)
    ramp_start = ramp_us * 1e-6
    if finished >= ramp_start:
        raise MeasureError("calibration had not finished when the ramp began")
    stop = column(data, "v(stop)")
    drive = differential(data, "v(xdut.cmp_p)", "v(xdut.cmp_n)")
    idle = mean_between(time, drive, ramp_start - 0.3e-6, ramp_start)
    if reach_mv is not None:
        up = (value_at(time, drive, ramp_start + 2e-6) - idle) * 1e3
        down = (idle - value_at(time, drive, ramp_start + 6e-6)) * 1e3
        if min(up, down) < reach_mv:
            raise MeasureError(f"the ramp moved the comparator input by only +{up:.1f} and -{down:.1f} mV")
    flips = crossings(time, stop, vdd / 2, True, ramp_start) + crossings(time, stop, vdd / 2, False, ramp_start)
    if not flips:
        raise MeasureError("stop never flipped during the ramp, so the residual exceeds its reach")
    flip = min(flips)
    residual = value_at(time, drive, flip) - idle
    return {
        "cal_time_us": (finished - supply_us * 1e-6) * 1e6,
        "residual_mv": abs(residual) * 1e3,
        "residual_signed_mv": residual * 1e3,
        "msb_drift_mv": msb_drift(time, drive, finished) * 1e3,
    }


def msb_drift(time, drive, finished):
    """Change of the comparator input from the fifth vote of the b5 trial to its last.

    A trial is decided by the fifth of its eight votes, so this is what start-up
    settling still moves at the decision. The votes' clock edges are counted back
    from the edge that raises done, by the logic bench's timing of pukari_cal.
    """
    # imported here, because the logic bench imports this module
    import logic

    cycles = logic.TRIALS * logic.trial_cycles() + 1 - (logic.SETTLE_CYCLES + 1)
    fifth = finished - (cycles - (logic.MAJORITY - 1)) * logic.PERIOD
    last = finished - (cycles - (logic.VOTES - 1)) * logic.PERIOD
    if fifth <= time[0]:
        raise MeasureError("the run starts after the first trial's votes")
    return abs(value_at(time, drive, last) - value_at(time, drive, fifth))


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


def settle_time(time, values, start, band):
    """Time after start at which values last leave a band about their final value.

    The final value is the mean of the last 0.3 us, which must itself lie
    within the band, so that a run still moving at its end gives no figure.
    """
    end = time[-1]
    if end - start <= 0.3e-6:
        raise MeasureError("the run ends less than 0.3 us after the ramp")
    final = mean_between(time, values, end - 0.3e-6, end)
    if any(abs(v - final) > band for t, v in zip(time, values) if t >= end - 0.3e-6):
        raise MeasureError("still moving in the last 0.3 us of the run")
    last = start
    for t, v in zip(time, values):
        if t > start and abs(v - final) > band:
            last = t
    return last - start, final


def startup(data, vdd, supply_us, lsb_mv):
    """Settling of the TIA output common mode and the comparator input after the ramp.

    Both must settle to a tenth of the trim LSB. A block that has not started
    (TIA common mode or post-amplifier out of its range, comparator input or
    stop on the wrong side at code zero) gives no figure.
    """
    if not 1.0 <= lsb_mv <= 20.0:
        raise MeasureError(f"trim LSB of {lsb_mv:g} mV is outside 1 to 20 mV")
    time = column(data, "time")
    start = supply_us * 1e-6
    band = lsb_mv / 10 * 1e-3
    tia_cm = [(p + n) / 2 for p, n in zip(column(data, "v(xdut.tia_p)"), column(data, "v(xdut.tia_n)"))]
    mid_cm = [(p + n) / 2 for p, n in zip(column(data, "v(xdut.mid_p)"), column(data, "v(xdut.mid_n)"))]
    drive = differential(data, "v(xdut.cmp_p)", "v(xdut.cmp_n)")
    tia_time, tia_final = settle_time(time, tia_cm, start, band)
    cmp_time, cmp_final = settle_time(time, drive, start, band)
    mid_final = mean_between(time, mid_cm, time[-1] - 0.3e-6, time[-1])
    stop_final = column(data, "v(stop)")[-1]
    if not 0.5 <= tia_final <= vdd - 0.3:
        raise MeasureError(f"TIA output common mode settles at {tia_final:.3f} V, so the TIA did not start")
    if not 0.4 <= mid_final <= vdd - 0.2:
        raise MeasureError(f"post-amplifier common mode settles at {mid_final:.3f} V, so it did not start")
    if cmp_final >= 0 or stop_final > 0.1 * vdd:
        raise MeasureError("comparator input or stop is not low at code zero, so a block did not start")
    return {
        "tia_cm_settle_us": tia_time * 1e6,
        "cmp_settle_us": cmp_time * 1e6,
        "tia_cm_v": tia_final,
        "cmp_final_mv": cmp_final * 1e3,
        "band_mv": band * 1e3,
    }


def logged_figures(path):
    """Figures that a deck printed to its log as 'name = value', the last of each name.

    A name whose last value is not a number maps to None.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no run log {path}")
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
        raise MeasureError(f"{path} does not print {name}")
    if found[name] is None:
        raise MeasureError(f"{name} in {path} is not a number")
    return found[name]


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
    parser.add_argument("bench", choices=["detect", "trim", "power", "overload", "startup"])
    parser.add_argument("--data", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--log", help="run log with trim_lsb_mv (startup; default: run.log beside the data)")
    parser.add_argument("--supply-us", type=float, default=1.0)
    parser.add_argument("--ramp-us", type=float, default=11.5)
    parser.add_argument("--echo-us", type=float, default=11.5)
    parser.add_argument("--window-us", type=float, default=1.0)
    parser.add_argument("--reach-mv", type=float, help="least ramp excursion at the comparator input (trim)")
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
            figures = trim(data, vdd, options.supply_us, options.ramp_us, options.reach_mv)
        elif options.bench == "power":
            figures = power(data, vdd, options.window_us)
        elif options.bench == "overload":
            figures = overload(data, vdd, options.echo_us)
        else:
            log = options.log or os.path.join(os.path.dirname(path), "run.log")
            figures = startup(data, vdd, options.supply_us, logged_figure(log, "trim_lsb_mv"))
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
