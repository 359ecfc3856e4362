#!/usr/bin/env python3
"""Residual offset of 200 model samples, calibrated by the logic, at the slow corners."""

import glob
import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402

CONFIG = "signoff/pukari.toml"
CORNERS = ["ss_cold", "ss_hot"]
SAMPLES = 200
TRANSISTOR_SAMPLES = 40
LIMIT_MV = 4.0
SEEDS = {"ss_cold": 1101, "ss_hot": 2202}
SIM = os.path.join(ROOT, "build", "signoff")
WORK = os.path.join(ROOT, "build", "record")
OSDI = os.path.join(ROOT, "build", "model", "pukari_channel.osdi")
COSIM = os.path.join(ROOT, "build", "rtl", "pukari_cal_cosim.so")
TEMPLATE = os.path.join(ROOT, "benches", "logic", "channel.sp")
CLOCK_PERIOD = 100e-9
RESULTS = os.path.join(ROOT, "results", "residual_offset.txt")
TRIM_WEIGHTS = [f"trim_w{bit}" for bit in range(6)] + ["trim_half", "trim_quarter"]


def fail(message):
    print(f"record: error: {message}", flush=True)
    sys.exit(1)


def signoff_sim(bench, corner, samples=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    print("record: " + " ".join(command), flush=True)
    # a missed row also exits non-zero, so the figures read below decide whether the runs held
    subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return os.path.join(SIM, f"pukari.sim.{bench}", "spec", bench)


def printed(folder, name):
    """The last value printed under a name in a run folder's logs."""
    found = None
    for path in sorted(glob.glob(os.path.join(folder, "*.log"))):
        found = measure.logged_figures(path).get(name, found)
    if found is None or not math.isfinite(found):
        fail(f"no {name} in {folder}")
    return found


def sample_folders(base, corner):
    folders = [os.path.join(base, f"{corner}_sample_{index}")
               for index in range(1, TRANSISTOR_SAMPLES + 1)]
    missing = [folder for folder in folders if not os.path.isdir(folder)]
    if missing:
        fail(f"missing sample runs: {missing[:2]}")
    return folders


def read_parameters(folder):
    path = os.path.join(folder, "model_parameters.json")
    if not os.path.isfile(path):
        fail(f"no {path}")
    with open(path) as handle:
        return json.load(handle)["parameters"]


def corner_inputs(corner):
    """Spreads and figures that the model samples are drawn from."""
    base = signoff_sim("model", corner)
    nominal = read_parameters(os.path.join(base, corner))

    base = signoff_sim("model", corner, TRANSISTOR_SAMPLES)
    weights = np.array([[read_parameters(folder)[name] for name in TRIM_WEIGHTS]
                        for folder in sample_folders(base, corner)])

    base = signoff_sim("offset", corner, TRANSISTOR_SAMPLES)
    offsets = np.array([printed(folder, "pretrim_signed_mv")
                        for folder in sample_folders(base, corner)]) * 1e-3

    # size the vote noise and its hold time from the same .noise run with cal high
    base = signoff_sim("noise", corner)
    noise = printed(os.path.join(base, corner), "cal_noise_mv") * 1e-3
    try:
        freq, columns = measure.read_columns(os.path.join(base, corner, "vote_noise.dat"),
                                             ["density"])
        hold = fit.vote_noise(freq, columns["density"], CLOCK_PERIOD)["hold"]
    except (fit.FitError, measure.MeasureError) as error:
        fail(f"noise at {corner}: {error}")

    return {"nominal": nominal, "weights": weights, "offsets": offsets, "noise": noise,
            "hold": hold, "vdd": corner_supply(corner)}


def corner_supply(corner):
    with open(os.path.join(ROOT, "signoff", "pukari.limits.toml"), "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for entry in corners:
        if entry["name"] == corner:
            return float(entry["vdd"])
    fail(f"no corner {corner} in the limits")


def draw(inputs, corner):
    """Model samples: offset and trim weights from the transistor spreads."""
    rng = np.random.default_rng(SEEDS[corner])
    offsets = rng.normal(inputs["offsets"].mean(), inputs["offsets"].std(ddof=1), SAMPLES)
    # keep the weights' correlation, which the shared reference and stage 2 give them
    weights = rng.multivariate_normal(inputs["weights"].mean(axis=0),
                                      np.cov(inputs["weights"], rowvar=False), SAMPLES)
    samples = []
    for index in range(SAMPLES):
        parameters = dict(inputs["nominal"])
        parameters.update(zip(TRIM_WEIGHTS, weights[index]))
        parameters["offset"] = offsets[index]
        parameters["cmp_offset"] = 0.0
        samples.append(parameters)
    return samples


def outcome(waves, release):
    """Final code, residual and calibration time of one sample's run."""
    end = waves.time[-1] - CLOCK_PERIOD / 2
    done = waves.rises(logic.DONE, release)
    figures = {
        "code": waves.bus(logic.TRIM, end),
        "half": waves.level(logic.HALF, end),
        "quarter": waves.level(logic.QUARTER, end),
        "at_limit": waves.level(logic.LIMIT, end),
    }
    undefined = [name for name, value in figures.items() if value is None]
    if undefined or not done:
        raise logic.BenchError(f"undefined {undefined} or no done at the end of the run")
    figures["residual_mv"] = waves.value("v(cmp)", end) * 1e3
    figures["cal_time_us"] = (done[0] - release) * 1e6
    return figures


def run_sample(corner, index, parameters, inputs):
    folder = Path(WORK) / corner
    release = logic.RELEASE + 0.5e-9
    stop = logic.edge_time(release, logic.done_edge(logic.WAIT_CYCLES)) + logic.AFTER_DONE
    name = f"sample_{index}"
    values = {
        "MODEL": OSDI, "MODEL_CARD": logic.model_card(parameters), "COSIM": COSIM,
        "CURRENT": "0", "RESET": logic.reset_source(logic.Case(name, "")),
        "NOISE": f"DC 0 trrandom(2 {inputs['hold']:.6e} 0 {inputs['noise']:.6e} 0)",
        "STOP": logic.spice_time(stop), "DATA": str(folder / f"{name}.dat"),
        "VDD": f"{inputs['vdd']}", "SEED": str(SEEDS[corner] + index),
    }
    values.update({f"SET{bit}": "DC 0" for bit in range(6)})
    with open(TEMPLATE) as handle:
        text = logic.fill(handle.read(), values)
    try:
        figures = outcome(logic.simulate(text, folder, name, stop, inputs["vdd"]), release)
    except (logic.BenchError, OSError) as error:
        fail(f"sample {index} at {corner}: {error}")
    os.remove(folder / f"{name}.dat")
    if not figures["quarter"]:
        fail(f"sample {index} at {corner} ended without the quarter unit")

    # the quarter unit rises after the last trial, so the search's own result lies one
    # quarter step below
    figures["search_mv"] = figures["residual_mv"] - parameters["trim_quarter"] * 1e3
    figures["offset_mv"] = parameters["offset"] * 1e3
    return figures


def main():
    for path, target in [(OSDI, "make model"), (COSIM, "make rtl")]:
        if not os.path.isfile(path):
            fail(f"no {path}; run {target}")
    records = {}
    summary = {}
    for corner in CORNERS:
        inputs = corner_inputs(corner)
        os.makedirs(os.path.join(WORK, corner), exist_ok=True)
        samples = draw(inputs, corner)
        print(f"record: {SAMPLES} model samples at {corner}", flush=True)
        with ThreadPoolExecutor(max_workers=8) as pool:
            records[corner] = list(pool.map(
                lambda item: run_sample(corner, item[0], item[1], inputs), enumerate(samples)))
        residuals = np.array([entry["residual_mv"] for entry in records[corner]])
        searches = np.array([entry["search_mv"] for entry in records[corner]])
        summary[corner] = {
            "beyond": int(np.sum(np.abs(residuals) > LIMIT_MV)),
            "search_beyond": int(np.sum(np.abs(searches) > LIMIT_MV)),
            "worst": float(residuals[np.argmax(np.abs(residuals))]),
            "mean": float(residuals.mean()), "sigma": float(residuals.std(ddof=1)),
            "cal_time": max(entry["cal_time_us"] for entry in records[corner]),
            "at_limit": sum(entry["at_limit"] for entry in records[corner]),
            "inputs": inputs,
        }
        print(f"record: {corner}: {summary[corner]['beyond']} of {SAMPLES} beyond "
              f"{LIMIT_MV:g} mV, worst {summary[corner]['worst']:.2f} mV", flush=True)

    with open(RESULTS, "w") as handle:
        handle.write("# Written by benches/record.py (make record); do not edit.\n")
        handle.write(f"# {SAMPLES} samples of the channel model at each corner, calibrated by "
                     "pukari_cal through d_cosim.\n")
        handle.write("# Offsets are drawn from the offset bench's 40 mismatch samples, trim "
                     "weights from the model bench's idac6 runs over the same 40 samples.\n")
        handle.write("# Vote noise is an estimate from .noise with cal high (ngspice devices "
                     "are silent in transient), held for the time that matches its\n"
                     "# correlation one clock period apart.\n")
        for corner in CORNERS:
            entry = summary[corner]
            inputs = entry["inputs"]
            handle.write(f"# {corner}: offset mean {inputs['offsets'].mean() * 1e3:.2f} mV "
                         f"sigma {inputs['offsets'].std(ddof=1) * 1e3:.2f} mV, vote noise "
                         f"{inputs['noise'] * 1e3:.3f} mV rms held {inputs['hold'] * 1e9:.0f} ns, "
                         f"{entry['beyond']} of {SAMPLES} beyond {LIMIT_MV:g} mV, worst "
                         f"{entry['worst']:.2f} mV ({entry['search_beyond']} before the quarter "
                         f"step), residual mean {entry['mean']:.2f} mV sigma "
                         f"{entry['sigma']:.2f} mV, calibration at most {entry['cal_time']:.2f} us, "
                         f"{entry['at_limit']} at the range's ends\n")
        handle.write("corner sample offset_mv code half at_limit cal_time_us search_mv residual_mv\n")
        for corner in CORNERS:
            for index, entry in enumerate(records[corner], start=1):
                handle.write(f"{corner} {index} {entry['offset_mv']:.3f} {entry['code']} "
                             f"{entry['half']} {entry['at_limit']} {entry['cal_time_us']:.3f} "
                             f"{entry['search_mv']:.3f} {entry['residual_mv']:.3f}\n")
    print(f"record: wrote {os.path.relpath(RESULTS)}", flush=True)


if __name__ == "__main__":
    main()
