"""Tests that the stability bench repeats the TIA's feedback devices and route loads exactly."""

import os
import re

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DEVICES = ("XRfp", "XCfp", "XRfn", "XCfn", "XCdummy", "Cwin", "Cwdummy", "Cwoutp", "Cwoutn")


def device_lines(path):
    """Instance lines of the feedback devices, without comments or extra spaces."""
    found = {}
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            text = line.split(";")[0].strip()
            name = text.split(" ")[0] if text else ""
            if name in DEVICES:
                found[name] = re.sub(r"\s+", " ", text)
    return found


def test_stability_bench_repeats_the_feedback_network():
    cell = device_lines("cells/tia.spice")
    bench = device_lines("benches/stability.sp")
    assert sorted(cell) == sorted(DEVICES), "tia.spice lacks a feedback device"
    for name in DEVICES:
        assert bench.get(name) == cell[name], f"{name} differs between tia.spice and stability.sp"
