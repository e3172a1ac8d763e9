# Landing and gear 3 hand-over of pll_ctrl
import pytest

from model import rtl

UP, DOWN = 0b00, 0b11
MIXED = (0b01, 0b10)
GEAR, TRACK, CAL = 6, 1, 7


@pytest.fixture(scope="module")
def library():
    return rtl.build()


def state_of(word):
    """Sequencer state and gear from STATUS in a harness word."""
    return (word >> 8) & 15, (word >> 12) & 3


def to_landing(library):
    """Automatic start with an exact fb count and balanced decisions, up to the landing's gear 2.

    Every count is on target, so the search keeps bank 7, every mean is the integral it started from
    and calibration keeps the home code, whose integral is mid-scale.
    """
    logic = rtl.Logic(library)
    logic.reset()
    calibrated = False
    for cycle in range(4000):
        state, gear = state_of(logic.step(MIXED[cycle % 2], 2))
        calibrated = calibrated or state == CAL
        if calibrated and state == GEAR and gear == 1:
            return logic
    raise AssertionError("no landing within 4000 cycles")


def to_gear_three(logic, limit=400):
    for cycle in range(limit):
        if state_of(logic.step(MIXED[cycle % 2], 2)) == (GEAR, 2):
            return logic
    raise AssertionError(f"no gear 3 within {limit} cycles")


def cycles_to_tracking(logic, pattern, limit=600):
    """Feed the pairs in turn with an exact fb count; cycles until STATUS shows tracking, or None."""
    for cycle in range(limit):
        if state_of(logic.step(pattern[cycle % len(pattern)], 2))[0] == TRACK:
            return cycle + 1
    return None


@pytest.mark.parametrize("loaded, expected", [(130, 0x8100), (126, 0x7F00)])
def test_home_landing_averages_its_mean_with_the_home_integral(library, loaded, expected):
    print(f"gear 3: the landing's mean of {loaded}.0 and the home integral of 128.0 give {expected:#06x}")
    logic = to_landing(library)
    logic.write(rtl.ADDR_OVR_INT_HI, loaded)
    logic.write(rtl.ADDR_OVR_INT_LO, 0)
    logic.write(rtl.ADDR_OVR, 0x8000)
    to_gear_three(logic)
    assert logic.read(rtl.ADDR_DAC) == expected


def spread(pair, count):
    """64 pairs holding `pair` count times, evenly spread, the rest mixed: every window of 64 sums alike."""
    places = {round(index * 64 / count) for index in range(count)}
    return [pair if index in places else MIXED[0] for index in range(64)]


@pytest.mark.parametrize("pattern, name", [(spread(UP, 16), "+32"), (spread(DOWN, 16), "-32"), (list(MIXED), "0")])
def test_gear_three_hands_over_after_a_quiet_window(library, pattern, name):
    print(f"gear 3: windows summing to {name} hand over at the first change after the first window")
    logic = to_gear_three(to_landing(library))
    assert 64 <= cycles_to_tracking(logic, pattern) <= 72


@pytest.mark.parametrize("pattern, name", [(spread(UP, 17), "+34"), (spread(DOWN, 17), "-34"),
                                           ([UP, MIXED[0]], "+64")])
def test_gear_three_waits_while_the_windows_are_unbalanced(library, pattern, name):
    print(f"gear 3: windows summing to {name} keep gear 3 until its 511-cycle timer runs out")
    logic = to_gear_three(to_landing(library))
    assert 500 <= cycles_to_tracking(logic, pattern) <= 520


def test_preset_start_in_gear_three_keeps_the_plain_dwell(library):
    print("gear 3: a preset start hands over after 32 cycles, whatever the sums")
    logic = rtl.Logic(library)
    logic.reset()
    logic.preset(1, 3, 128.0, start=1)
    assert 30 <= cycles_to_tracking(logic, [UP, MIXED[0]]) <= 36
