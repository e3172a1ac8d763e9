# Decision sums in lock
import math

import pytest

from model import rtl, runs

UP, DOWN, MIXED = 0b00, 0b11, 0b01


def test_sums_of_known_windows_in_both_signs():
    print("lock sums: 64 pairs up, 64 mixed, 64 down and a partial window")
    pairs = [UP] * 64 + [MIXED] * 64 + [DOWN] * 64 + [UP] * 63
    assert runs.decision_sums(pairs) == [128, -128]
    assert runs.decision_sums([DOWN] * 128) == [-256]
    assert runs.decision_sums([0b10] * 64 + [UP] * 64) == [128]


def test_sums_need_two_whole_windows():
    print("lock sums: fewer than 128 pairs give no sum")
    assert runs.decision_sums([]) == []
    assert runs.decision_sums([UP] * 127) == []


@pytest.mark.parametrize("pair", [4, -1, 1.5, "1", None, True])
def test_sums_refuse_a_garbled_pair(pair):
    print(f"lock sums: pair {pair!r} fails")
    with pytest.raises(runs.RunError):
        runs.decision_sums([UP] * 100 + [pair] + [UP] * 100)


@pytest.mark.parametrize("sums", [[30, -40], [-40, 30]])
def test_figures_keep_the_largest_magnitude_in_either_order(sums):
    print(f"lock sums: rms and peak of {sums}")
    rms, peak = runs.sum_figures(sums)
    assert rms == pytest.approx(math.sqrt(1250))
    assert peak == 40


def test_figures_refuse_no_sums():
    print("lock sums: no sums is an error, not a zero")
    with pytest.raises(runs.RunError):
        runs.sum_figures([])


def tracking_run(bump, cycles=600):
    """Mixed pairs in tracking with one pair up at cycle bump and LOCK[7:0] at 1; the lock cycle and the pairs."""
    logic = rtl.Logic()
    logic.reset()
    logic.write(rtl.ADDR_LOCK, 0xFF01)
    logic.preset(1, 3, 128.0)
    pairs = []
    for cycle in range(cycles):
        pairs.append(UP if cycle == bump else MIXED)
        if (logic.step(pairs[-1], 2) >> 18) & 1:
            return cycle, pairs
    raise AssertionError(f"no lock in {cycles} cycles")


@pytest.mark.parametrize("offset, delay", [(-129, 0), (-128, 64), (-65, 64), (-64, 128), (-1, 128), (0, 0)])
def test_sums_line_up_with_the_lock_detector(offset, delay):
    print(f"lock sums: a pair up {offset} cycles from the first lock cycle delays lock by {delay} cycles")
    first, _ = tracking_run(None)
    locked, pairs = tracking_run(first + offset)
    assert locked - first == delay

    # the detector locked on the first window end whose two windows hold no pair up
    assert runs.decision_sums(pairs[locked - 128:locked]) == [0]
    if delay:
        assert runs.decision_sums(pairs[locked - 192:locked - 64]) == [2]


@pytest.mark.parametrize("by_run", [[[0, 130, -130, 10], [129, 0]], [[129, 0], [0, 130, -130, 10]]])
def test_refusals_count_sums_outside_and_the_longest_run_in_either_order(by_run):
    print(f"lock sums: refusals of {by_run} at a limit of 128")
    assert runs.refusals(by_run, 128) == (3, 6, 2)
    assert runs.refusals(by_run, 129) == (2, 6, 2)
    assert runs.refusals(by_run, 64) == (3, 6, 2)
    assert runs.refusals(by_run, 130) == (0, 6, 0)


def test_refusals_keep_runs_apart():
    print("lock sums: a refused end of one run and the start of the next are no run of two")
    assert runs.refusals([[0, 200], [200, 0]], 128) == (2, 4, 1)


@pytest.mark.parametrize("by_run, limit", [([[10, None]], 128), ([[10, 2.5]], 128), ([[10, "3"]], 128),
                                           ([[10, 20]], 0), ([[10, 20]], 12.5), ([], 128), ([[], []], 128)])
def test_refusals_fail_on_garbled_or_missing_input(by_run, limit):
    print(f"lock sums: refusals of {by_run} at {limit!r} fail")
    with pytest.raises(runs.RunError):
        runs.refusals(by_run, limit)
