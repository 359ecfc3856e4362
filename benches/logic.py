#!/usr/bin/env python3
# Calibration logic bench

import bisect
import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
from cal_timing import (  # noqa: E402, F401
    FIRST_EDGE, MAJORITY, PERIOD, RESET_STAGES, SETTLE_CYCLES, SYNC_STAGES, TRIALS, VOTES,
    WAIT_CYCLES, done_edge, edge_time, first_trial_edge, trial_cycles, vote_edges)

JOBS = 4
LOGIC_FILL = "165"  # MALLOC_PERTURB_ of the Makefile's channel runs
VDD = 1.8
EDGE_WINDOW = 20e-9
CAL_LIMIT = 10e-6
RELEASE = 500e-9
AFTER_DONE = 1.5e-6
MIN_MARGIN = 0.5e-3
NOISE_LEVEL = 0.5
NOISE_WIDTH = 40e-9

# Every model parameter is set on the card and the expected codes follow from these values,
# so that a refit of the model's defaults cannot move them.
MODEL_PARAMETERS = {
    "zt_tia": 100e3,
    "f_tia": 36e6,
    "q_tia": 0.7,
    "f_tia_zero": 10e6,
    "f_tia_pole": 11e6,
    "f_in": 200e6,
    "f_cal": 1e6,
    "gain1": 3.7,
    "f_mid": 30e6,
    "f_mid_cal": 20e6,
    "gain2": 3.7,
    "f_out": 30e6,
    "f_out_cal": 15e6,
    "trim_w0": 5.3e-3,
    "trim_w1": 10.6e-3,
    "trim_w2": 21.2e-3,
    "trim_w3": 42.4e-3,
    "trim_w4": 84.8e-3,
    "trim_w5": 169.6e-3,
    "trim_half": 2.65e-3,
    "trim_quarter": 1.3e-3,
    "thr_w0": 1.0e-3,
    "thr_w1": 2.0e-3,
    "thr_w2": 4.0e-3,
    "thr_w3": 8.0e-3,
    "thr_w4": 16.0e-3,
    "thr_w5": 32.0e-3,
    "offset": 0.0,
    "cmp_gain": 1e3,
    "cmp_offset": 0.0,
    "f_cmp": 300e6,
    "r_in": 1.0,
    "logic_soft": 0.02,
}

# logic outputs as the deck writes them, least significant bit first
TRIM = [f"v(l_trim{bit})" for bit in range(6)]
HALF = "v(l_half)"
THR = [f"v(l_thr{bit})" for bit in range(6)]
CAL = "v(l_cal)"
DONE = "v(done)"
LIMIT = "v(at_limit)"
QUARTER = "v(l_quarter)"
BYPASS = "v(l_bypass)"
OUTPUTS = TRIM + [HALF] + THR + [CAL, DONE, LIMIT, QUARTER, BYPASS]

# the reset test's output bits and phases
RESET_BITS = ([f"trim[{bit}]" for bit in range(6)] + ["half"] + [f"thr[{bit}]" for bit in range(6)]
              + ["cal", "done", "at_limit", "quarter", "bypass"])
RESET_PHASES = ["during_reset", "after_release"]


class BenchError(Exception):
    pass


# Expected search

def trim_voltage(parameters, trim, half):
    """Trim DAC step at the comparator input, about the DAC's centre."""
    weights = [parameters[f"trim_w{bit}"] for bit in range(6)]
    centre = 0.5 * (sum(weights) + parameters["trim_half"])
    value = sum(weight for bit, weight in enumerate(weights) if trim >> bit & 1)
    return value + half * parameters["trim_half"] - centre


def decision_input(parameters, current, trim, half):
    """Noiseless comparator decision input with the threshold DAC at zero; stop is high above zero."""
    gain = parameters["gain1"] * parameters["gain2"] * parameters["zt_tia"]
    return (parameters["offset"] + gain * current + trim_voltage(parameters, trim, half)
            - parameters["cmp_offset"])


@dataclasses.dataclass
class Trial:
    name: str
    trim: int
    half: int
    decision: float
    kept: bool


