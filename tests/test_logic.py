"""Tests of the calibration logic bench."""

import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import logic  # noqa: E402

CASES = os.path.join(HERE, "cases")
ROOT = os.path.dirname(HERE)
PARAMETERS = logic.MODEL_PARAMETERS
VDD = 1.8


def case_named(name):
    return next(case for case in logic.cases() if case.name == name)


def synthetic_run(case, path, reverse_trim=False, quarter_edge=0, thr_frozen=False, bypass_edge=0):
    """Bridge outputs of an ideal logic for one case, switching 1 ns after each expected clock edge."""
    trim, half, trials = case.expected()
    release = case.releases()[-1]
    first = logic.first_trial_edge(case.wait)
    finish = logic.done_edge(case.wait) - 1

    def state(edge):
        if edge < first:
            code = (0, 0)
        elif edge < finish:
            trial = trials[(edge - first) // logic.trial_cycles()]
            code = (trial.trim, trial.half)
        else:
            code = (trim, half)
        done = edge > finish
        return {
            "trim": code[0], "half": code[1],
            "thr": (case.thr_at(logic.edge_time(release, finish if thr_frozen else edge))
                    if edge >= finish else 0),
            "cal": int(logic.RESET_STAGES <= edge < finish),
            "done": int(done),
            "at_limit": int(done and logic.at_limit(trim, half)),
            "quarter": int(edge >= finish + quarter_edge),
            "bypass": int(logic.RESET_STAGES <= edge < first + bypass_edge),
        }

    def row(moment, values):
        code = values["trim"]
        if reverse_trim:
            code = int(format(code, "06b")[::-1], 2)
        levels = [code >> bit & 1 for bit in range(6)] + [values["half"]]
        levels += [values["thr"] >> bit & 1 for bit in range(6)]
        levels += [values["cal"], values["done"], values["at_limit"], values["quarter"], values["bypass"]]
        return [moment] + [VDD * level for level in levels]

    rows = [row(0.0, state(-100))]
    last = finish + 15
    for edge in range(-round(release / logic.PERIOD), last):
        moment = logic.edge_time(release, edge)
        rows += [row(moment, state(edge - 1)), row(moment + 1e-9, state(edge))]
    rows.append(row(logic.edge_time(release, last), state(last)))
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + logic.OUTPUTS) + "\n")
        for values in rows:
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")
    return str(path)


def failed(checks):
    return sorted(name.split(".", 1)[1] for name, passed, _ in checks if not passed)


# expected search

def test_decision_input_scales():
    assert logic.decision_input(PARAMETERS, 0.0, 32, 0) == pytest.approx(1.325e-3, abs=1e-9)
    assert logic.decision_input(PARAMETERS, 0.0, 31, 1) == pytest.approx(-1.325e-3, abs=1e-9)
    step = logic.decision_input(PARAMETERS, 1e-9, 32, 0) - logic.decision_input(PARAMETERS, 0.0, 32, 0)
    assert step == pytest.approx(1.369e-3, rel=1e-6)
    shifted = dict(PARAMETERS, offset=-10e-3)
    assert logic.decision_input(shifted, 0.0, 32, 0) == pytest.approx(-8.675e-3, abs=1e-9)


def test_search_known_answer():
    trim, half, trials = logic.ideal_search(dict(PARAMETERS, offset=45e-3), 0.0)
    assert (trim, half) == (0b010111, 0)
    assert [trial.name for trial in trials] == ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "half"]
    assert [(trial.trim, trial.half) for trial in trials] == [(32, 0), (16, 0), (24, 0), (20, 0), (22, 0),
                                                            (23, 0), (23, 1)]
    assert [trial.kept for trial in trials] == [False, True, False, True, True, True, False]
    assert trials[5].decision == pytest.approx(-1.375e-3, abs=1e-9)


def test_search_offsets_of_each_sign():
    assert logic.ideal_search(dict(PARAMETERS, offset=-90e-3), 0.0)[:2] == (0b110000, 1)
    assert logic.ideal_search(PARAMETERS, 25e-9)[:2] == (0b011001, 0)
    assert logic.ideal_search(PARAMETERS, -25e-9)[:2] == (0b100110, 0)


def test_halfway_offset_sits_between_codes():
    offset = logic.halfway_offset(PARAMETERS, 77)
    assert offset == pytest.approx(-37.1e-3, abs=1e-9)
    parameters = dict(PARAMETERS, offset=offset)
    assert logic.ideal_search(parameters, 0.0)[:2] == (38, 1)
    assert logic.decision_input(parameters, 0.0, 38, 1) == pytest.approx(-1.325e-3, abs=1e-9)
    assert logic.decision_input(parameters, 0.0, 39, 0) == pytest.approx(1.325e-3, abs=1e-9)


