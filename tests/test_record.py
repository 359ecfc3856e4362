"""Tests of the residual record's reading of a model sample."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402
import record  # noqa: E402

SAMPLE = os.path.join(ROOT, "tests", "cases", "record_sample.dat")


def test_sample_outcome():
    print("reading a sample that ends at code 31 with the quarter unit")
    figures = record.outcome(logic.read_waves(SAMPLE, 1.8), 0.5e-6)
    assert figures["code"] == 31
    assert figures["half"] == 0
    assert figures["quarter"] == 1
    assert figures["at_limit"] == 0
    assert figures["residual_mv"] == pytest.approx(-1.5)
    assert figures["cal_time_us"] == pytest.approx(9.15, abs=1e-3)


def test_sample_without_done_fails():
    print("reading a sample whose done never rises after the release")
    with pytest.raises(logic.BenchError):
        record.outcome(logic.read_waves(SAMPLE, 1.8), 10e-6)
