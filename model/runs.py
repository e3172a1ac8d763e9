# Time-domain runs of the model with pll_ctrl in the loop
import collections
import dataclasses
import math

from model import rtl
from model.plant import Plant, PlantParameters

LOGIC_PERIOD = 2 / 156.25e6
RAMP_TIME = 20e-3
COLD, HOT = -40.0, 125.0


class RunError(RuntimeError):
    """A model run that could not give its figure."""


@dataclasses.dataclass
class MeasuredParameters(PlantParameters):
    """Plant figures with the DAC transfer measured code by code."""

    dac_table: tuple = ()

    def dac_volts(self, code):
        """DAC output at a code, read straight from the table at whole codes and between its entries otherwise."""
        if not self.dac_table:
            return super().dac_volts(code)
        try:
            return self.dac_table[code]
        except TypeError:
            low = min(int(math.floor(code)), len(self.dac_table) - 2)
            return self.dac_table[low] + (code - low) * (self.dac_table[low + 1] - self.dac_table[low])


def enable(logic, rate):
    """Start the sequencer from reset in automatic mode at a rate."""
    logic.reset()
    logic.write(rtl.ADDR_CTRL, 0x1 | (rate & 1) << 1)


def lock_time(params, tuning, rate, seed, temperature, limit=40e-6):
    """Reset to lock in seconds, band search included; None when it does not lock within limit."""
    logic = rtl.Logic()
    plant = Plant(params, tuning=tuning, seed=seed, temperature=temperature)
    enable(logic, rate)
    word = logic.word
    for cycle in range(int(limit / LOGIC_PERIOD)):
        dec_pair, edges = plant.step_word(word)
        word = logic.step(dec_pair, edges)
        if (word >> 18) & 1:
            return (cycle + 1) * LOGIC_PERIOD, logic, plant
    return None, logic, plant


def worst_lock(times):
    """Longest of several lock times in seconds; a run that never locked (None) is the worst."""
    if not times:
        raise RunError("no lock-time run to judge")
    return max(math.inf if value is None else value for value in times)


def settle_in_lock(logic, plant, cycles):
    word = logic.word
    for _ in range(cycles):
        dec_pair, edges = plant.step_word(word)
        word = logic.step(dec_pair, edges)
    return word


@dataclasses.dataclass
class RampResult:
    slips: int
    lock_losses: int
    peak_error: float
    bank_steps: int
    codes: tuple


def temperature_ramps(params, tuning, seed, ramp_time=RAMP_TIME, cold=COLD, hot=HOT):
    """Lock at the cold end, then ramp to the hot end and back, each in ramp_time."""
    # a loop that has not locked, or lost lock again, starts the ramps with one loss counted
    locked, logic, plant = lock_time(params, tuning, 1, seed, cold)
    word = settle_in_lock(logic, plant, 2000)
    cycles = int(round(ramp_time / LOGIC_PERIOD))
    rate = (hot - cold) / cycles
    step_word = plant.step_word
    step_logic = logic.step
    slips_before = plant.slips
    # acquisition slips whole cycles before lock, so errors count from the cycle held at lock
    offset = slips_before * plant.period
    bank = (word >> 31) & 7
    was_locked = bool((word >> 18) & 1)
    losses = 0 if locked is not None and was_locked else 1
    bank_steps = 0
    peak = 0.0
    low_code, high_code = 255, 0
    for direction in (1, -1):
        temperature = cold if direction == 1 else hot
        for _ in range(cycles):
            temperature += direction * rate
            plant.temperature = temperature
            dec_pair, edges = step_word(word)
            word = step_logic(dec_pair, edges)
            first, second = plant.errors_s
            first, second = abs(first + offset), abs(second + offset)
            if first > peak or second > peak:
                peak = max(first, second)
            locked = (word >> 18) & 1
            if was_locked and not locked:
                losses += 1
            was_locked = locked
            if (word >> 31) & 7 != bank:
                bank_steps += 1
                bank = (word >> 31) & 7
            code = (word >> 22) & 0xFF
            if code < low_code:
                low_code = code
            if code > high_code:
                high_code = code
    return RampResult(slips=abs(plant.slips - slips_before), lock_losses=losses, peak_error=peak,
                      bank_steps=bank_steps, codes=(low_code, high_code))


@dataclasses.dataclass
class ForcedStep:
    hit: float
    slips: int
    bank_before: int
    bank_after: int
    code: int
    needed: float
    stored: tuple