def test_search_limits():
    assert logic.ideal_search(dict(PARAMETERS, offset=200e-3), 0.0)[:2] == (0, 0)
    assert logic.ideal_search(dict(PARAMETERS, offset=-200e-3), 0.0)[:2] == (63, 1)
    assert logic.at_limit(0, 0) and logic.at_limit(63, 1)
    assert not logic.at_limit(0, 1) and not logic.at_limit(63, 0) and not logic.at_limit(23, 0)


def test_every_case_is_valid():
    for case in logic.cases():
        logic.validate(case)


def test_case_too_near_a_code_is_rejected():
    with pytest.raises(logic.BenchError, match="trip point"):
        logic.validate(logic.Case("near", "", offset=logic.halfway_offset(PARAMETERS, 77) + 1.3e-3))


# timing and vote noise

def test_timing_follows_the_design():
    assert logic.first_trial_edge(16) == 18
    assert logic.done_edge(16) == 96
    assert logic.done_edge(40) == 120
    assert logic.edge_time(0.0, logic.done_edge(16)) == pytest.approx(9.625e-6)
    assert logic.vote_edges(16, 0) == list(range(20, 28))
    assert logic.vote_edges(16, 6) == list(range(86, 94))
    assert logic.first_trial_edge(9) == 11
    assert logic.done_edge(9) == 89
    assert logic.edge_time(0.0, logic.done_edge(9)) == pytest.approx(8.925e-6)


def test_noise_puts_each_trial_at_its_majority():
    case = case_named("majority_votes")
    trials = case.expected()[2]
    pulses = logic.noise_pulses(case.wait, trials)
    for index, trial in enumerate(trials):
        edges = logic.vote_edges(case.wait, index)
        counted = logic.counted_votes(trial, pulses, edges)
        assert counted == (logic.MAJORITY if trial.kept else logic.MAJORITY - 1)
        early = [edge - 1 for edge in edges]
        late = [edge + 1 for edge in edges]
        if trial.kept:
            assert logic.counted_votes(trial, pulses, edges[:-1]) < logic.MAJORITY
            assert logic.counted_votes(trial, pulses, early) < logic.MAJORITY
            assert logic.counted_votes(trial, pulses, late) < logic.MAJORITY
        else:
            assert logic.counted_votes(trial, pulses, edges) >= logic.MAJORITY - 1
            assert logic.counted_votes(trial, pulses, early) >= logic.MAJORITY
            assert logic.counted_votes(trial, pulses, late) >= logic.MAJORITY


# deck

def test_deck_fills_every_field(tmp_path):
    case = case_named("threshold_load")
    template = open(os.path.join(HERE, "..", "benches", "logic", "channel.sp")).read()
    text = logic.deck(template, case, "/m.osdi", "/c.so", tmp_path / "x.dat")
    assert not re.search(r"@[A-Z0-9_]+@", text)
    for name in logic.MODEL_PARAMETERS:
        assert f"+ {name}=" in text
    assert "+ offset=-0.05\n" in text
    assert "Vset1 set1 0 PWL(0.0000n 0 3000.0000n 0 3001.0000n {vdd})" in text
    assert "Vset0 set0 0 DC 0" in text


def test_fill_rejects_a_field_left_open():
    with pytest.raises(logic.BenchError, match="STOP"):
        logic.fill("tran 1n @STOP@\n", {"DATA": "x"})


def test_card_sets_every_model_parameter():
    declared = logic.model_parameters(os.path.join(HERE, "..", "model", "pukari_channel.va"))
    assert "trim_half" in declared
    assert set(declared) <= set(logic.MODEL_PARAMETERS)


# reading the runs

def test_logic_levels():
    assert logic.logic_level(0.1, VDD) == 0
    assert logic.logic_level(1.7, VDD) == 1
    assert logic.logic_level(0.9, VDD) is None


def test_outputs_read_least_significant_bit_first():
    waves = logic.read_waves(os.path.join(CASES, "logic_outputs.dat"))
    assert waves.bus(logic.TRIM, 1.5e-6) == 0b010111
    assert waves.bus(logic.THR, 1.5e-6) == 0b110010
    assert waves.level(logic.DONE, 1.5e-6) == 1
    assert waves.level(logic.CAL, 1.5e-6) == 0
    assert waves.rises(logic.DONE) == pytest.approx([0.5e-6])
    assert waves.falls(logic.CAL) == pytest.approx([0.5e-6])