def ideal_search(parameters, current):
    """Successive approximation as the logic runs it: keep a trial bit while stop stays low."""
    trim, half, trials = 0, 0, []
    for bit in range(5, -1, -1):
        value = decision_input(parameters, current, trim | 1 << bit, 0)
        trials.append(Trial(f"trim{bit}", trim | 1 << bit, 0, value, value < 0))
        if value < 0:
            trim |= 1 << bit
    value = decision_input(parameters, current, trim, 1)
    trials.append(Trial("half", trim, 1, value, value < 0))
    if value < 0:
        half = 1
    return trim, half, trials


def at_limit(trim, half):
    return (trim == 0 and half == 0) or (trim == 63 and half == 1)


def halfway_offset(parameters, code):
    """Offset that puts the trip point halfway between the 7-bit code and the next one."""
    lower = trim_voltage(parameters, code >> 1, code & 1)
    upper = trim_voltage(parameters, (code + 1) >> 1, (code + 1) & 1)
    return parameters["cmp_offset"] - 0.5 * (lower + upper)


def noise_pulses(wait, trials):
    """Edges and levels of noise that leaves each vote exactly at its majority boundary.

    A kept trial gets VOTES - MAJORITY wrong votes and a dropped one MAJORITY - 1, never at
    the window's ends, and the samples just outside the window are wrong too. A vote counted
    too few or too many, a window off by a cycle or a majority off by one then turns a trial.
    """
    pulses = []
    for index, trial in enumerate(trials):
        edges = vote_edges(wait, index)
        wrong = VOTES - MAJORITY if trial.kept else MAJORITY - 1
        level = NOISE_LEVEL if trial.kept else -NOISE_LEVEL
        for edge in [edges[0] - 1] + edges[1:1 + wrong] + [edges[-1] + 1]:
            pulses.append((edge, level))
    return pulses


def counted_votes(trial, pulses, edges):
    """Votes for keeping a trial that a logic with this window would count under the noise."""
    levels = dict(pulses)
    return sum(1 for edge in edges if trial.decision + levels.get(edge, 0.0) < 0)


# Cases

@dataclasses.dataclass
class Case:
    name: str
    about: str
    offset: float = 0.0
    current: float = 0.0
    thr_set: int = 0
    thr_step: float = 0.0
    reset_pulse: tuple = ()
    wait: int = WAIT_CYCLES
    vote_noise: bool = False

    def parameters(self):
        return dict(MODEL_PARAMETERS, offset=self.offset)

    def releases(self):
        """Reset release times, at the middle of each 1 ns edge."""
        return [RELEASE + 0.5e-9] + ([self.reset_pulse[1] + 0.5e-9] if self.reset_pulse else [])

    def stop_time(self):
        end = edge_time(self.releases()[-1], done_edge(self.wait)) + AFTER_DONE
        return round(end / PERIOD + 0.5) * PERIOD

    def expected(self):
        return ideal_search(self.parameters(), self.current)

    def thr_at(self, moment):
        """thr_set as the logic samples it at a clock edge: zero until the step, if any."""
        return self.thr_set if not self.thr_step or moment > self.thr_step else 0


def cases():
    halfway = halfway_offset(MODEL_PARAMETERS, 77)
    return [
        Case("offset_positive", "offset +45 mV", offset=45e-3, thr_set=0b000111),
        Case("offset_negative", "offset -90 mV", offset=-90e-3, thr_set=0b111000),
        Case("input_current", "DC input current +25 nA", current=25e-9, thr_set=0b000001),
        Case("halfway", f"offset {halfway * 1e3:.3f} mV, between codes 77 and 78", offset=halfway,
             thr_set=0b100000),
        Case("above_range", "offset +200 mV, past code 0", offset=200e-3, thr_set=0b010101),
        Case("below_range", "offset -200 mV, past code 63 with half", offset=-200e-3, thr_set=0b101010),
        Case("reset_restart", "offset +40 mV, reset again from 5.0 to 5.3 us", offset=40e-3,
             thr_set=0b001100, reset_pulse=(5.0e-6, 5.3e-6)),
        Case("threshold_load", "offset -50 mV, thr_set steps to 110010 at 3 us", offset=-50e-3,
             thr_set=0b110010, thr_step=3e-6),
        Case("threshold_live", "offset +45 mV, thr_set steps to 011011 at 10.0 us, after done",
             offset=45e-3, thr_set=0b011011, thr_step=10.0e-6),
        Case("majority_votes", "offset +45 mV, noise at the votes", offset=45e-3, thr_set=0b011110,
             vote_noise=True),
        Case("start_wait_40", "offset -90 mV, WAIT_CYCLES = 40", offset=-90e-3, thr_set=0b100110,
             wait=40),
    ]


