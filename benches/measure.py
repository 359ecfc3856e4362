#!/usr/bin/env python3
"""Waveform figures of the Pukari channel benches."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cal_timing  # noqa: E402
from waveform import (  # noqa: E402, F401
    WaveformError as MeasureError, column, crossings, differential, logged_figure, logged_figures,
    mean_between, read_columns, read_response, read_wrdata, value_at)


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
    from the edge that raises done, by the timing of pukari_cal.
    """
    cycles = cal_timing.TRIALS * cal_timing.trial_cycles() + 1 - (cal_timing.SETTLE_CYCLES + 1)
    fifth = finished - (cycles - (cal_timing.MAJORITY - 1)) * cal_timing.PERIOD
    last = finished - (cycles - (cal_timing.VOTES - 1)) * cal_timing.PERIOD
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


def done_before(data, vdd, moment, what):
    """Time at which done rose, which must lie at least 0.2 us before the moment."""
    finished = done_time(data, vdd)
    if finished >= moment - 0.2e-6:
        raise MeasureError(f"calibration had not finished before {what} and its baseline")
    return finished


def change_after(time, values, start):
    """Change from the mean over the 150 ns before start to the value 1 us after it."""
    before = mean_between(time, values, start - 0.2e-6, start - 0.05e-6)
    return value_at(time, values, start + 1e-6) - before


def overload(data, vdd, echo_us):
    """Stop pulses of the large echo and the recovery 1 us after it."""
    time = column(data, "time")
    echo = echo_us * 1e-6
    done_before(data, vdd, echo, "the echo")
    drive = differential(data, "v(xdut.cmp_p)", "v(xdut.cmp_n)")
    common = column(data, "in_cm")
    pulses = crossings(time, column(data, "v(stop)"), vdd / 2, start=echo - 0.05e-6)
    return {
        "stop_pulses": len(pulses),
        "recovery_mv": abs(change_after(time, drive, echo)) * 1e3,
        "in_cm_mv": value_at(time, common, echo + 1e-6) * 1e3,
        "in_cm_shift_mv": change_after(time, common, echo) * 1e3,
    }


def echoes(data, vdd, echo_us, labels):
    """Stop pulses, recovery and input excursion of a train of echoes after calibration.

    Each echo owns the time from 50 ns before it to 50 ns before the next. Its
    recovery is the change of the comparator input from the mean over the
    150 ns before the echo to the value 1 us after it.
    """
    if len(echo_us) != len(labels) or not echo_us:
        raise MeasureError("give one label for each echo")
    starts = [moment * 1e-6 for moment in echo_us]
    if any(later - earlier < 1.05e-6 for earlier, later in zip(starts, starts[1:])):
        raise MeasureError("echoes must be at least 1.05 us apart and in order")
    time = column(data, "time")
    finished = done_before(data, vdd, starts[0], "the first echo")
    stop = column(data, "v(stop)")
    drive = differential(data, "v(xdut.cmp_p)", "v(xdut.cmp_n)")
    node = column(data, "v(in)")
    figures = {}
    counts = []
    recoveries = []
    for index, (start, label) in enumerate(zip(starts, labels)):
        end = starts[index + 1] - 0.05e-6 if index + 1 < len(starts) else time[-1]
        pulses = crossings(time, stop, vdd / 2, start=start - 0.05e-6, stop=end)
        counts.append(len(pulses))
        recoveries.append(abs(change_after(time, drive, start)) * 1e3)
        figures[f"pulses_{label}"] = len(pulses)
        figures[f"recovery_{label}_mv"] = recoveries[-1]
    settled = [v for t, v in zip(time, node) if t >= finished]
    figures.update({
        "stop_pulses_min": min(counts),
        "stop_pulses_max": max(counts),
        "recovery_mv": max(recoveries),
        "in_peak_v": max(settled),
        "in_over_vdd_mv": (max(settled) - vdd) * 1e3,
        "in_low_v": min(settled),
    })
    return figures


def supply_step(data, vdd, step_us, back_us):
    """Comparator-input excursion and stop pulses around a supply step and its return.

    The baseline is the mean over the 250 ns before the step. The excursions
    are the largest moves above and below it from the step to the end of the
    run, and the shift is the mean over the 250 ns before the return.
    """
    time = column(data, "time")
    step = step_us * 1e-6
    back = back_us * 1e-6
    if not step + 0.3e-6 < back < time[-1] - 0.5e-6:
        raise MeasureError("the return must come at least 0.3 us after the step and 0.5 us before the end")
    finished = done_before(data, vdd, step - 0.1e-6, "the step")
    drive = differential(data, "v(xdut.cmp_p)", "v(xdut.cmp_n)")
    baseline = mean_between(time, drive, step - 0.3e-6, step - 0.05e-6)
    after = [value - baseline for moment, value in zip(time, drive) if moment >= step]
    pulses = crossings(time, column(data, "v(stop)"), vdd / 2, start=finished)
    return {
        "excursion_up_mv": max(after) * 1e3,
        "excursion_down_mv": -min(after) * 1e3,
        "excursion_mv": max(max(after), -min(after)) * 1e3,
        "shift_mv": (mean_between(time, drive, back - 0.3e-6, back - 0.05e-6) - baseline) * 1e3,
        "stop_pulses": len(pulses),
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
    parser.add_argument("bench", choices=["detect", "trim", "power", "overload", "startup", "echoes", "supply_step"])
    parser.add_argument("--data", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--log", help="run log with trim_lsb_mv (startup; default: run.log beside the data)")
    parser.add_argument("--supply-us", type=float, default=1.0)
    parser.add_argument("--ramp-us", type=float, default=11.5)
    parser.add_argument("--echo-us", type=float, default=11.5)
    parser.add_argument("--window-us", type=float, default=1.0)
    parser.add_argument("--echoes-us", type=float, nargs="+", help="start of each echo (echoes)")
    parser.add_argument("--labels", nargs="+", help="name of each echo in the figures (echoes)")
    parser.add_argument("--step-us", type=float, default=11.5, help="supply step (supply_step)")
    parser.add_argument("--back-us", type=float, default=13.5, help="supply return (supply_step)")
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
        elif options.bench == "supply_step":
            figures = supply_step(data, vdd, options.step_us, options.back_us)
        elif options.bench == "echoes":
            figures = echoes(data, vdd, options.echoes_us or [], options.labels or [])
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