def forced_step(params, tuning, seed, temperature, direction, rate_hz_per_s=12e9, limit=20e-3, window=4000):
    """Phase hit and cycle slips of a bank step that the drift tracker makes in lock.

    A frequency offset is ramped slower than the integral path can follow, so that the
    integral walks to a trigger while the loop holds lock: a rising offset (direction 1)
    lowers the integral to the low trigger, where the bank steps up, and a falling one
    (direction -1) raises it to the high trigger, where the bank steps down. The hit is the
    largest phase error from the step on over window cycles, and the slips are counted over
    the same cycles. The result also gives the DAC code at the step, the integral difference
    that the law needs there, and the stored differences (STEP_UP, STEP_DOWN) read afterwards.
    """
    if direction not in (1, -1):
        raise RunError(f"direction {direction} is neither 1 nor -1")
    locked, logic, plant = lock_time(params, tuning, 1, seed, temperature)
    if locked is None:
        raise RunError("no lock before the forced step")
    word = settle_in_lock(logic, plant, 2000)
    bank = (word >> 31) & 7
    start_offset = tuning.offset
    try:
        codes = collections.deque([(word >> 22) & 0xFF], maxlen=4)
        for cycle in range(int(limit / LOGIC_PERIOD)):
            tuning.offset += direction * rate_hz_per_s * LOGIC_PERIOD
            dec_pair, edges = plant.step_word(word)
            word = logic.step(dec_pair, edges)
            codes.append((word >> 22) & 0xFF)
            if (word >> 31) & 7 != bank:
                break
        else:
            raise RunError(f"no bank step within {limit * 1e3:.0f} ms of offset ramp")
        after = (word >> 31) & 7
        # the DAC code may change a cycle before the bank, so the code at the step is the one before the largest jump
        pairs = list(zip(codes, list(codes)[1:]))
        code = max(pairs, key=lambda pair: abs(pair[1] - pair[0]))[0]
        frequency = tuning((word >> 34) & 1, bank, params.dac_volts(code), params.v_prop_rest, temperature)
        landing = plant.code_for((word >> 34) & 1, after, frequency)
        before = plant.slips
        offset = before * plant.period
        peak = max(abs(value + offset) for value in plant.errors_s)
        for _ in range(window):
            dec_pair, edges = plant.step_word(word)
            word = logic.step(dec_pair, edges)
            peak = max(peak, abs(plant.errors_s[0] + offset), abs(plant.errors_s[1] + offset))
        slips = plant.slips - before
        stored = (rtl.signed16(logic.read(rtl.ADDR_STEP_UP)) / 256.0,
                  rtl.signed16(logic.read(rtl.ADDR_STEP_DOWN)) / 256.0)
        needed = math.nan if landing is None else landing - code
        return ForcedStep(peak, slips, bank, after, code, needed, stored)
    finally:
        tuning.offset = start_offset


def tail_error(params, tuning, preset, amplitude, temperature, cycles=4000, hold=1000):
    """Largest phase error over the last `hold` cycles after a phase step, or None after a cycle slip."""
    logic = rtl.Logic()
    logic.reset()
    logic.preset(**preset)
    whole = int(preset["integral"])
    share = preset["integral"] - whole
    volts = (1 - share) * params.dac_volts(whole) + share * params.dac_volts(min(whole + 1, 255))
    plant = Plant(params, tuning=tuning, seed=1, temperature=temperature, phase_s=amplitude, integral_v=volts)
    word = logic.word
    worst = 0.0
    for cycle in range(cycles):
        dec_pair, edges = plant.step_word(word)
        word = logic.step(dec_pair, edges)
        if plant.slips:
            return None
        if cycle >= cycles - hold:
            worst = max(worst, abs(plant.errors_s[0]), abs(plant.errors_s[1]))
    return worst


def critical_phase(params, tuning, preset, temperature, low=1e-12, high=2e-9, resolution=0.02):
    """Largest phase step from which the noiseless tracking loop comes back, by bisection on a log scale.

    Coming back means no cycle slip and a final limit cycle no larger than twice that after a step
    of `low` plus 1 ps. Returns 0 when even `low` fails and `high` when nothing up to it fails.
    """
    quiet = dataclasses.replace(params, detector_noise_s=0.0, oscillator_walk_s=0.0)
    base = tail_error(quiet, tuning, preset, low, temperature)
    if base is None:
        return 0.0
    bound = 2 * base + 1e-12

    def recovers(amplitude):
        tail = tail_error(quiet, tuning, preset, amplitude, temperature)
        return tail is not None and tail <= bound

    if recovers(high):
        return high
    while high / low > 1 + resolution:
        middle = math.sqrt(low * high)
        if recovers(middle):
            low = middle
        else:
            high = middle
    return low
