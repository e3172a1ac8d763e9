# Readers of the logic bench's traces
import re

LOGIC_PERIOD_S = 12.8e-9

# harness word fields (model.rtl)
LOCK_BIT = 18
LOL_BIT = 17
CAL_FAIL_BIT = 16
MODE_BIT = 30
BANK_SHIFT = 31
BAND_BIT = 34

# STATUS in the low half of the word
STATE_SHIFT = 8
STATUS_BANK_SHIFT = 5
STATE_GEAR = 6
STEP_FLAG_BIT = 14

# drift triggers, whole DAC codes
TRIGGER_LOW = 16
TRIGGER_HIGH = 239


def flag(word, bit):
    return (word >> bit) & 1


def first_cycle(words, bit, start=0):
    """Index of the first word at or after start with the bit set, or None."""
    for index in range(start, len(words)):
        if (words[index] >> bit) & 1:
            return index
    return None


def lock_time_s(words, start=0):
    """Time from cycle start to the first lock, or None when lock never asserts."""
    index = first_cycle(words, LOCK_BIT, start)
    return None if index is None else (index - start + 1) * LOGIC_PERIOD_S


def worst_time(times):
    """Largest of several times, with None (never) worst of all; an empty list has no worst."""
    if not times:
        raise ValueError("no times to compare")
    if any(time is None for time in times):
        return None
    return max(times)


def stays_set(words, bit, start, stop=None):
    """True when the bit is set on every word from start up to stop."""
    window = words[start:stop]
    if not window:
        raise ValueError("empty window")
    return all((word >> bit) & 1 for word in window)


def never_set(words, bit, start=0, stop=None):
    window = words[start:stop]
    if not window:
        raise ValueError("empty window")
    return not any((word >> bit) & 1 for word in window)


def bank_of(word):
    return (word >> BANK_SHIFT) & 7


def bank_changes(words, start=0):
    """(index, old bank, new bank) for every bank change after start."""
    changes = []
    for index in range(max(start, 1), len(words)):
        old, new = bank_of(words[index - 1]), bank_of(words[index])
        if old != new:
            changes.append((index, old, new))
    return changes


def search_bank(words):
    """Bank code held when the sequencer first enters the gears, from STATUS in the low half of each word."""
    for word in words:
        if (word >> STATE_SHIFT) & 15 == STATE_GEAR:
            return (word >> STATUS_BANK_SHIFT) & 7
    return None


def largest_jump(reads):
    """The consecutive difference of largest size in a series of register reads, with its index."""
    if len(reads) < 2:
        raise ValueError("need two reads for a jump")
    best = (0, 1)
    for index in range(1, len(reads)):
        jump = reads[index] - reads[index - 1]
        if abs(jump) > abs(best[0]):
            best = (jump, index)
    return best


def figure(text, name):
    """The one value printed as 'name = number' in a tool's output."""
    found = re.findall(rf"^{re.escape(name)} = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one line '{name} = number', found {len(found)}")
    return float(found[0])


def trigger_difference(step_up, step_down, integral, direction):
    """Integral difference that a drift step adds at its trigger, in codes, from the stored differences.

    step_up and step_down are STEP_UP and STEP_DOWN in codes and integral the kept code's integral.
    A step up adds the span below the kept code, a step down subtracts the span above it, each moved
    by the spans' difference times the distance from the span's far end to the trigger over their
    sum, and by at most a quarter of the span.
    """
    below, above = -step_down, step_up
    if not (below > 0 and above > 0):
        raise ValueError(f"stored differences {step_up:+.3f} and {step_down:+.3f} do not straddle the kept code")
    if direction not in ("up", "down"):
        raise ValueError(f"direction {direction!r} is neither up nor down")
    ratio = (above - below) / (above + below)
    if direction == "up":
        move = ratio * (TRIGGER_LOW - (integral + step_down))
        return below + max(-below / 4, min(below / 4, move))
    move = ratio * (TRIGGER_HIGH - (integral + step_up))
    return -(above + max(-above / 4, min(above / 4, move)))
