"""Tests of the report parsing of the routed flow script flow/run.py."""

import importlib.util
import os
import shutil

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SPEC = importlib.util.spec_from_file_location("flow_run", os.path.join(HERE, "..", "flow", "run.py"))
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

# case file and the name that the flow gives it, in reports/ or logs/
CASE_FILES = {
    "flow_corners_slow_first.txt": ("reports", "6_corners.rpt"),
    "flow_route_drc.txt": ("reports", "5_route_drc.rpt"),
    "flow_klayout_drc.txt": ("reports", "6_drc.lyrdb"),
    "flow_finish.txt": ("reports", "6_finish.rpt"),
    "flow_route_log.txt": ("logs", "5_2_route.log"),
}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_folder(tmp_path, skip=None):
    for name, (folder, report) in CASE_FILES.items():
        (tmp_path / folder).mkdir(exist_ok=True)
        if name != skip:
            shutil.copy(os.path.join(CASES, name), tmp_path / folder / report)
    return tmp_path / "reports", tmp_path / "logs"


def test_known_answer_of_a_run_folder(tmp_path):
    setup, hold, parts = flow.figures(*run_folder(tmp_path))
    assert setup == pytest.approx(12.3456)
    assert hold == pytest.approx(-0.0421)
    # 3 router violations, 1 antenna net, 2 KLayout items, 1 slew and 1 hold violation
    assert parts["route_drc"] == 3
    assert parts["antenna_nets"] == 1
    assert parts["klayout_drc"] == 2
    assert sum(parts.values()) == 8


@pytest.mark.parametrize("name", ["flow_corners_slow_first.txt", "flow_corners_fast_first.txt"])
def test_corners_take_the_worse_corner_in_either_order(name):
    # setup is worst at the slow corner, hold (removal) at the fast one
    setup, hold = flow.parse_corners(case(name))
    assert setup == pytest.approx(12.3456)
    assert hold == pytest.approx(-0.0421)


@pytest.mark.parametrize("name", sorted(CASE_FILES))
def test_a_missing_report_fails(tmp_path, name):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(*run_folder(tmp_path, skip=name))


def test_a_corner_cut_short_fails():
    text = case("flow_corners_slow_first.txt")
    cut = text[:text.index("corner fast hold")]
    with pytest.raises(flow.FlowError, match="no hold slack at the fast corner"):
        flow.parse_corners(cut)
    with pytest.raises(flow.FlowError, match="no hold slack at the fast corner"):
        flow.parse_corners(cut + "corner fast hold\nGroup Slack\n-----\n")


@pytest.mark.parametrize("old, new", [
    ("-0.0421", "INF"),
    ("-0.0421", "slack"),
    ("clk                                     0.1388", "No paths found."),
    ("corner slow hold", "corner typical hold"),
])
def test_garbled_corners_fail(old, new):
    text = case("flow_corners_slow_first.txt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_corners(text.replace(old, new, 1))


def test_garbled_route_drc_fails():
    text = case("flow_route_drc.txt")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.parse_route_drc(text + "congestion 3\n")
    with pytest.raises(flow.FlowError, match="boxes"):
        flow.parse_route_drc(text.rsplit("\tbbox", 1)[0])
    assert flow.parse_route_drc("") == 0


def test_route_log_takes_the_last_counts():
    assert flow.parse_route_log(case("flow_route_log.txt")) == (3, 1)
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.parse_route_log(case("flow_route_log.txt").replace("ANT-0002", "ANT-9999"))
    with pytest.raises(flow.FlowError, match="no count"):
        flow.parse_route_log("[INFO DRT-0199]   Number of violations = many.\n")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.parse_route_log("[INFO DRT-0199]   Violations: 3\n")


def test_route_report_and_log_must_agree(tmp_path):
    reports, logs = run_folder(tmp_path)
    first = case("flow_route_drc.txt").splitlines(keepends=True)[:3]
    (reports / "5_route_drc.rpt").write_text("".join(first))
    with pytest.raises(flow.FlowError, match="lists 1 violations, the router's log 3"):
        flow.figures(reports, logs)


def test_garbled_final_report_fails():
    text = case("flow_finish.txt")
    assert flow.parse_finish(text)["hold"] == 1
    with pytest.raises(flow.FlowError, match="no count"):
        flow.parse_finish(text.replace("max cap violation count 0", "max cap violation count -"))
    with pytest.raises(flow.FlowError, match="0 lines"):
        flow.parse_finish(text.replace("setup violation count 0", ""))
    with pytest.raises(flow.FlowError, match="2 lines"):
        flow.parse_finish(text + "hold violation count 0\n")


def test_garbled_klayout_report_fails():
    text = case("flow_klayout_drc.txt")
    with pytest.raises(flow.FlowError):
        flow.parse_klayout_drc(text[:len(text) // 2])
    with pytest.raises(flow.FlowError, match="no report database"):
        flow.parse_klayout_drc("<report-database><categories/></report-database>")


def test_synthesis_statistics_known_answer():
    cells, area = flow.parse_synth_stat(case("flow_synth_stat.txt"))
    assert cells == 12
    assert area == pytest.approx(225.216)


def test_garbled_synthesis_statistics_fail():
    text = case("flow_synth_stat.txt")
    with pytest.raises(flow.FlowError, match="add up to 11"):
        flow.parse_synth_stat(text.replace("        3   15.014", "        2   15.014"))
    with pytest.raises(flow.FlowError, match="0 cells lines"):
        flow.parse_synth_stat(text.replace("2.3E+02 cells", "2.3E+02 cell"))
    with pytest.raises(flow.FlowError, match="no count"):
        flow.parse_synth_stat(text.replace("       12  2.3E+02", "       1x  2.3E+02"))
    with pytest.raises(flow.FlowError, match="no number"):
        flow.parse_synth_stat(text.replace("200.192 ", "200,192 "))
