"""The rail bench refuses to print figures it could not measure."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "rails.py"


def run(args, environment):
    return subprocess.run([sys.executable, str(SCRIPT)] + args, cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def bare_environment():
    environment = dict(os.environ)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        environment.pop(name, None)
    return environment


def test_unknown_block_fails():
    result = run(["nosuchblock"], bare_environment())
    assert result.returncode != 0
    assert "give one block" in result.stdout
    assert "_change_pct" not in result.stdout


def test_missing_signoff_environment_fails():
    result = run(["tia_core"], bare_environment())
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stdout


def test_missing_netlist_file_fails(tmp_path):
    environment = bare_environment()
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
                       SIGNOFF_DIR=str(tmp_path))
    result = run(["postamp"], environment)
    assert result.returncode != 0
    assert "names no file" in result.stdout


def test_every_block_has_a_deck():
    sys.path.insert(0, str(ROOT / "benches"))
    import rails
    for block in rails.BLOCKS:
        assert (ROOT / "benches" / "rails" / f"{block}.sp").is_file()


def test_netlist_without_wire_resistance_fails(tmp_path):
    """A capacitance-only extraction would show no change at all, so it is refused."""
    environment = bare_environment()
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss\nC0 vdd vss 1f\n"
                       "X1 vdd vss vss sky130_fd_pr__res_high_po_1p41 l=10\n.ends\n")
    environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path))
    result = run(["bias"], environment)
    assert result.returncode != 0
    assert "holds no wire resistance" in result.stdout
    assert "_change_pct" not in result.stdout