def validate(case):
    """Reject a case whose votes would sit too near the comparator's trip point."""
    trim, half, trials = case.expected()
    margin = min(abs(trial.decision) for trial in trials)
    if margin < MIN_MARGIN:
        raise BenchError(f"{case.name}: a trial lies {margin * 1e3:.3f} mV from the trip point")
    if case.vote_noise:
        if NOISE_LEVEL < max(abs(trial.decision) for trial in trials) + 0.1:
            raise BenchError(f"{case.name}: the vote noise cannot overturn every trial")
        if all(trial.kept for trial in trials) or not any(trial.kept for trial in trials):
            raise BenchError(f"{case.name}: the search needs both kept and dropped trials")


# Deck

def spice_time(seconds):
    return f"{seconds * 1e9:.4f}n"


def pwl(points):
    pairs = [f"{spice_time(moment)} {level}" for moment, level in points]
    lines = ["PWL(" + " ".join(pairs[:6])]
    lines += ["+ " + " ".join(pairs[start:start + 6]) for start in range(6, len(pairs), 6)]
    return "\n".join(lines) + ")"


def reset_source(case):
    points = [(0, "0"), (RELEASE, "0"), (RELEASE + 1e-9, "{vdd}")]
    if case.reset_pulse:
        low, high = case.reset_pulse
        points += [(low, "{vdd}"), (low + 1e-9, "0"), (high, "0"), (high + 1e-9, "{vdd}")]
    return pwl(points)


def noise_source(case):
    if not case.vote_noise:
        return "DC 0"
    release = case.releases()[-1]
    points = [(0, "0")]
    for edge, level in noise_pulses(case.wait, case.expected()[2]):
        centre = edge_time(release, edge)
        points += [(centre - NOISE_WIDTH / 2, "0"), (centre - NOISE_WIDTH / 2 + 2e-9, f"{level:g}"),
                   (centre + NOISE_WIDTH / 2 - 2e-9, f"{level:g}"), (centre + NOISE_WIDTH / 2, "0")]
    return pwl(points)


def set_source(case, bit):
    if not case.thr_set >> bit & 1:
        return "DC 0"
    if not case.thr_step:
        return "DC {vdd}"
    return pwl([(0, "0"), (case.thr_step, "0"), (case.thr_step + 1e-9, "{vdd}")])


def model_card(parameters):
    lines = [".model chan pukari_channel"]
    lines += [f"+ {name}={value:.12g}" for name, value in parameters.items()]
    return "\n".join(lines)


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise BenchError(f"deck placeholders left unfilled: {', '.join(left)}")
    return text


def deck(template, case, model, cosim, data):
    values = {
        "MODEL": str(model),
        "MODEL_CARD": model_card(case.parameters()),
        "COSIM": str(cosim),
        "CURRENT": f"{case.current:.12g}",
        "NOISE": noise_source(case),
        "RESET": reset_source(case),
        "STOP": spice_time(case.stop_time()),
        "DATA": str(data),
        "VDD": f"{VDD}",
        "SEED": "1",
    }
    values.update({f"SET{bit}": set_source(case, bit) for bit in range(6)})
    return fill(template, values)


def model_parameters(path):
    """Parameter names that the Verilog-A model declares."""
    with open(path) as handle:
        return re.findall(r"^\s*parameter\s+real\s+(\w+)", handle.read(), re.M)


# Reading the runs

def logic_level(value, vdd):
    """0 or 1 for a bridge output, None for one near out_undef or between levels."""
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    return None


