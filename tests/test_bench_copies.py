"""Tests that benches which repeat a fact of the design stay in step with it."""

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


def test_stability_and_leakage_benches_repeat_the_feedback_network():
    cell = device_lines("cells/tia.spice")
    assert sorted(cell) == sorted(DEVICES), "tia.spice lacks a feedback device"
    for deck in ("benches/stability.inc", "benches/blocks/tia_leak.sp"):
        print("comparing", deck, "with cells/tia.spice")
        bench = device_lines(deck)
        for name in DEVICES:
            assert bench.get(name) == cell[name], f"{name} differs between tia.spice and {deck}"


def test_supply_step_keeps_the_supply_ramp():
    """The supply step bench rewrites the supply's PWL, so its ramp must stay that of channel_core.inc."""
    with open(os.path.join(ROOT, "benches/channel_core.inc")) as handle:
        ramp = re.search(r"^\.param t_supply=(\S+)$", handle.read(), re.M)
    with open(os.path.join(ROOT, "benches/supply_step.sp")) as handle:
        rewritten = re.search(r"^alter @vdd\[pwl\] = \[ 0 0 (\S+) ", handle.read(), re.M)
    assert ramp and rewritten, "supply ramp not found"
    assert rewritten.group(1) == ramp.group(1)


def bench_clock():
    """The first edge's delay and the period, in ns, of the whole-channel benches' clock."""
    with open(os.path.join(ROOT, "benches/channel.inc")) as handle:
        return re.search(r"^Vclk \S+ 0 PULSE\(0 \{vdd\} (\d+)n \S+ \S+ \S+ (\d+)n\)", handle.read(), re.M)


def test_startup_bench_raises_cal_when_the_logic_does():
    """The logic raises cal on the third clock edge after reset release: two reset synchroniser flops, then IDLE."""
    clock = bench_clock()
    with open(os.path.join(ROOT, "benches/startup.sp")) as handle:
        rise = re.search(r"^\.param t_cal=\{t_supply\+(\d+)n\}", handle.read(), re.M)
    with open(os.path.join(ROOT, "rtl/pukari_cal.sv")) as handle:
        logic = handle.read()
    assert clock and rise, "clock or cal edge not found in the benches"
    assert "logic [1:0] reset_sync;" in logic, "the reset synchroniser is no longer two flops"
    assert "IDLE: begin\n                    cal <= 1'b1;" in logic, "IDLE no longer raises cal"
    delay, period = int(clock.group(1)), int(clock.group(2))
    assert int(rise.group(1)) == delay + 2 * period


def test_startup_bench_drops_bypass_when_the_logic_does():
    """The logic drops bypass where the first trial begins: the reset synchroniser, IDLE and the start wait."""
    clock = bench_clock()
    with open(os.path.join(ROOT, "benches/startup.sp")) as handle:
        deck = handle.read()
    opening = re.search(r"^\.param t_open=\{t_supply\+(\d+)n\}", deck, re.M)
    with open(os.path.join(ROOT, "rtl/pukari_cal.sv")) as handle:
        logic = handle.read()
    wait = re.search(r"parameter int WAIT_CYCLES = (\d+),", logic)
    assert clock and opening and wait, "clock, bypass edge or start wait not found"
    assert "cal <= 1'b1;\n                    bypass <= 1'b1;" in logic, "IDLE no longer raises bypass with cal"
    assert re.search(r"^Vl_bypass l_bypass 0 DC 0 PWL\(0 0 \{t_cal\} 0 \{t_cal\+1n\} \{vdd\} "
                     r"\{t_open\} \{vdd\} \{t_open\+1n\} 0\)$", deck, re.M), "bypass drive not found"
    delay, period = int(clock.group(1)), int(clock.group(2))
    assert int(opening.group(1)) == delay + (2 + int(wait.group(1))) * period
