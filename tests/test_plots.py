"""Tests of the datasheet tables' choice of the worst figure."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402


@pytest.mark.parametrize("values", [[("tt", 1.2), ("ss_hot", 3.4)], [("ss_hot", 3.4), ("tt", 1.2)]])
def test_worst_of_an_upper_limit(values):
    print("picking the largest value under a maximum, in either order")
    assert plots.worst({"max": 4}, values) == ("ss_hot", 3.4)


@pytest.mark.parametrize("values", [[("tt", 1683.0), ("ff_cold", 1193.0)],
                                    [("ff_cold", 1193.0), ("tt", 1683.0)]])
def test_worst_of_a_lower_limit(values):
    print("picking the smallest value over a minimum, in either order")
    assert plots.worst({"min": 1000}, values) == ("ff_cold", 1193.0)


@pytest.mark.parametrize("values", [[("tt", 15.3), ("ss_hot", 13.3), ("ff_cold", 17.1)],
                                    [("ff_cold", 17.1), ("ss_hot", 13.3), ("tt", 15.3)]])
def test_worst_of_a_window(values):
    print("picking the value farthest from the window's centre, in either order")
    assert plots.worst({"min": 12, "max": 22}, values) == ("ss_hot", 13.3)


def test_bound_wording():
    assert plots.bound({"min": 12, "max": 22}) == "at least 12, at most 22"
    assert plots.bound({"max": 0}) == "at most 0"


def test_garbled_values_fail():
    print("reading a values file with a value that is no number")
    with pytest.raises(plots.PlotError):
        plots.read_values(os.path.join(ROOT, "tests", "cases", "garbled_values.csv"))


def test_missing_values_fail(tmp_path):
    print("reading a values file that is not there")
    with pytest.raises(plots.PlotError):
        plots.read_values(str(tmp_path / "values.csv"))
