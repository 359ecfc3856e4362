"""Tests of the bench waveform measurements."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

VDD = 1.8
CASES = os.path.join(HERE, "cases")


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def channel(times, done_at, stop_edges, drive=None, extra=None):
    """Samples of done, stop and the comparator inputs at the given times."""
    rows = []
    for t in times:
        done = VDD if t >= done_at else 0.0
        level = sum(1 for edge in stop_edges if t >= edge) % 2
        positive = 1.2 + (drive(t) / 2 if drive else 0.0)
        negative = 1.2 - (drive(t) / 2 if drive else 0.0)
        row = [t, level * VDD, done, positive, negative]
        if extra:
            row.append(extra(t))
        rows.append(row)
    return rows


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


NAMES = ["time", "v(stop)", "v(done)", "v(xdut.cmp_p)", "v(xdut.cmp_n)"]


def test_crossings_find_each_direction():
    time = [0, 1, 2, 3, 4]
    values = [0, 2, 0, 2, 0]
    assert measure.crossings(time, values, 1.0) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, values, 1.0, rising=False) == pytest.approx([1.5, 3.5])
    assert measure.crossings(time, values, 1.0, start=1.0) == pytest.approx([2.5])


def test_mean_between_is_a_time_average():
    time = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 2.0, 2.0, 6.0]
    assert measure.mean_between(time, values, 1.0, 2.0) == pytest.approx(2.0)
    assert measure.mean_between(time, values, 2.0, 4.0) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, values, 3.0, 5.0)


def test_detect_counts_only_pulses_after_done(tmp_path):
    times = grid(12e-6, 1e-9)
    # one pulse during calibration, then two after done
    edges = [5e-6, 5.02e-6, 10.5e-6, 10.52e-6, 11e-6, 11.01e-6]
    path = write(tmp_path / "detect.dat", NAMES, channel(times, 9.8e-6, edges))
    figures = measure.detect(measure.read_wrdata(path), VDD)
    assert figures["stop_pulses"] == 2
    assert figures["done_us"] == pytest.approx(9.8, abs=0.002)


def test_detect_counts_rising_edges_not_falling(tmp_path):
    times = grid(12e-6, 1e-9)
    # stop is high when done rises, falls, then fires once
    edges = [9.7e-6, 10.0e-6, 10.5e-6, 10.52e-6]
    path = write(tmp_path / "detect.dat", NAMES, channel(times, 9.8e-6, edges))
    assert measure.detect(measure.read_wrdata(path), VDD)["stop_pulses"] == 1


def test_detect_fails_without_done():
    data = measure.read_wrdata(os.path.join(CASES, "no_done.dat"))
    with pytest.raises(measure.MeasureError):
        measure.detect(data, VDD)


def ramp_case(tmp_path, idle, residual):
    """Drive ramps up from idle after 10.5 us; stop flips once the drive has risen by residual."""
    slope = 7e3  # V/s, 7 mV/us

    def drive(t):
        return idle + max(0.0, t - 10.5e-6) * slope

    flip = 10.5e-6 + residual / slope
    times = grid(13e-6, 2e-9)
    return write(tmp_path / "trim.dat", NAMES, channel(times, 9.8e-6, [flip], drive))


def test_trim_residual_and_time(tmp_path):
    path = ramp_case(tmp_path, -0.0015, 0.002)
    figures = measure.trim(measure.read_wrdata(path), VDD, 1.0, 10.5)
    assert figures["residual_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["residual_signed_mv"] > 0
    assert figures["cal_time_us"] == pytest.approx(8.8, abs=0.002)


def test_trim_takes_the_first_flip_in_either_direction(tmp_path):
    times = grid(17e-6, 2e-9)

    def drive(t):
        if t < 10.5e-6:
            return 0.0
        if t < 12.5e-6:
            return (t - 10.5e-6) * 7e3
        return 0.014 - (t - 12.5e-6) * 7e3

    # stop starts high and falls on the way down, 3 mV below idle
    falling = 12.5e-6 + 0.017 / 7e3
    rows = channel(times, 9.8e-6, [0.5e-6, falling], drive)
    path = write(tmp_path / "trim.dat", NAMES, rows)
    figures = measure.trim(measure.read_wrdata(path), VDD, 1.0, 10.5)
    assert figures["residual_signed_mv"] == pytest.approx(-3.0, abs=0.05)

    # a rising flip at 1 mV comes first and wins over a falling one later
    rising = 10.5e-6 + 0.001 / 7e3
    rows = channel(times, 9.8e-6, [rising, falling], drive)
    path = write(tmp_path / "trim2.dat", NAMES, rows)
    figures = measure.trim(measure.read_wrdata(path), VDD, 1.0, 10.5)
    assert figures["residual_signed_mv"] == pytest.approx(1.0, abs=0.05)


def test_trim_msb_drift_from_the_fifth_vote_to_the_last(tmp_path):
    """With done at 9.8 us the b5 votes sample 76 to 69 cycles earlier, the fifth at 2.6 us."""
    def drive(t):
        settling = 5e-3 * math.exp(-(t - 2.0e-6) / 0.2e-6) if t > 2.0e-6 else 5e-3
        return settling + max(0.0, t - 10.5e-6) * 7e3

    times = grid(13e-6, 2e-9)
    path = write(tmp_path / "trim.dat", NAMES, channel(times, 9.8e-6, [10.5e-6 + 0.002 / 7e3], drive))
    figures = measure.trim(measure.read_wrdata(path), VDD, 1.0, 10.5)
    expected = 5.0 * (math.exp(-3.0) - math.exp(-4.5))
    assert figures["msb_drift_mv"] == pytest.approx(expected, rel=0.01)


def test_trim_msb_drift_needs_the_votes_in_the_run(tmp_path):
    times = [5e-6 + t for t in grid(8e-6, 2e-9)]
    path = write(tmp_path / "trim.dat", NAMES, channel(times, 9.8e-6, [10.6e-6]))
    with pytest.raises(measure.MeasureError, match="votes"):
        measure.trim(measure.read_wrdata(path), VDD, 1.0, 10.5)


def test_trim_fails_when_stop_never_flips(tmp_path):
    times = grid(13e-6, 2e-9)
    path = write(tmp_path / "trim.dat", NAMES, channel(times, 9.8e-6, []))
    with pytest.raises(measure.MeasureError):
        measure.trim(measure.read_wrdata(path), VDD, 1.0, 10.5)


def sweep_case(tmp_path, residual, reach):
    """Drive goes up by reach over 2 us from 11.5 us, then down by twice reach over 4 us."""
    slope = reach / 2e-6

    def drive(t):
        if t < 11.5e-6:
            return 0.0
        if t < 13.5e-6:
            return (t - 11.5e-6) * slope
        return reach - (t - 13.5e-6) * slope

    times = grid(17.5e-6, 2e-9)
    flip = 11.5e-6 + residual / slope
    return write(tmp_path / "trim.dat", NAMES, channel(times, 10.6e-6, [flip], drive))


def test_trim_checks_the_reach_of_the_ramp(tmp_path):
    path = sweep_case(tmp_path, 0.0025, 0.07)
    figures = measure.trim(measure.read_wrdata(path), VDD, 1.0, 11.5, reach_mv=60)
    assert figures["residual_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures["cal_time_us"] == pytest.approx(9.6, abs=0.002)

    # a ramp of 30 mV each way cannot show a 60 mV residual, so it must not pass
    path = sweep_case(tmp_path, 0.0025, 0.03)
    with pytest.raises(measure.MeasureError):
        measure.trim(measure.read_wrdata(path), VDD, 1.0, 11.5, reach_mv=60)


STARTUP = ["time", "v(stop)", "v(xdut.tia_p)", "v(xdut.tia_n)", "v(xdut.cmp_p)",
           "v(xdut.cmp_n)", "v(xdut.mid_p)", "v(xdut.mid_n)"]


def startup_case(tmp_path, tia_tau, cmp_tau, tia_cm=0.95, cmp_final=-0.15, stop=0.0, name="startup.dat"):
    """Exponential settling after the 1 us ramp, from 0.5 V off for the TIA and 0.2 V for the comparator."""
    rows = []
    for t in grid(5e-6, 2e-9):
        after = max(0.0, t - 1e-6)
        cm = tia_cm + 0.5 * math.exp(-after / tia_tau)
        drive = cmp_final + 0.2 * math.exp(-after / cmp_tau)
        rows.append([t, stop, cm, cm, 1.2 + drive / 2, 1.2 - drive / 2, 1.0, 1.0])
    return write(tmp_path / name, STARTUP, rows)


def test_startup_settling_times(tmp_path):
    # 0.5 V falls to a 0.5 mV band after tau times ln(1000), 0.2 V after tau times ln(400)
    path = startup_case(tmp_path, 0.1e-6, 0.2e-6)
    figures = measure.startup(measure.read_wrdata(path), VDD, 1.0, 5.0)
    assert figures["band_mv"] == pytest.approx(0.5)
    assert figures["tia_cm_settle_us"] == pytest.approx(0.1 * math.log(1000), abs=0.005)
    assert figures["cmp_settle_us"] == pytest.approx(0.2 * math.log(400), abs=0.005)

    # the slower of the two is reported as such whichever signal it is
    path = startup_case(tmp_path, 0.2e-6, 0.1e-6, name="swapped.dat")
    figures = measure.startup(measure.read_wrdata(path), VDD, 1.0, 5.0)
    assert figures["tia_cm_settle_us"] > figures["cmp_settle_us"]


@pytest.mark.parametrize("case", [
    {"tia_cm": 0.2},
    {"tia_cm": 1.7},
    {"cmp_final": 0.01},
    {"stop": 1.8},
])
def test_startup_fails_when_a_block_did_not_start(tmp_path, case):
    path = startup_case(tmp_path, 0.1e-6, 0.2e-6, **case)
    with pytest.raises(measure.MeasureError):
        measure.startup(measure.read_wrdata(path), VDD, 1.0, 5.0)


def test_startup_fails_when_still_moving_or_lsb_is_wrong(tmp_path):
    path = startup_case(tmp_path, 0.1e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.startup(measure.read_wrdata(path), VDD, 1.0, 5.0)
    path = startup_case(tmp_path, 0.1e-6, 0.2e-6, name="lsb.dat")
    with pytest.raises(measure.MeasureError):
        measure.startup(measure.read_wrdata(path), VDD, 1.0, 0.0)


def test_logged_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\ntrim_lsb_mv = 5.2\n")
    assert measure.logged_figure(str(log), "trim_lsb_mv") == pytest.approx(5.2)
    log.write_text("trim_lsb_mv = five\n")
    with pytest.raises(measure.MeasureError):
        measure.logged_figure(str(log), "trim_lsb_mv")
    log.write_text("nothing here\n")
    with pytest.raises(measure.MeasureError):
        measure.logged_figure(str(log), "trim_lsb_mv")
    with pytest.raises(measure.MeasureError):
        measure.logged_figure(str(tmp_path / "absent.log"), "trim_lsb_mv")


def test_logged_figures_keep_the_last_of_each_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cmp_cm = 1.17\ncircuit = pukari\ntrim_vt0 = 5.1e-3\ntrim_vt0 = 5.3e-3\n")
    found = measure.logged_figures(str(log))
    assert found == {"cmp_cm": pytest.approx(1.17), "circuit": None, "trim_vt0": pytest.approx(5.3e-3)}


def test_power_from_supply_current(tmp_path):
    times = grid(12e-6, 5e-9)
    rows = [[t, 0.0, VDD if t > 9.8e-6 else 0.0, -4e-3 if t > 9.9e-6 else -1e-3] for t in times]
    path = write(tmp_path / "power.dat", ["time", "v(stop)", "v(done)", "i(vdd)"], rows)
    figures = measure.power(measure.read_wrdata(path), VDD, 1.0)
    assert figures["power_mw"] == pytest.approx(7.2, rel=1e-3)

    rows = [[t, 0.0, VDD if t > 9.8e-6 else 0.0, 4e-3] for t in times]
    path = write(tmp_path / "wrong_sign.dat", ["time", "v(stop)", "v(done)", "i(vdd)"], rows)
    with pytest.raises(measure.MeasureError):
        measure.power(measure.read_wrdata(path), VDD, 1.0)


def test_overload_recovery_and_pulses(tmp_path):
    times = grid(11.6e-6, 1e-9)

    def drive(t):
        # baseline 2 mV, then a tail that is 3 mV above it 1 us after the echo
        if t < 10.5e-6:
            return 0.002
        return 0.002 + 0.4 * math.exp(-(t - 10.5e-6) / 0.1e-6) + 0.003

    def common(t):
        return 0.9 if t < 10.5e-6 else 0.9 + 0.004

    rows = channel(times, 9.8e-6, [10.51e-6, 10.56e-6], drive, common)
    path = write(tmp_path / "overload.dat", NAMES + ["in_cm"], rows)
    figures = measure.overload(measure.read_wrdata(path), VDD, 10.5)
    assert figures["stop_pulses"] == 1
    assert figures["recovery_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["in_cm_shift_mv"] == pytest.approx(4.0, abs=0.01)


def test_overload_fails_when_the_echo_comes_before_done(tmp_path):
    times = grid(11.6e-6, 1e-9)
    rows = channel(times, 10.6e-6, [10.51e-6, 10.56e-6], None, lambda t: 0.9)
    path = write(tmp_path / "overload.dat", NAMES + ["in_cm"], rows)
    with pytest.raises(measure.MeasureError):
        measure.overload(measure.read_wrdata(path), VDD, 10.5)


def echo_train(recoveries, pulse_edges, peaks, low=0.9):
    """Three echoes at 10.5, 12 and 13.5 us after done at 9.8 us, each with its
    own recovery tail (V above the baseline 1 us later), stop edges and input peak."""
    starts = [10.5e-6, 12.0e-6, 13.5e-6]
    times = grid(14.6e-6, 1e-9)

    def drive(t):
        value = -0.03
        for start, tail in zip(starts, recoveries):
            if t >= start:
                value += tail
        return value

    def node(t):
        for start, peak in zip(starts, peaks):
            if start <= t < start + 20e-9:
                return peak
        return low if t >= 9.8e-6 else 0.2

    edges = [start + offset for start, offsets in zip(starts, pulse_edges) for offset in offsets]
    return starts, channel(times, 9.8e-6, edges, drive, node)


def test_echoes_count_each_echo_and_take_the_worst(tmp_path):
    starts, rows = echo_train([0.001, 0.004, 0.002], [[5e-9, 60e-9], [5e-9, 50e-9, 120e-9, 170e-9], [4e-9, 300e-9]],
                              [1.0, 1.95, 1.4])
    path = write(tmp_path / "echoes.dat", NAMES + ["v(in)"], rows)
    figures = measure.echoes(measure.read_wrdata(path), VDD, [t * 1e6 for t in starts], ["a", "b", "c"])
    assert [figures["pulses_a"], figures["pulses_b"], figures["pulses_c"]] == [1, 2, 1]
    assert figures["stop_pulses_min"] == 1
    assert figures["stop_pulses_max"] == 2
    assert figures["recovery_b_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["recovery_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["in_peak_v"] == pytest.approx(1.95)
    assert figures["in_over_vdd_mv"] == pytest.approx(150.0, abs=0.01)
    assert figures["in_low_v"] == pytest.approx(0.9)


def test_echoes_worst_does_not_depend_on_order(tmp_path):
    starts, rows = echo_train([0.004, 0.001, 0.002], [[5e-9, 60e-9]] * 3, [1.95, 1.0, 1.4], low=-0.1)
    path = write(tmp_path / "echoes.dat", NAMES + ["v(in)"], rows)
    figures = measure.echoes(measure.read_wrdata(path), VDD, [t * 1e6 for t in starts], ["a", "b", "c"])
    assert figures["stop_pulses_min"] == figures["stop_pulses_max"] == 1
    assert figures["recovery_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["in_peak_v"] == pytest.approx(1.95)
    assert figures["in_low_v"] == pytest.approx(-0.1)


def test_echoes_fail_on_a_bad_train(tmp_path):
    starts, rows = echo_train([0.0] * 3, [[5e-9, 60e-9]] * 3, [1.0] * 3)
    path = write(tmp_path / "echoes.dat", NAMES + ["v(in)"], rows)
    data = measure.read_wrdata(path)
    with pytest.raises(measure.MeasureError):
        measure.echoes(data, VDD, [t * 1e6 for t in starts], ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.echoes(data, VDD, [10.5, 11.0, 13.5], ["a", "b", "c"])
    with pytest.raises(measure.MeasureError):
        measure.echoes(data, VDD, [9.9, 12.0, 13.5], ["a", "b", "c"])


def test_echoes_need_the_input_column(tmp_path):
    starts, rows = echo_train([0.0] * 3, [[5e-9, 60e-9]] * 3, [1.0] * 3)
    path = write(tmp_path / "echoes.dat", NAMES + ["v(dummy)"], rows)
    with pytest.raises(measure.MeasureError):
        measure.echoes(measure.read_wrdata(path), VDD, [t * 1e6 for t in starts], ["a", "b", "c"])


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat"])
def test_damaged_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, name))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.dat"))
    data = measure.read_wrdata(os.path.join(CASES, "no_done.dat"))
    with pytest.raises(measure.MeasureError):
        measure.power(data, VDD, 1.0)


def test_main_exits_non_zero_on_a_bad_file(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status = measure.main(["detect", "--data", os.path.join(CASES, "garbled.dat")])
    assert status == 1
    assert "not numeric" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    times = grid(12e-6, 1e-9)
    path = write(tmp_path / "detect.dat", NAMES, channel(times, 9.8e-6, [10.5e-6, 10.52e-6]))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["detect"]) == 0
    assert "stop_pulses = 1" in capsys.readouterr().out


def test_main_needs_the_supply(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    times = grid(12e-6, 1e-9)
    path = write(tmp_path / "detect.dat", NAMES, channel(times, 9.8e-6, []))
    assert measure.main(["detect", "--data", path]) == 1


# frequency responses
RESPONSE_FREQ = np.logspace(4, 8, 81)
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write_response(path, freq, responses, names):
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(names) + "\n")
        for index, point in enumerate(freq):
            fields = []
            for response in responses:
                fields += [f"{response[index].real:.10e}", f"{response[index].imag:.10e}"]
            handle.write(f" {point:.10e} " + " ".join(fields) + "\n")


def test_response_file_round_trip(tmp_path):
    print("reading a written response back")
    path = tmp_path / "tia.dat"
    response = 5.0 / (1 + 1j * RESPONSE_FREQ / 20e6)
    write_response(path, RESPONSE_FREQ, [response], ["h_re", "h_im"])
    freq, (read,) = measure.read_response(str(path))
    assert np.allclose(freq, RESPONSE_FREQ)
    assert np.allclose(read, response)


def test_missing_response_file_fails(tmp_path):
    print("reading a response file that is not there")
    with pytest.raises(measure.MeasureError):
        measure.read_response(str(tmp_path / "absent.dat"))


def test_garbled_response_file_fails():
    print("reading a garbled response file")
    with pytest.raises(measure.MeasureError):
        measure.read_response(os.path.join(CASES, "garbled_response.dat"))


def test_response_with_wrong_columns_fails():
    print("reading a response file whose columns are not the ones asked for")
    with pytest.raises(measure.MeasureError):
        measure.read_response(os.path.join(CASES, "garbled_response.dat"), ["s1_re", "s1_im"])