class Waves:
    def __init__(self, data, vdd):
        for name in ["time"] + OUTPUTS:
            waveform.column(data, name)
        self.data = data
        self.time = data["time"]
        self.vdd = vdd

    def value(self, name, moment):
        if not self.time[0] <= moment <= self.time[-1]:
            raise BenchError(f"time {moment:g} s lies outside the run")
        values = waveform.column(self.data, name)
        index = bisect.bisect_left(self.time, moment)
        if self.time[index] == moment:
            return values[index]
        before, after = self.time[index - 1], self.time[index]
        fraction = (moment - before) / (after - before)
        return values[index - 1] + fraction * (values[index] - values[index - 1])

    def level(self, name, moment):
        return logic_level(self.value(name, moment), self.vdd)

    def bus(self, names, moment):
        """Bus value with names[0] as its least significant bit, None if any bit is undefined."""
        value = 0
        for bit, name in enumerate(names):
            level = self.level(name, moment)
            if level is None:
                return None
            value |= level << bit
        return value

    def rises(self, name, start=None):
        return waveform.crossings(self.time, waveform.column(self.data, name), self.vdd / 2, True, start)

    def falls(self, name, start=None):
        return waveform.crossings(self.time, waveform.column(self.data, name), self.vdd / 2, False, start)


def read_waves(path, vdd=VDD):
    try:
        return Waves(waveform.read_wrdata(str(path)), vdd)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None


def parse_reset_log(text):
    """Unknown output bits of each phase of the reset test, from its printout."""
    listed = {phase: set() for phase in RESET_PHASES}
    counts = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "unknown":
            if parts[1] not in listed or parts[2] not in RESET_BITS:
                raise BenchError(f"unreadable reset test line: {line.strip()}")
            listed[parts[1]].add(parts[2])
        elif len(parts) == 3 and parts[1] == "=" and parts[0].endswith("_unknown"):
            phase = parts[0][:-len("_unknown")]
            if phase not in listed or phase in counts or not parts[2].isdigit():
                raise BenchError(f"unreadable reset test line: {line.strip()}")
            counts[phase] = int(parts[2])
    for phase in RESET_PHASES:
        if phase not in counts:
            raise BenchError(f"the reset test prints no {phase} count")
        if counts[phase] != len(listed[phase]):
            raise BenchError(f"the reset test counts {counts[phase]} unknown bits {phase} but lists "
                             f"{len(listed[phase])}")
    return listed


# Judging a run

def bits(value, width):
    return "undefined" if value is None else format(value, f"0{width}b")