def test_undefined_output_reads_as_none():
    waves = logic.read_waves(os.path.join(CASES, "logic_undefined.dat"))
    assert waves.bus(logic.TRIM, 1.5e-6) is None
    assert waves.bus(logic.THR, 1.5e-6) == 0b110010


@pytest.mark.parametrize("name", ["logic_no_done.dat", "logic_garbled.dat", "no_such_run.dat"])
def test_bad_run_data_is_refused(name):
    with pytest.raises(logic.BenchError):
        logic.read_waves(os.path.join(CASES, name))


def test_sample_outside_the_run_is_refused():
    waves = logic.read_waves(os.path.join(CASES, "logic_outputs.dat"))
    with pytest.raises(logic.BenchError):
        waves.value(logic.DONE, 3e-6)


# judging

@pytest.mark.parametrize("name", ["offset_positive", "below_range", "reset_restart", "start_wait_40",
                                  "threshold_load", "threshold_live"])
def test_ideal_run_passes(tmp_path, name):
    case = case_named(name)
    waves = logic.read_waves(synthetic_run(case, tmp_path / "run.dat"))
    checks = logic.judge(case, waves)
    assert failed(checks) == []
    assert len(checks) >= 7


def test_threshold_that_stops_following_fails(tmp_path):
    case = case_named("threshold_live")
    waves = logic.read_waves(synthetic_run(case, tmp_path / "run.dat", thr_frozen=True))
    assert failed(logic.judge(case, waves)) == ["thr_loaded"]


def test_live_step_comes_after_done():
    case = case_named("threshold_live")
    done = logic.edge_time(case.releases()[-1], logic.done_edge(case.wait))
    assert done + 0.5e-6 < case.thr_step < case.stop_time() - 0.5e-6
    assert case.thr_at(case.thr_step - 1e-9) == 0
    assert case.thr_at(case.thr_step + 1e-9) == case.thr_set


def test_reversed_trim_fails(tmp_path):
    case = case_named("offset_positive")
    waves = logic.read_waves(synthetic_run(case, tmp_path / "run.dat", reverse_trim=True))
    assert failed(logic.judge(case, waves)) == ["code", "first_trial"]


def test_late_quarter_unit_fails(tmp_path):
    case = case_named("offset_negative")
    waves = logic.read_waves(synthetic_run(case, tmp_path / "run.dat", quarter_edge=1))
    assert failed(logic.judge(case, waves)) == ["quarter"]


@pytest.mark.parametrize("shift", [-1, 1])
def test_bypass_off_by_a_cycle_fails(tmp_path, shift):
    case = case_named("offset_negative")
    waves = logic.read_waves(synthetic_run(case, tmp_path / "run.dat", bypass_edge=shift))
    assert failed(logic.judge(case, waves)) == ["bypass_window"]


def test_run_of_another_case_fails_its_code(tmp_path):
    waves = logic.read_waves(synthetic_run(case_named("offset_positive"), tmp_path / "run.dat"))
    assert "code" in failed(logic.judge(case_named("offset_negative"), waves))


# reset test printout

def test_reset_log_known_answer():
    with open(os.path.join(CASES, "reset_unknown.log")) as handle:
        phases = logic.parse_reset_log(handle.read())
    assert phases == {"during_reset": {"at_limit"}, "after_release": {"thr[3]", "at_limit"}}
    assert len(set().union(*phases.values())) == 2


@pytest.mark.parametrize("name", ["reset_no_release.log", "reset_miscount.log"])
def test_bad_reset_log_is_refused(name):
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log(text)


def test_empty_reset_log_is_refused():
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log("")


# reset test in Icarus

def reset_tree(tmp_path, patch=None):
    """A copy of the RTL and the reset testbench, with a planted bug applied if given."""
    root = tmp_path / "tree"
    for relative in ["rtl/pukari_cal.sv", "benches/logic/reset_tb.sv"]:
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(ROOT, relative), root / relative)
    if patch:
        with open(os.path.join(CASES, patch)) as handle:
            subprocess.run(["patch", "-p1", "-s"], cwd=root, stdin=handle, check=True)
    work = tmp_path / "work"
    work.mkdir()
    return root, work


def test_reset_test_passes_the_rtl(tmp_path):
    print("running the Icarus reset test on the RTL")
    assert logic.reset_test(*reset_tree(tmp_path)) == 0


def test_reset_test_counts_an_output_left_unreset(tmp_path):
    print("running the Icarus reset test on RTL whose reset leaves at_limit unknown")
    assert logic.reset_test(*reset_tree(tmp_path, "reset_at_limit_not_cleared.patch")) == 1
