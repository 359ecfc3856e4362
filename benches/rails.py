#!/usr/bin/env python3
"""Pukari rail bench: what the drawn supply and ground wiring moves in a block.

Runs one block deck of benches/rails twice at the corner that signoff sets: once
on the netlist that signoff extracted ($SIGNOFF_NETLIST, with wire resistance
where the configuration asks for "rc") and once on the block's schematic. It
prints each figure of both runs, and the change of the compared ones in per
cent of the schematic's, as figures of the block's own rail rows.

    python3 benches/rails.py BLOCK
"""

import os
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))

from waveform import WaveformError, logged_figures  # noqa: E402

# figures of each block's deck: those compared in per cent of the schematic's,
# and those printed from the extracted run alone
BLOCKS = {
    "tia_core": {"compared": ["idd_ma", "bw_mhz"], "printed": ["out_cm_v"]},
    "postamp": {"compared": ["supply_ma", "gain"], "printed": ["offset_mv", "out_cm_v"]},
    "comparator": {"compared": ["supply_ma"], "printed": []},
    "idac6": {"compared": ["full_scale_ua"], "printed": []},
    "bias": {"compared": ["ib_tia_ua", "ib_post_ua", "ib_trim_ua", "ib_thr_ua", "ib_cmp_ua"],
             "printed": []},
}


def fail(message):
    print(f"rails: error: {message}", flush=True)
    sys.exit(1)


def run(block, netlist, label, header, directory):
    with open(os.path.join(ROOT, "benches", "rails", f"{block}.sp")) as handle:
        text = handle.read()
    for token, value in {"$HEADER": header, "$NETLIST": netlist, "$ROOT": ROOT}.items():
        text = text.replace(token, value)
    deck = os.path.join(directory, f"{block}_{label}.sp")
    log = os.path.join(directory, f"{block}_{label}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, cwd=directory).returncode
    with open(log, errors="replace") as handle:
        errors = [line.strip() for line in handle
                  if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if status != 0 or errors:
        fail(f"the {label} run of {block} failed, see {log}: {errors[:1]}")
    try:
        return logged_figures(log)
    except WaveformError as error:
        fail(str(error))


def wire_resistors(netlist):
    """Resistors in the extracted netlist that are wires, not kit devices."""
    count = 0
    with open(netlist, errors="replace") as handle:
        for line in handle:
            if line[:1] in "Rr" and "sky130_fd_pr" not in line:
                count += 1
    return count


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BLOCKS:
        fail(f"give one block of {', '.join(BLOCKS)}")
    block = sys.argv[1]
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR"}
    found = {}
    for key, name in names.items():
        found[key] = os.environ.get(name, "")
        if not found[key]:
            fail(f"{name} is not set")
    for key in ("header", "netlist"):
        if not os.path.isfile(found[key]):
            fail(f"{names[key]} names no file: {found[key]}")
    # the rows judge the drawn rails, so an extraction without wire resistance
    # (parasitics = "c") must not pass them as unchanged
    if wire_resistors(found["netlist"]) == 0:
        fail(f"{found['netlist']} holds no wire resistance; extract with parasitics = \"rc\"")
    schematic = os.path.join(ROOT, "cells", f"{block}.spice")

    drawn = run(block, found["netlist"], "extracted", found["header"], found["dir"])
    ideal = run(block, schematic, "schematic", found["header"], found["dir"])

    wanted = BLOCKS[block]
    for name in wanted["compared"] + wanted["printed"]:
        for label, figures in (("extracted", drawn), ("schematic", ideal)):
            if figures.get(name) is None:
                fail(f"the {label} run of {block} printed no number for {name}")
    for name in wanted["compared"]:
        print(f"{name}_extracted = {drawn[name]:.6g}")
        print(f"{name}_schematic = {ideal[name]:.6g}")
        print(f"{name}_change_pct = {abs(drawn[name] / ideal[name] - 1) * 100:.4g}")
    changes = [abs(drawn[name] / ideal[name] - 1) * 100 for name in wanted["compared"]]
    print(f"worst_change_pct = {max(changes):.4g}")
    for name in wanted["printed"]:
        print(f"{name}_extracted = {drawn[name]:.6g}")
        print(f"{name}_schematic = {ideal[name]:.6g}")
    if "offset_mv" in wanted["printed"]:
        print(f"offset_abs_mv = {abs(drawn['offset_mv']):.4g}")


if __name__ == "__main__":
    main()
