#!/usr/bin/env python3
"""Clock and cycle timing of pukari_cal, as the benches count it."""

# bench clock
PERIOD = 100e-9
FIRST_EDGE = 25e-9

# pukari_cal timing and vote parameters
RESET_STAGES = 2
WAIT_CYCLES = 9
SETTLE_CYCLES = 1
SYNC_STAGES = 2
VOTES = 8
MAJORITY = 5
TRIALS = 7


def trial_cycles():
    return SETTLE_CYCLES + SYNC_STAGES + VOTES


def first_trial_edge(wait):
    """Clock edge, counted from the first after release, that sets trim5."""
    return RESET_STAGES + wait


def done_edge(wait):
    return first_trial_edge(wait) + TRIALS * trial_cycles() + 1


def vote_edges(wait, trial):
    """Clock edges at which the logic samples the comparator for one trial's votes."""
    start = first_trial_edge(wait) + trial * trial_cycles() + SETTLE_CYCLES + 1
    return list(range(start, start + VOTES))


def edge_time(release, edge):
    return release + FIRST_EDGE + edge * PERIOD
