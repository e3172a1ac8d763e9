# Tests of the logic bench's trace readers
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "logic"))

import checks  # noqa: E402

LOCK = 1 << checks.LOCK_BIT
LOL = 1 << checks.LOL_BIT


def bank_word(bank):
    return bank << checks.BANK_SHIFT


def test_lock_time_counts_from_the_start_cycle():
    print("checks: lock time counts from the start cycle")
    words = [0, 0, 0, LOCK, LOCK]
    assert checks.lock_time_s(words) == pytest.approx(4 * 12.8e-9)
    assert checks.lock_time_s(words, start=2) == pytest.approx(2 * 12.8e-9)


def test_lock_time_is_none_when_lock_never_asserts():
    print("checks: lock time is none when lock never asserts")
    assert checks.lock_time_s([0, LOL, 0]) is None


def test_worst_time_picks_the_largest_in_either_order():
    print("checks: worst time picks the largest in either order")
    assert checks.worst_time([12e-6, 17e-6]) == 17e-6
    assert checks.worst_time([17e-6, 12e-6]) == 17e-6


def test_worst_time_treats_never_as_worst():
    print("checks: worst time treats never as worst")
    assert checks.worst_time([12e-6, None]) is None
    assert checks.worst_time([None, 12e-6]) is None


def test_worst_time_refuses_an_empty_list():
    print("checks: worst time refuses an empty list")
    with pytest.raises(ValueError):
        checks.worst_time([])


def test_stays_set_and_never_set():
    print("checks: stays set and never set")
    words = [0, LOCK, LOCK | LOL, LOCK]
    assert checks.stays_set(words, checks.LOCK_BIT, 1)
    assert not checks.stays_set(words, checks.LOCK_BIT, 0)
    assert checks.never_set(words, checks.LOL_BIT, 3)
    assert not checks.never_set(words, checks.LOL_BIT, 0)


def test_empty_windows_are_refused():
    print("checks: empty windows are refused")
    with pytest.raises(ValueError):
        checks.stays_set([LOCK], checks.LOCK_BIT, 5)
    with pytest.raises(ValueError):
        checks.never_set([], checks.LOL_BIT)


def test_bank_changes_reports_each_step_with_its_direction():
    print("checks: bank changes reports each step with its direction")
    words = [bank_word(4), bank_word(4), bank_word(5), bank_word(5), bank_word(3)]
    assert checks.bank_changes(words) == [(2, 4, 5), (4, 5, 3)]
    assert checks.bank_changes(words, start=3) == [(4, 5, 3)]


def status(state, bank):
    return state << checks.STATE_SHIFT | bank << checks.STATUS_BANK_SHIFT


def test_search_bank_reads_the_bank_at_the_first_gear():
    print("checks: search bank reads the bank at the first gear")
    words = [status(5, 4), status(5, 6), status(6, 5), status(7, 6), status(6, 4)]
    assert checks.search_bank(words) == 5


def test_search_bank_is_none_without_a_gear():
    print("checks: search bank is none without a gear")
    assert checks.search_bank([status(5, 4), status(8, 4)]) is None


def test_largest_jump_keeps_its_sign_in_either_order():
    print("checks: largest jump keeps its sign in either order")
    assert checks.largest_jump([100, 101, 150, 151]) == (49, 2)
    assert checks.largest_jump([151, 150, 101, 100]) == (-49, 2)


def test_largest_jump_needs_two_reads():
    print("checks: largest jump needs two reads")
    with pytest.raises(ValueError):
        checks.largest_jump([100])


def test_figure_reads_one_line():
    print("checks: figure reads one line")
    assert checks.figure("x\nfailures = 3\n", "failures") == 3
    assert checks.figure("unknown_outputs_after_reset = 0", "unknown_outputs_after_reset") == 0


def test_figure_refuses_missing_duplicated_and_garbled_lines():
    print("checks: figure refuses missing duplicated and garbled lines")
    with pytest.raises(ValueError):
        checks.figure("nothing here\n", "failures")
    with pytest.raises(ValueError):
        checks.figure("failures = 1\nfailures = 2\n", "failures")
    with pytest.raises(ValueError):
        checks.figure("failures = three\n", "failures")


def test_trigger_difference_follows_the_trend_of_the_stored_ones():
    print("checks: spans of 60 below and 40 above a kept code at 128, moved toward each trigger")
    # ratio (40 - 60) / 100 = -0.2; below: far end at 68, 52 codes above the low trigger at 16
    assert checks.trigger_difference(40.0, -60.0, 128.0, "up") == pytest.approx(60.0 + 0.2 * 52.0)
    # above, kept at 180: far end at 220, 19 codes below the high trigger at 239
    assert checks.trigger_difference(40.0, -60.0, 180.0, "down") == pytest.approx(-(40.0 - 0.2 * 19.0))
    # equal spans leave both as measured
    assert checks.trigger_difference(50.0, -50.0, 128.0, "up") == pytest.approx(50.0)
    assert checks.trigger_difference(50.0, -50.0, 128.0, "down") == pytest.approx(-50.0)


def test_trigger_difference_is_limited_to_a_quarter_of_its_span():
    print("checks: a steep trend moves a span by at most a quarter")
    assert checks.trigger_difference(20.0, -80.0, 200.0, "up") == pytest.approx(100.0)
    assert checks.trigger_difference(80.0, -20.0, 40.0, "down") == pytest.approx(-100.0)


@pytest.mark.parametrize("step_up, step_down, direction", [(-40.0, -60.0, "up"), (40.0, 60.0, "down"),
                                                           (0.0, -50.0, "up"), (40.0, -60.0, "sideways")])
def test_trigger_difference_refuses_garbled_differences(step_up, step_down, direction):
    print(f"checks: stored differences {step_up} and {step_down}, direction {direction}, fail")
    with pytest.raises(ValueError):
        checks.trigger_difference(step_up, step_down, 128.0, direction)
