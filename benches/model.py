#!/usr/bin/env python3
"""Pukari model bench: block runs, fitted model, bandwidth against the transistors."""

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import measure  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "pukari_channel.osdi")

# printed figures: model parameter, printed name, scale to the printed unit
PRINTED = [
    ("zt_tia", "zt_tia_kohm", 1e-3),
    ("f_tia", "f_tia_mhz", 1e-6),
    ("q_tia", "q_tia", 1),
    ("f_tia_zero", "f_tia_zero_mhz", 1e-6),
    ("f_tia_pole", "f_tia_pole_mhz", 1e-6),
    ("f_in", "f_in_mhz", 1e-6),
    ("f_cal", "f_cal_mhz", 1e-6),
    ("gain1", "gain1", 1),
    ("f_mid", "f_mid_mhz", 1e-6),
    ("f_mid_cal", "f_mid_cal_mhz", 1e-6),
    ("gain2", "gain2", 1),
    ("f_out", "f_out_mhz", 1e-6),
    ("f_out_cal", "f_out_cal_mhz", 1e-6),
] + [(f"trim_w{bit}", f"trim_w{bit}_mv", 1e3) for bit in range(6)] + [
    ("trim_half", "trim_half_mv", 1e3),
    ("trim_quarter", "trim_quarter_mv", 1e3),
] + [(f"thr_w{bit}", f"thr_w{bit}_mv", 1e3) for bit in range(6)] + [
    ("offset", "offset_mv", 1e3),
    ("cmp_gain", "cmp_gain", 1),
    ("cmp_offset", "cmp_offset_mv", 1e3),
    ("f_cmp", "f_cmp_mhz", 1e-6),
]


def fail(message):
    print(f"model: error: {message}", flush=True)
    sys.exit(1)


def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            fail(f"{name} is not set")
        found[key] = value
    for key in ("header", "netlist"):
        if not os.path.isfile(found[key]):
            fail(f"{names[key]} names no file: {found[key]}")
    if not os.path.isfile(OSDI):
        fail(f"no compiled model {OSDI}; run make model")
    return found


def write_deck(name, places, extra=None):
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        text = handle.read()
    for token, value in {**places, **(extra or {})}.items():
        text = text.replace(token, value)
    path = os.path.join(places["$DIR"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_deck(name, places, extra=None):
    deck = write_deck(name, places, extra)
    log = os.path.join(places["$DIR"], f"{name}.log")
    print(f"model: running {name}", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=places["$DIR"]).returncode
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if "Error" in line or "error:" in line]
    if status != 0 or errors:
        fail(f"{name} failed, see {log}: {errors[:1]}")
    return log


def figures(log):
    try:
        return {name: value for name, value in measure.logged_figures(log).items()
                if value is not None}
    except measure.MeasureError as error:
        fail(str(error))


def block_runs(places):
    # the post-amplifier decks take the TIA's output common mode, the comparator its own
    tia = figures(run_deck("tia", places))
    if "tia_cm" not in tia:
        fail("tia printed no tia_cm")
    level = {"$TIA_CM": f"{tia['tia_cm']:.6f}"}
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = list(pool.map(lambda name: run_deck(name, places, level), ["postamp", "idac6"]))
    steps = figures(logs[1])
    if "cmp_cm" not in steps:
        fail("idac6 printed no cmp_cm")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_deck, "comparator", places, {"$CMP_CM": f"{steps['cmp_cm']:.6f}"}),
                pool.submit(run_deck, "channel", places)]
        for job in jobs:
            job.result()
    return steps


