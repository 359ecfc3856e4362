"""Tests of the residual record's reading of a model sample."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import record  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_sample_printout():
    print("reading a sample that ends at code 31 with the quarter unit")
    figures = record.parse_sample(read("record_sample.log"), 1.8)
    assert figures["code"] == 31
    assert figures["half"] == 0
    assert figures["quarter"] == 1
    assert figures["at_limit"] == 0
    assert figures["residual_mv"] == pytest.approx(-1.549)
    assert figures["cal_time_us"] == pytest.approx(9.62622)


def test_bit_order_of_the_code():
    print("reading trim5 alone as code 32, not code 1")
    text = read("record_sample.log").replace("trim_levels = 1.8 1.8 1.8 1.8 1.8 0",
                                             "trim_levels = 0 0 0 0 0 1.8")
    assert record.parse_sample(text, 1.8)["code"] == 32


def test_missing_line_fails():
    print("reading a sample that printed no quarter level")
    with pytest.raises(record.RecordError):
        record.parse_sample(read("record_no_quarter.log"), 1.8)


def test_garbled_line_fails():
    print("reading a sample with a garbled code")
    text = read("record_sample.log").replace("trim_levels = 1.8 1.8 1.8 1.8 1.8 0",
                                             "trim_levels = 1.8 1.8 x 1.8 1.8 0")
    with pytest.raises(record.RecordError):
        record.parse_sample(text, 1.8)


def test_error_in_run_fails():
    print("reading a sample whose run reported an error")
    with pytest.raises(record.RecordError):
        record.parse_sample(read("record_sample.log") + "Error: timestep too small\n", 1.8)