def judge(case, waves):
    """Checks of one run, as (name, passed, detail)."""
    trim, half, trials = case.expected()
    limit = at_limit(trim, half)
    release = case.releases()[-1]
    end = waves.time[-1] - PERIOD / 2
    cycles = range(-round(release / PERIOD), round((end - release) / PERIOD))

    def sample(edge):
        return edge_time(release, edge) + PERIOD / 2

    def near(moment, edge):
        return moment is not None and abs(moment - edge_time(release, edge)) <= EDGE_WINDOW

    def first(times):
        return times[0] if times else None

    def at(moment):
        return "none" if moment is None else f"{moment * 1e6:.4f} us"

    checks = []

    # compare the final code
    got_trim, got_half = waves.bus(TRIM, end), waves.level(HALF, end)
    checks.append(("code", got_trim == trim and got_half == half,
                   f"trim {bits(got_trim, 6)} half {bits(got_half, 1)}, "
                   f"expected {bits(trim, 6)} half {half}"))

    # time the first trial bit
    edge = first_trial_edge(case.wait)
    rise = first(waves.rises(TRIM[5], release))
    checks.append(("first_trial", near(rise, edge),
                   f"trim5 rises at {at(rise)}, expected edge {edge} at {at(edge_time(release, edge))}"))

    # time done, which rises once
    edge = done_edge(case.wait)
    rises = waves.rises(DONE)
    done = first(rises)
    checks.append(("done_edge", len(rises) == 1 and near(done, edge),
                   f"done rises {len(rises)} times, first at {at(done)}, expected edge {edge} "
                   f"at {at(edge_time(release, edge))}"))
    if case.wait == WAIT_CYCLES:
        time = None if done is None else done - release
        checks.append(("cal_time", time is not None and 0 < time <= CAL_LIMIT,
                       f"{at(time)} after the last release, limit {at(CAL_LIMIT)}"))

    def wrong_cycles(name, rise, fall=None):
        """Cycles from the last release on where an output is not high from edge rise to before fall."""
        return [k for k in cycles if k >= 0
                and waves.level(name, sample(k)) != (rise <= k and (fall is None or k < fall))]

    # check cal from IDLE to the last trial
    wrong = wrong_cycles(CAL, RESET_STAGES, edge - 1)
    checks.append(("cal_window", not wrong,
                   f"cal wrong in {len(wrong)} cycles, expected high from edge {RESET_STAGES} to {edge - 2}"))

    # check bypass through the start wait: from IDLE to the edge that sets trim5
    first_trial = first_trial_edge(case.wait)
    wrong = wrong_cycles(BYPASS, RESET_STAGES, first_trial)
    checks.append(("bypass_window", not wrong,
                   f"bypass wrong in {len(wrong)} cycles, expected high from edge {RESET_STAGES} "
                   f"to {first_trial - 1}"))

    # check that the quarter unit centres the result once the search has ended
    wrong = wrong_cycles(QUARTER, edge - 1)
    checks.append(("quarter", not wrong,
                   f"quarter wrong in {len(wrong)} cycles, expected high from edge {edge - 1}"))

    # check at_limit
    if limit:
        rise = first(waves.rises(LIMIT))
        checks.append(("at_limit", waves.level(LIMIT, end) == 1 and rise is not None and done is not None
                       and abs(rise - done) < 5e-9, f"at_limit rises at {at(rise)}, done at {at(done)}"))
    else:
        high = [k for k in cycles if waves.level(LIMIT, sample(k)) != 0]
        checks.append(("at_limit", not high, f"at_limit not low in {len(high)} cycles"))

    # check the threshold code, which follows thr_set at every edge from the load on
    loaded = [k for k in cycles if k < edge - 1 and waves.bus(THR, sample(k)) != 0]
    checks.append(("thr_zero", not loaded, f"thr not zero in {len(loaded)} cycles before the load"))
    wrong = [k for k in cycles
             if k >= edge - 1 and waves.bus(THR, sample(k)) != case.thr_at(edge_time(release, k))]
    checks.append(("thr_loaded", not wrong and waves.bus(THR, end) == case.thr_set,
                   f"thr {bits(waves.bus(THR, end), 6)}, expected {bits(case.thr_set, 6)}, "
                   f"wrong in {len(wrong)} cycles"))

    # check the restart after a second reset
    if case.reset_pulse:
        low, high = case.reset_pulse
        moment = 0.5 * (low + high)
        cleared = all(waves.level(name, moment) == 0 for name in OUTPUTS)
        checks.append(("reset_clears", cleared, f"outputs at {at(moment)}, during the second reset"))
        early = [moment for moment in rises if moment < release]
        checks.append(("no_early_done", not early, f"{len(early)} done edges before the last release"))

    return [(f"{case.name}.{name}", passed, detail) for name, passed, detail in checks]


# Running

def build_variant(folder, root, wait):
    """Cosim library with its own start wait, through vlnggen and Verilator."""
    build = folder / "cosim"
    build.mkdir()
    top = root / "rtl" / "pukari_cal_cosim.v"

    # use the shim copy that make rtl prepares, which keeps its VerilatedContext
    shim = root / "build" / "rtl" / "shim"
    if not (shim / ".spiceinit").is_file() or not (shim / "verilator_shim.cpp").is_file():
        raise BenchError(f"no co-simulation shim in {shim}; run make rtl first")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(shim))

    # put -- ahead of vlnggen, or ngspice takes -G for an option of its own
    command = ["ngspice", "--", "vlnggen", f"-GWAIT_CYCLES={wait}", str(top),
               str(root / "rtl" / "pukari_cal.sv")]
    with open(build / "vlnggen.log", "w") as log:
        result = subprocess.run(command, cwd=build, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    library = build / "pukari_cal_cosim.so"
    if result.returncode != 0 or not library.is_file():
        raise BenchError(f"vlnggen did not build {library}, see {build / 'vlnggen.log'}")

    # check that the shim compiled is the project's copy
    depends = build / "pukari_cal_cosim_obj_dir" / "verilator_shim.d"
    wanted = (shim / "verilator_shim.cpp").resolve()
    sources = depends.read_text().split() if depends.is_file() else []
    if not any(Path(word).resolve() == wanted for word in sources if word.endswith("verilator_shim.cpp")):
        raise BenchError(f"{library} was not built from {wanted}")
    return library


def run_case(case, root, work, template, model, cosim):
    folder = work / case.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if case.wait != WAIT_CYCLES:
        cosim = build_variant(folder, root, case.wait)

    data = folder / f"{case.name}.dat"
    return simulate(deck(template, case, model, cosim, data), folder, case.name, case.stop_time())


def simulate(deck_text, folder, name, stop, vdd=VDD):
    """Run one filled deck in its folder and read the waves that it wrote."""
    data = folder / f"{name}.dat"
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck_text)
    log_path = folder / f"{name}.log"
    # the fixed malloc fill that the Makefile gives the channel's runs: ngspice's
    # digital code models read heap memory they never set, and could lose done
    environment = dict(os.environ, MALLOC_PERTURB_=LOGIC_FILL)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=environment)

    # refuse a run that ngspice did not finish cleanly
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}")
    trouble = [line.strip() for line in text.splitlines()
               if re.match(r"\s*(error|fatal)", line, re.I) or "Timestep too small" in line
               or "aborted" in line]
    if trouble:
        raise BenchError(f"ngspice reports '{trouble[0]}', see {log_path}")
    waves = read_waves(data, vdd)
    if waves.time[-1] < stop - 1e-9:
        raise BenchError(f"{data} ends at {waves.time[-1]:g} s, before {stop:g} s")
    return waves


