"""Tests of the die-by-die residual record."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import dies  # noqa: E402


def test_drawn_blocks_follow_the_library_and_each_cell(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[library]\ncells = ["a", "b", "c"]\nlayout = "x/{cell}.gds"\n'
                      '[[cell]]\nname = "b"\nlayout = ""\n')
    assert dies.drawn_blocks(config) == ["a", "c"]
    config.write_text('[library]\ncells = ["a", "b"]\n[[cell]]\nname = "b"\nlayout = "b.gds"\n')
    assert dies.drawn_blocks(config) == ["b"]


def test_record_keeps_both_labels_and_finds_the_die_that_moved(tmp_path, monkeypatch):
    monkeypatch.setattr(dies, "RESULTS", str(tmp_path / "dies.txt"))
    before = {("ss_cold", die): [0.5, 9.6, None] for die in range(1, dies.DIES + 1)}
    after = {key: [0.5, 8.9, 0.1] for key in before}
    after[("ss_cold", 7)] = [-2.5, 8.9, 0.3]
    dies.write_results({"before": before, "after": after},
                       {"before": "before: one", "after": "after: two"})
    columns, notes = dies.read_results()
    assert notes == {"before": "before: one", "after": "after: two"}
    assert columns["after"][("ss_cold", 7)] == [-2.5, 8.9, 0.3]
    assert columns["before"][("ss_cold", 7)] == [0.5, 9.6, None]
    text = open(dies.RESULTS).read()
    assert "before ss_cold 7 0.500 9.600 -\n" in text
    assert "# ss_cold: largest move 3.000 mV on die 7, 1 of 40 dies moved more than 1 mV" in text


def write_dies(base, figures):
    for die in range(1, dies.DIES + 1):
        folder = base / f"ss_cold_sample_{die}"
        folder.mkdir()
        (folder / "post.log").write_text(figures(die))


def test_each_die_reads_its_own_figures(tmp_path):
    write_dies(tmp_path, lambda die: f"cal_time_us = 9.6\nresidual_signed_mv = {-die / 10}\n"
               f"msb_drift_mv = {die / 100}\n")
    rows = dies.run_corner("ss_cold", str(tmp_path))
    assert rows[3] == [-0.3, 9.6, 0.03]
    assert rows[dies.DIES] == [-dies.DIES / 10, 9.6, dies.DIES / 100]


def test_a_die_with_no_figures_fails(tmp_path):
    write_dies(tmp_path, lambda die: "cal_time_us = 9.6\n" + ("" if die == 5 else "residual_signed_mv = 1\n"))
    with pytest.raises(SystemExit):
        dies.run_corner("ss_cold", str(tmp_path))


def test_a_missing_die_fails(tmp_path):
    (tmp_path / "ss_cold_sample_1").mkdir()
    (tmp_path / "ss_cold_sample_1" / "post.log").write_text("cal_time_us = 9.6\nresidual_signed_mv = 1\n")
    with pytest.raises(SystemExit):
        dies.run_corner("ss_cold", str(tmp_path))
