#!/usr/bin/env python3
"""Residual offset of each fixed-seed die from the transient trim, before and after drawing."""

import argparse
import os
import sys
import tomllib

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))

import record  # noqa: E402

CONFIG = record.CONFIG
BENCH = "trim_mismatch"
CORNERS = ["ss_cold", "ss_hot"]
DIES = record.TRANSISTOR_SAMPLES
RESULTS = os.path.join(ROOT, "results", "die_residuals.txt")
HEADER = "# Written by benches/dies.py (make dies); do not edit."
FIGURES = ["residual_signed_mv", "cal_time_us", "msb_drift_mv"]
MISSING = "-"


def fail(message):
    print(f"dies: error: {message}", flush=True)
    sys.exit(1)


def drawn_blocks(config):
    """The blocks that the configuration simulates from their layout."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    library = settings.get("library", {})
    layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
    for cell in settings.get("cell", []):
        layouts[cell["name"]] = cell.get("layout", layouts.get(cell["name"], ""))
    return sorted(name for name, layout in layouts.items() if layout)


def run_corner(corner, base=None):
    """Each die's figures at a corner, simulated now or read from a finished run's folder."""
    if base is None:
        base = record.signoff_sim(BENCH, corner, DIES)
    else:
        print(f"dies: reading {corner} from {base}", flush=True)
    folders = record.sample_folders(base, corner)
    return {die: [record.printed(folder, name) for name in FIGURES]
            for die, folder in enumerate(folders, start=1)}


def read_results():
    """Earlier columns of the record, by label, with the blocks each was drawn with."""
    columns, notes = {}, {}
    if not os.path.isfile(RESULTS):
        return columns, notes
    with open(RESULTS) as handle:
        for line in handle:
            words = line.split()
            if line.startswith("# label "):
                notes[words[2].rstrip(":")] = line[len("# label "):].rstrip("\n")
            elif words and not line.startswith("#") and words[0] != "label":
                label, corner, die = words[0], words[1], int(words[2])
                # a label recorded before a figure existed shows it as MISSING
                values = [None if word == MISSING else float(word) for word in words[3:]]
                values += [None] * (len(FIGURES) - len(values))
                columns.setdefault(label, {})[(corner, die)] = values
    return columns, notes


def write_results(columns, notes):
    labels = sorted(columns)
    with open(RESULTS, "w") as handle:
        handle.write(HEADER + "\n")
        handle.write(f"# Transient trim of the {DIES} fixed-seed dies of {BENCH} with no input current.\n")
        handle.write("# A die is the mismatch draw of one seed. Every device added to a cell shifts the draws\n")
        handle.write("# of the devices after it, so a die before and after a netlist change is not the same silicon.\n")
        for label in labels:
            handle.write(f"# label {notes[label]}\n")
        handle.write("# msb_drift_mv is the change of the comparator input from the fifth vote of the b5\n")
        handle.write(f"# trial to its last; {MISSING} where a label was recorded before the figure existed.\n")
        handle.write("label corner die residual_mv cal_time_us msb_drift_mv\n")
        for label in labels:
            for (corner, die), values in sorted(columns[label].items()):
                text = " ".join(MISSING if value is None else f"{value:.3f}" for value in values)
                handle.write(f"{label} {corner} {die} {text}\n")

        # compare the labels die by die
        if len(labels) == 2:
            first, second = labels[::-1] if labels == ["after", "before"] else labels
            handle.write(f"# change from {first} to {second}\n")
            for corner in CORNERS:
                moves = [(abs(columns[second][(corner, die)][0] - columns[first][(corner, die)][0]), die)
                         for die in range(1, DIES + 1)
                         if (corner, die) in columns[first] and (corner, die) in columns[second]]
                if moves:
                    largest, die = max(moves)
                    moved = sum(1 for move, _ in moves if move > 1.0)
                    handle.write(f"# {corner}: largest move {largest:.3f} mV on die {die}, "
                                 f"{moved} of {len(moves)} dies moved more than 1 mV\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("label", help="column name, such as before or after")
    parser.add_argument("--run", help="spec folder of a finished signoff run of signoff/pukari.toml to read "
                        "instead of simulating, such as build/signoff/pukari/spec/trim_mismatch")
    options = parser.parse_args(argv)
    if not options.label.isidentifier():
        fail("the label must be one word")

    blocks = drawn_blocks(CONFIG)
    columns, notes = read_results()
    columns[options.label] = {}
    for corner in CORNERS:
        for die, values in run_corner(corner, options.run).items():
            columns[options.label][(corner, die)] = values
        worst = max(abs(columns[options.label][(corner, die)][0]) for die in range(1, DIES + 1))
        drift = max(columns[options.label][(corner, die)][2] for die in range(1, DIES + 1))
        print(f"dies: {corner}: worst residual {worst:.3f} mV, largest b5 drift {drift:.3f} mV", flush=True)
    drawn = ", ".join(blocks) if blocks else "none"
    source = f"read from {options.run}" if options.run else "simulated by make dies"
    notes[options.label] = f"{options.label}: extracted blocks {drawn}; the rest schematic; {source}"
    write_results(columns, notes)
    print(f"dies: wrote {RESULTS}", flush=True)


if __name__ == "__main__":
    main()
