#!/usr/bin/env python3
"""Turn a block's flat Magic extraction into the netlist that the channel simulates."""

import re
import sys
from pathlib import Path

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SCALED = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def schematic_ports(path, cell):
    """Port order of the cell's subcircuit in its schematic, continuation lines included."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b(.*?)^(?!\+)", text, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    return match.group(1).replace("\n+", " ").split()


def number(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise NetlistError(f"unreadable number {text!r}")
    return float(match.group(1)) * units.get(match.group(2).lower(), 1.0)


def expand(line):
    """One merged instance as the kit device it stands for.

    A transistor of M equal units becomes one device of M fingers with M times
    the width and the diffusion, as the schematics write it. Any other device
    is repeated M times, since m on a subcircuit shares one mismatch draw.
    """
    words = line.split()
    count = 1
    kept = []
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "m" and value:
            count = int(round(number(value)))
        else:
            kept.append(word)
    if count == 1:
        return [" ".join(kept)]
    if any(model in kept for model in MOS):
        fields = []
        for word in kept:
            key, _, value = word.partition("=")
            if key in ("w",) + SCALED:
                fields.append(f"{key}={number(value) * count:.6g}")
            elif key == "nf":
                fields.append(f"nf={int(number(value)) * count}")
            else:
                fields.append(word)
        if not any(word.startswith("nf=") for word in fields):
            fields.append(f"nf={count}")
        return [" ".join(fields)]
    return [f"{kept[0]}_{index} " + " ".join(kept[1:]) for index in range(count)]


def shorted(line):
    """A transistor with every terminal on one net, such as a dummy, which does nothing."""
    words = line.split()
    return any(model in words for model in MOS) and len(set(words[1:5])) == 1


def convert(raw, schematic, cell):
    ports = schematic_ports(schematic, cell)
    lines = Path(raw).read_text().replace("\n+", " ").splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise NetlistError(f"{raw} holds {len(header)} subcircuits, expected one")
    extracted = header[0].split()[2:]
    if sorted(extracted) != sorted(ports):
        raise NetlistError(f"{raw} has ports {extracted}, the schematic {ports}")
    body = []
    inside = False
    for line in lines:
        if line.lower().startswith(".subckt"):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if inside and line.strip() and not line.startswith("*"):
            line = re.sub(r"\ba_(\w+)#", r"n_\1", line)
            if line[0] in "Xx" and shorted(line):
                continue
            body += expand(line) if line[0] in "Xx" else [line]
    if not any(line[0] in "Xx" for line in body):
        raise NetlistError(f"{raw} has no devices")
    return (f"* {cell}, extracted by Magic with parallel devices merged; written by layout/netlist.py\n"
            f".subckt {cell} {' '.join(ports)}\n" + "\n".join(body) + f"\n.ends {cell}\n")


def main(argv):
    if len(argv) != 4:
        print("usage: netlist.py RAW SCHEMATIC CELL", file=sys.stderr)
        return 2
    raw, schematic, cell = argv[1:]
    try:
        text = convert(raw, schematic, cell)
    except (NetlistError, OSError) as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    out = Path(raw).with_name(f"{cell}.spice")
    out.write_text(text)
    print(f"netlist: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