def fit_parameters(directory, steps, supply):
    freq, (tia,) = measure.read_response(os.path.join(directory, "tia.dat"))
    pair = fit.fit_tia(freq, tia)
    columns = ["rs_re", "rs_im", "s1_re", "s1_im", "s2_re", "s2_im"]
    freq, (rs, stage1, stage2) = measure.read_response(
        os.path.join(directory, "postamp_low.dat"), columns)
    freq_cal, (rs_cal, stage1_cal, stage2_cal) = measure.read_response(
        os.path.join(directory, "postamp_cal.dat"), columns)
    if len(freq_cal) != len(freq) or abs(freq_cal[-1] / freq[-1] - 1) > 1e-9:
        fail("the cal-high sweep differs from the cal-low sweep")
    first = fit.fit_stage1(freq, stage1, stage1_cal, rs, rs_cal)
    second = fit.fit_one_pole(freq, stage2)
    second_cal = fit.fit_one_pole(freq, stage2_cal)

    names = [f"trim_vt{bit}" for bit in range(5)] + ["trim_vth", "trim_vtq", "trim_centre_step"]
    names += [f"thr_vh{bit}" for bit in range(6)]
    missing = [name for name in names if name not in steps]
    if missing:
        fail(f"idac6 printed no step for {missing}")

    _, cmp_columns = measure.read_columns(os.path.join(directory, "comparator_dc.dat"),
                                          ["vd", "vout"], "v-sweep")
    transfer = fit.comparator_transfer(cmp_columns["vd"], cmp_columns["vout"], supply)
    freq_chain, (chain,) = measure.read_response(os.path.join(directory, "comparator_ac.dat"),
                                             ["c_re", "c_im"])
    chain_bw = fit.bandwidth(freq_chain, chain, reference=freq_chain[0])

    parameters = {
        "zt_tia": pair["gain"], "f_tia": pair["f0"], "q_tia": pair["q"],
        "f_tia_zero": pair["f_zero"], "f_tia_pole": pair["f_pole"],
        "f_in": first["f_in"], "f_cal": first["f_cal"], "gain1": first["gain"],
        "f_mid": first["f_mid"], "f_mid_cal": first["f_mid_cal"],
        "gain2": second["gain"], "f_out": second["pole"],
        "f_out_cal": second_cal["pole"],
        "trim_half": steps["trim_vth"],
        "trim_quarter": steps["trim_vtq"],
        "offset": 0.0,
        "cmp_gain": transfer["gain"], "cmp_offset": transfer["trip"], "f_cmp": chain_bw,
    }
    # the lower steps are taken up from code 32; b5 is what puts code 32 exactly one
    # centre step above code 31 with the half unit
    for bit in range(5):
        parameters[f"trim_w{bit}"] = steps[f"trim_vt{bit}"]
    parameters["trim_w5"] = (steps["trim_centre_step"] + steps["trim_vth"]
                             + sum(steps[f"trim_vt{bit}"] for bit in range(5)))
    for bit in range(6):
        parameters[f"thr_w{bit}"] = steps[f"thr_vh{bit}"]
    errors = {"tia": pair["error"], "stage1": first["error"], "stage1_cal": first["error_cal"],
              "stage2": second["error"], "stage2_cal": second_cal["error"]}
    return parameters, errors


def model_card(parameters, supply):
    lines = [f".param vdd={supply}", ".model channel pukari_channel"]
    lines += [f"+ {name}={value:.6e}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def main():
    found = environment()
    directory = found["dir"]
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not supply > 0:
        fail("SIGNOFF_VDD is not set")
    places = {"$HEADER": found["header"], "$NETLIST": found["netlist"], "$ROOT": ROOT,
              "$DIR": directory, "$OSDI": OSDI}

    # copy the channel's own bench include, rooted here
    with open(os.path.join(ROOT, "benches", "channel_core.inc")) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    with open(os.path.join(directory, "channel_core.inc"), "w") as handle:
        handle.write(text)

    # run the blocks and the transistor channel
    steps = block_runs(places)

    # fit the model's parameters
    try:
        parameters, errors = fit_parameters(directory, steps, supply)
    except (fit.FitError, measure.MeasureError) as error:
        fail(str(error))
    with open(os.path.join(directory, "model_card.spice"), "w") as handle:
        handle.write(model_card(parameters, supply))
    with open(os.path.join(directory, "model_parameters.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), "parameters": parameters}, handle,
                  indent=1)

    # simulate the model and compare bandwidths
    run_deck("model", places)
    try:
        freq, (channel,) = measure.read_response(os.path.join(directory, "channel.dat"))
        model_freq, (model,) = measure.read_response(os.path.join(directory, "model.dat"))
        channel_bw = fit.bandwidth(freq, channel)
        model_bw = fit.bandwidth(model_freq, model)
        channel_zt = abs(channel[0])
        model_zt = abs(model[0])
    except (fit.FitError, measure.MeasureError) as error:
        fail(str(error))

    for name, printed, scale in PRINTED:
        print(f"{printed} = {parameters[name] * scale:.6g}")
    for block, error in errors.items():
        print(f"{block}_fit_error_pct = {error:.4g}")
    print(f"channel_zt_kohm = {channel_zt / 1e3:.6g}")
    print(f"zt_kohm = {model_zt / 1e3:.6g}")
    print(f"zt_error_pct = {100 * abs(model_zt / channel_zt - 1):.4g}")
    print(f"channel_bw_mhz = {channel_bw / 1e6:.6g}")
    print(f"bw_mhz = {model_bw / 1e6:.6g}")
    print(f"bw_error_pct = {100 * abs(model_bw / channel_bw - 1):.4g}")


if __name__ == "__main__":
    main()
