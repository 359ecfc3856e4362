"""Tests of the channel model's parameter fits."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402

FREQ = np.logspace(4, math.log10(200e6), 151)


def close(value, expected, tolerance=0.02):
    return abs(value / expected - 1) <= tolerance


def test_tia_fit_recovers_known_response():
    print("fitting a synthetic TIA response")
    response = fit.tia(FREQ, 98e3, 33e6, 0.68, 10e6, 11.5e6)
    found = fit.fit_tia(FREQ, response)
    assert close(found["gain"], 98e3)
    assert close(found["f0"], 33e6)
    assert close(found["q"], 0.68)
    assert close(found["f_zero"], 10e6)
    assert close(found["f_pole"], 11.5e6)


def test_one_pole_fit_recovers_known_response():
    print("fitting a synthetic single-pole response")
    found = fit.fit_one_pole(FREQ, fit.one_pole(FREQ, 3.7, 35e6))
    assert close(found["gain"], 3.7)
    assert close(found["pole"], 35e6)


@pytest.mark.parametrize("f_in, f_mid", [(18e6, 84e6), (84e6, 18e6)])
def test_stage1_fit_tells_the_poles_apart_in_either_order(f_in, f_mid):
    print(f"fitting stage 1 with the Rs pole at {f_in / 1e6:.0f} MHz and its own at {f_mid / 1e6:.0f} MHz")
    low = fit.stage1(FREQ, 3.8, f_in, f_mid)
    cal = fit.stage1(FREQ, 3.8, 1e6, 0.4 * f_mid)
    # the fin responses carry a pole shifted by stage 1's loading, as on transistors
    found = fit.fit_stage1(FREQ, low, cal, fit.one_pole(FREQ, 1.0, 1.3 * f_in),
                           fit.one_pole(FREQ, 1.0, 1.1e6))
    assert close(found["gain"], 3.8)
    assert close(found["f_in"], f_in)
    assert close(found["f_mid"], f_mid)
    assert close(found["f_cal"], 1e6)
    assert close(found["f_mid_cal"], 0.4 * f_mid)


def test_stage1_fit_with_the_responses_swapped_fails():
    print("fitting stage 1 with its cal-low and cal-high responses swapped")
    with pytest.raises(fit.FitError):
        fit.fit_stage1(FREQ, fit.stage1(FREQ, 3.8, 1e6, 20e6), fit.stage1(FREQ, 3.8, 18e6, 84e6),
                       fit.one_pole(FREQ, 1.0, 1.1e6), fit.one_pole(FREQ, 1.0, 24e6))


def test_inverted_response_fails():
    print("fitting a response of the wrong sign")
    with pytest.raises(fit.FitError):
        fit.fit_one_pole(FREQ, -fit.one_pole(FREQ, 3.7, 35e6))


def test_bandwidth_of_one_pole():
    print("reading the -3 dB frequency of a 15 MHz pole")
    assert close(fit.bandwidth(FREQ, fit.one_pole(FREQ, 2.0, 15e6)), 15e6, 0.005)


def test_bandwidth_without_roll_off_fails():
    print("reading the bandwidth of a flat response")
    with pytest.raises(fit.FitError):
        fit.bandwidth(FREQ, np.ones(len(FREQ), dtype=complex))


def test_comparator_transfer():
    print("reading a comparator transfer with a 1 mV trip point and a gain of 2000")
    vd = np.linspace(-5e-3, 5e-3, 1001)
    vout = 0.9 + 0.9 * np.tanh(2000 * (vd - 1e-3) / 0.9)
    found = fit.comparator_transfer(vd, vout, 1.8)
    assert abs(found["trip"] - 1e-3) < 2e-5
    assert close(found["gain"], 2000)


def test_comparator_that_never_switches_fails():
    print("reading a comparator output that stays low")
    vd = np.linspace(-5e-3, 5e-3, 101)
    with pytest.raises(fit.FitError):
        fit.comparator_transfer(vd, np.zeros(101), 1.8)


def test_vote_noise_of_a_first_order_spectrum():
    print("reading the rms and clock-period correlation of 1 MHz first-order noise")
    freq = np.logspace(3, math.log10(200e6), 221)
    density = 1e-6 / np.sqrt(1 + (freq / 1e6) ** 2)
    found = fit.vote_noise(freq, density, 100e-9)
    assert close(found["rms"], 1e-6 * math.sqrt(1e6 * math.atan(200)))
    assert close(found["correlation"], math.exp(-2 * math.pi * 1e6 * 100e-9))
    assert close(found["hold"], 100e-9 / (1 - found["correlation"]), 1e-9)


def test_vote_noise_of_white_noise_holds_one_period():
    print("reading the hold time of noise far wider than the clock")
    freq = np.logspace(3, math.log10(200e6), 221)
    found = fit.vote_noise(freq, np.full(len(freq), 1e-8), 100e-9)
    assert abs(found["correlation"]) < 0.05
    assert found["hold"] >= 100e-9 and found["hold"] < 106e-9


def test_vote_noise_of_negative_density_fails():
    print("reading a noise density with a negative point")
    freq = np.logspace(3, 8, 50)
    density = np.full(50, 1e-8)
    density[10] = -1e-8
    with pytest.raises(fit.FitError):
        fit.vote_noise(freq, density, 100e-9)
