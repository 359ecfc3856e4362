"""Every device in the cells is one of the four that the specification allows."""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
ALLOWED = {"nfet_01v8", "pfet_01v8", "res_high_po", "cap_mim_m3_1"}
KIT = re.compile(r"\bsky130_fd_pr__(\w+)")


def kit_devices(text):
    """Kit device names that the instance lines of a SPICE text call, comments and cards aside."""
    found = set()
    for line in text.splitlines():
        code = line.split(";")[0].strip()
        if not code or code.startswith(("*", ".")):
            continue
        found.update(KIT.findall(code))
    return found


def test_cells_use_only_the_four_devices():
    files = sorted(CELLS.glob("*.spice"))
    assert files, "no cells to check"
    for path in files:
        print("checking", path.name)
        outside = kit_devices(path.read_text()) - ALLOWED
        assert not outside, f"{path.name} uses {sorted(outside)}"


@pytest.mark.parametrize("line, expected", [
    ("XM1 d g s b sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5", {"nfet_03v3_nvt"}),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po w=1 l=2 ; not res_high_po", {"res_xhigh_po"}),
    ("+ sky130_fd_pr__pfet_01v8_lvt w=1", {"pfet_01v8_lvt"}),
    ("* XM1 d g s b sky130_fd_pr__nfet_03v3_nvt", set()),
    ("XM1 d g s b sky130_fd_pr__pfet_01v8 w=1 ; matched to sky130_fd_pr__nfet_03v3_nvt", {"pfet_01v8"}),
])
def test_device_names_are_read_from_instance_lines(line, expected):
    assert kit_devices(line) == expected
