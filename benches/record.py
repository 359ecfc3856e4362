#!/usr/bin/env python3
"""Residual offset of 200 model samples, calibrated by the logic, at the slow corners."""

import glob
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402

CONFIG = "signoff/pukari.toml"
CORNERS = ["ss_cold", "ss_hot"]
SAMPLES = 200
TRANSISTOR_SAMPLES = 40
LIMIT_MV = 4.0
SEEDS = {"ss_cold": 1101, "ss_hot": 2202}
SIM = os.path.join(ROOT, "build", "signoff")
WORK = os.path.join(ROOT, "build", "record")
OSDI = os.path.join(ROOT, "build", "model", "pukari_channel.osdi")
TEMPLATE = os.path.join(ROOT, "benches", "record", "sample.sp")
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
        with open(path) as handle:
            for line in handle:
                match = re.match(rf"^{name}\s*=\s*(\S+)\s*$", line.strip())
                if match:
                    found = float(match.group(1))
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
    with open(os.path.join(base, corner, "vote_noise.json")) as handle:
        hold = json.load(handle)["hold"]

    base = signoff_sim("model", corner, TRANSISTOR_SAMPLES)
    weights = np.array([[read_parameters(folder)[name] for name in TRIM_WEIGHTS]
                        for folder in sample_folders(base, corner)])

    base = signoff_sim("offset", corner, TRANSISTOR_SAMPLES)
    offsets = np.array([printed(folder, "pretrim_signed_mv")
                        for folder in sample_folders(base, corner)]) * 1e-3

    base = signoff_sim("noise", corner)
    noise = printed(os.path.join(base, corner), "cal_noise_mv") * 1e-3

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


class RecordError(Exception):
    pass


def parse_sample(text, vdd):
    """Residual, calibration time and final code printed by one sample's run."""
    if "rror" in text:
        raise RecordError("ngspice reported an error")
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(residual_mv|cal_time_us|half_level|quarter_level|limit_level) = (\S+)$",
                         line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"unreadable line {line.strip()!r}") from None
        match = re.match(r"^trim_levels = (.*)$", line.strip())
        if match:
            levels = match.group(1).split()
            if len(levels) != 6:
                raise RecordError(f"unreadable line {line.strip()!r}")
            try:
                figures["code"] = sum((float(level) > vdd / 2) << bit
                                      for bit, level in enumerate(levels))
            except ValueError:
                raise RecordError(f"unreadable line {line.strip()!r}") from None
    needed = {"residual_mv", "cal_time_us", "half_level", "quarter_level", "limit_level", "code"}
    if not needed <= figures.keys():
        raise RecordError(f"no {sorted(needed - figures.keys())} printed")
    figures["half"] = int(figures.pop("half_level") > vdd / 2)
    figures["quarter"] = int(figures.pop("quarter_level") > vdd / 2)
    figures["at_limit"] = int(figures.pop("limit_level") > vdd / 2)
    return figures


def run_sample(corner, index, parameters, inputs):
    folder = os.path.join(WORK, corner)
    card = os.path.join(folder, f"card_{index}.spice")
    with open(card, "w") as handle:
        handle.write(".model channel pukari_channel\n")
        handle.writelines(f"+ {name}={value:.9e}\n" for name, value in parameters.items())
    with open(TEMPLATE) as handle:
        text = handle.read()
    places = {"$OSDI": OSDI, "$VDD": f"{inputs['vdd']}", "$DIR/$CARD": card, "$ROOT": ROOT,
              "$NOISE_TS": f"{inputs['hold']:.6e}", "$NOISE_RMS": f"{inputs['noise']:.6e}",
              "$SEED": str(SEEDS[corner] + index)}
    for token, value in places.items():
        text = text.replace(token, value)
    deck = os.path.join(folder, f"sample_{index}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, cwd=folder)
    with open(os.path.join(folder, f"sample_{index}.log"), "w") as handle:
        handle.write(result.stdout)
    try:
        figures = parse_sample(result.stdout, inputs["vdd"])
    except RecordError as error:
        fail(f"sample {index} at {corner}: {error}, see {deck}")
    if result.returncode != 0:
        fail(f"sample {index} at {corner} failed, see {deck}")
    if not figures["quarter"]:
        fail(f"sample {index} at {corner} ended without the quarter unit")

    # the quarter unit rises after the last trial, so the search's own result lies one
    # quarter step below
    figures["search_mv"] = figures["residual_mv"] - parameters["trim_quarter"] * 1e3
    figures["offset_mv"] = parameters["offset"] * 1e3
    return figures


def main():
    if not os.path.isfile(OSDI):
        fail(f"no compiled model {OSDI}; run make model")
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
