#!/usr/bin/env python3
# Routed flow of the calibration logic

import math
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "pukari_cal"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
THREADS = 2
FINISH_COUNTS = {
    "max_slew": "max slew violation count",
    "max_fanout": "max fanout violation count",
    "max_cap": "max cap violation count",
    "setup": "setup violation count",
    "hold": "hold violation count",
}


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is no finite number")
    return value


def count(text, where):
    if not text.isdigit():
        raise FlowError(f"{where}: {text!r} is no count")
    return int(text)


def parse_corners(text):
    """Worst setup and hold slack (ns) of a 6_corners.rpt, over every corner and path group."""
    sections = {}
    current = None
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"corners report line {index}"
        if not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise FlowError(f"{where}: cannot read {line.strip()!r}")
            current = (words[1], words[2])
            if current in sections:
                raise FlowError(f"{where}: {words[1]} {words[2]} given twice")
            sections[current] = []
        elif current is not None and len(words) == 2:
            sections[current].append(number(words[1], where))
        else:
            raise FlowError(f"{where}: cannot read {line.strip()!r}")
    worst = {}
    for check in CHECKS:
        slacks = []
        for corner in CORNERS:
            found = sections.get((corner, check))
            if not found:
                raise FlowError(f"corners report: no {check} slack at the {corner} corner")
            slacks += found
        worst[check] = min(slacks)
    return worst["setup"], worst["hold"]


def parse_route_drc(text):
    """Violations listed in the detailed router's 5_route_drc.rpt."""
    violations = boxes = 0
    for index, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry or entry.startswith("srcs:"):
            continue
        if entry.startswith("violation type:"):
            violations += 1
        elif entry.startswith("bbox = ") and entry.split()[-2:-1] == ["Layer"]:
            boxes += 1
        else:
            raise FlowError(f"route DRC report line {index}: cannot read {entry!r}")
    if boxes != violations:
        raise FlowError(f"route DRC report: {violations} violations but {boxes} boxes")
    return violations


def last_count(text, marker, before, after, what):
    found = None
    for line in text.splitlines():
        if marker in line:
            tail = line.split(marker, 1)[1].strip()
            if not (tail.startswith(before) and tail.endswith(after)):
                raise FlowError(f"route log: cannot read {line.strip()!r}")
            found = count(tail[len(before):len(tail) - len(after)].strip(), f"route log, {what}")
    if found is None:
        raise FlowError(f"route log: no {what}")
    return found


def parse_route_log(text):
    """The router's last violation count and the last antenna check's violating nets, from 5_2_route.log."""
    drc = last_count(text, "[INFO DRT-0199]", "Number of violations =", ".", "violation count")
    antenna = last_count(text, "[INFO ANT-0002]", "Found", "net violations.", "antenna check")
    return drc, antenna


def parse_finish(text):
    """The final report's electrical and timing violation counts, from 6_finish.rpt."""
    counts = {}
    for key, label in FINISH_COUNTS.items():
        found = [line.strip() for line in text.splitlines() if line.strip().startswith(label + " ")]
        if len(found) != 1:
            raise FlowError(f"final report: {len(found)} lines of '{label}', not one")
        counts[key] = count(found[0][len(label):].strip(), f"final report, {label}")
    return counts


def parse_klayout_drc(text):
    """Items of a KLayout report database (6_drc.lyrdb)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowError("KLayout DRC report: no report database with categories and items")
    return len(items.findall("item"))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def parse_synth_stat(text):
    """Cell count and cell area (um2) after synthesis, from Yosys's synth_stat.txt.

    The area is the sum of the per-type lines under the cells line, whose counts must
    add up to it.
    """
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.split()[-1:] == ["cells"]]
    if len(heads) != 1:
        raise FlowError(f"synthesis report: {len(heads)} cells lines, not one")
    head = heads[0]
    cells = count(lines[head].split()[0], "synthesis report, cells line")
    listed = area = 0
    for index in range(head + 1, len(lines)):
        words = lines[index].split()
        if len(words) != 3 or not words[2].startswith("sky130_"):
            break
        listed += count(words[0], f"synthesis report line {index + 1}")
        area += number(words[1], f"synthesis report line {index + 1}")
    if listed != cells:
        raise FlowError(f"synthesis report: {cells} cells, but the types under it add up to {listed}")
    return cells, area


def figures(reports, logs):
    """Worst slacks and the violation count from the run's report and log folders.

    The violations are the detailed router's DRC count (which must equal its log's last
    count), the nets that fail the antenna check after routing, the KLayout DRC items of the
    flow's make drc, and the final report's slew, fanout, capacitance, setup and hold counts.
    """
    setup, hold = parse_corners(read(reports / "6_corners.rpt"))
    drc = parse_route_drc(read(reports / "5_route_drc.rpt"))
    logged, antenna = parse_route_log(read(logs / "5_2_route.log"))
    if logged != drc:
        raise FlowError(f"route DRC report lists {drc} violations, the router's log {logged}")
    klayout = parse_klayout_drc(read(reports / "6_drc.lyrdb"))
    finish = parse_finish(read(reports / "6_finish.rpt"))
    parts = {"route_drc": drc, "antenna_nets": antenna, "klayout_drc": klayout, **finish}
    return setup, hold, parts


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / "flow"


def flow_environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    environment = dict(os.environ)
    # the stages run from the project's make flow too: keep its make state out
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run_stage(stage, command, work, environment):
    log = work / f"flow_{stage}.log"

    # KLayout's DRC deck asks for 4 threads: hold it to two processors
    cpus = sorted(os.sched_getaffinity(0))[:THREADS] if stage == "drc" else None
    start = time.monotonic()
    print(f"flow: {stage} ...", flush=True)
    with open(log, "w") as handle:
        code = subprocess.run(command + [stage], cwd=work, env=environment, stdout=handle,
                              stderr=subprocess.STDOUT,
                              preexec_fn=(lambda: os.sched_setaffinity(0, cpus)) if cpus else None
                              ).returncode
    if code != 0:
        lines = log.read_text(errors="replace").splitlines()[-40:]
        print("\n".join(lines), file=sys.stderr)
        raise FlowError(f"{stage} failed (exit {code}); log {log}")
    print(f"flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)


def main():
    environment = flow_environment()
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    for old in work.glob("flow_*.log"):
        old.unlink()
    flow_home = Path(environment["FLOW_HOME"])
    command = ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
               f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}"]
    print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)
    start = time.monotonic()
    for stage in STAGES:
        run_stage(stage, command, work, environment)
    tail = Path(PLATFORM) / DESIGN / "base"
    setup, hold, parts = figures(work / "reports" / tail, work / "logs" / tail)
    cells, area = parse_synth_stat(read(work / "reports" / tail / "synth_stat.txt"))
    print(f"flow: {cells} cells, {area:.0f} um2 after synthesis", flush=True)
    print("flow: " + ", ".join(f"{name} {value}" for name, value in parts.items())
          + f"; {time.monotonic() - start:.0f} s in all", flush=True)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(parts.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