def logic_bench(root, work):
    """Failed checks and failed runs of the ngspice cases."""
    model = root / "build" / "model" / "pukari_channel.osdi"
    cosim = root / "build" / "rtl" / "pukari_cal_cosim.so"
    all_cases = cases()

    # refuse to start without the builds or with a model parameter left to its default
    try:
        for path, target in [(model, "make model"), (cosim, "make rtl")]:
            if not path.is_file():
                raise BenchError(f"{path} is missing, run {target}")
        unset = sorted(set(model_parameters(root / "model" / "pukari_channel.va")) - set(MODEL_PARAMETERS))
        if unset:
            raise BenchError(f"the bench does not set the model parameters {', '.join(unset)}")
        for case in all_cases:
            validate(case)
        template = (root / "benches" / "logic" / "channel.sp").read_text()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", flush=True)
        return len(all_cases), len(all_cases)

    # run the cases, reporting them in order
    print(f"logic: {len(all_cases)} cases in ngspice, {JOBS} at a time, in {work}", flush=True)
    failures = broken = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_case, case, root, work, template, model, cosim) for case in all_cases]
        for case, future in zip(all_cases, futures):
            print(f"case {case.name}: {case.about}", flush=True)
            try:
                checks = judge(case, future.result())
            except (BenchError, OSError) as error:
                checks = [(f"{case.name}.run", False, str(error))]
                broken += 1
            for name, passed, detail in checks:
                print(f"check {name}: {'pass' if passed else 'FAIL'} ({detail})", flush=True)
                failures += 0 if passed else 1
    return failures, broken


def reset_test(root, work):
    """Output bits left unknown by reset in Icarus."""
    folder = work / "reset"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    sources = [root / "rtl" / "pukari_cal.sv", root / "benches" / "logic" / "reset_tb.sv"]

    # compile the testbench with the RTL
    print("reset: compiling with iverilog", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "reset_tb.vvp"] + [str(path) for path in sources],
                              cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()}")

    # run it and read the unknown bits
    run = subprocess.run(["vvp", "-n", "reset_tb.vvp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}, see {folder / 'reset.log'}")
    phases = parse_reset_log(run.stdout)
    for phase in RESET_PHASES:
        names = ", ".join(sorted(phases[phase])) or "none"
        result = "FAIL" if phases[phase] else "pass"
        print(f"check reset.{phase}: {result} (unknown bits: {names})", flush=True)
    return len(set().union(*phases.values()))


def main():
    root = Path.cwd().resolve()
    if not (root / "rtl" / "pukari_cal.sv").is_file():
        print("logic: run from the project root", file=sys.stderr)
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    broken = False
    try:
        unknown = reset_test(root, work)
    except (BenchError, OSError) as error:
        print(f"reset: {error}", flush=True)
        broken = True
    else:
        print(f"unknown_outputs = {unknown}", flush=True)

    failures, failed_runs = logic_bench(root, work)
    print(f"failures = {failures}", flush=True)
    return 1 if broken or failed_runs else 0


if __name__ == "__main__":
    sys.exit(main())
