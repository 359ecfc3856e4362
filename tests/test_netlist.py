"""Tests of the merged extraction's netlist writer."""

import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import netlist  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCHEMATIC = os.path.join(CASES, "netlist_schematic.spice")


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_merged_units_become_fingers_in_schematic_port_order():
    text = netlist.convert(os.path.join(CASES, "netlist_raw.spice"), SCHEMATIC, "blk")
    lines = lines_of(text)
    assert lines[0] == ".subckt blk in out vss"
    assert lines[1] == ("X0 out in n_10_20 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=18.32 as=1.16 "
                        "ps=9.16 w=8 l=8 nf=4")
    assert lines[2] == "X1 n_10_20 in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8"
    assert lines[-1] == ".ends blk"


def test_capacitor_units_are_repeated_and_dummies_dropped():
    text = netlist.convert(os.path.join(CASES, "netlist_raw.spice"), SCHEMATIC, "blk")
    lines = lines_of(text)
    assert [line.split()[0] for line in lines if "cap_mim" in line] == ["X3_0", "X3_1"]
    assert not any(line.startswith("X2") for line in lines)
    assert "C1 n_10_20 vss 0.2f" in lines


def test_ports_that_differ_from_the_schematic_fail(tmp_path):
    raw = tmp_path / "raw.spice"
    raw.write_text(open(os.path.join(CASES, "netlist_raw.spice")).read().replace("out vss in", "out vss in2"))
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.convert(raw, SCHEMATIC, "blk")


@pytest.mark.parametrize("name", ["netlist_two_cells.spice", "netlist_garbled.spice"])
def test_bad_extractions_fail(name):
    with pytest.raises(netlist.NetlistError):
        netlist.convert(os.path.join(CASES, name), SCHEMATIC, "blk")


def test_missing_cell_in_the_schematic_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.convert(os.path.join(CASES, "netlist_raw.spice"), SCHEMATIC, "nocell")


def test_command_writes_beside_the_raw_file(tmp_path):
    raw = tmp_path / "blk.raw.spice"
    shutil.copy(os.path.join(CASES, "netlist_raw.spice"), raw)
    assert netlist.main(["netlist.py", str(raw), SCHEMATIC, "blk"]) == 0
    assert (tmp_path / "blk.spice").read_text().startswith("* blk, extracted")
    assert netlist.main(["netlist.py", str(tmp_path / "none.spice"), SCHEMATIC, "blk"]) == 1
