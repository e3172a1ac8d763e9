# Time-domain runs of the model with pll_ctrl in the loop
import collections
import dataclasses
import math

import numpy as np

from model import rtl
from model.plant import Plant, PlantParameters

LOGIC_PERIOD = 2 / 156.25e6
LOCK_WINDOW = 64
RAMP_TIME = 20e-3
COLD, HOT = -40.0, 125.0
# The forced step's offset ramp stays well below the 9 to 11 GHz/s that the tracking integral
# reaches at GAIN 1 with every decision alike, so that the loop holds lock on the way to a trigger.
FORCED_RAMP_HZ_PER_S = 4e9
FORCED_RAMP_LIMIT_S = 60e-3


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
    run = lock_and_hold(params, tuning, rate, seed, temperature, 0, limit)
    return run.locked, run.logic, run.plant


@dataclasses.dataclass
class LockedRun:
    locked: float
    logic: rtl.Logic
    plant: Plant
    # dec_pair of each cycle in lock, from the cycle at which lock asserted on
    pairs: list
    # cycles from the lock cycle to the first cycle without lock in the hold (None: held throughout)
    lost: int


def lock_and_hold(params, tuning, rate, seed, temperature, hold, limit=40e-6, record=None):
    """Lock from reset as lock_time does, then run on for hold cycles, keeping the decisions while lock holds.

    record, when given, is called with (word, plant) after every logic cycle of both parts.
    """
    logic = rtl.Logic()
    plant = Plant(params, tuning=tuning, seed=seed, temperature=temperature)
    enable(logic, rate)
    word = logic.word
    for cycle in range(int(limit / LOGIC_PERIOD)):
        dec_pair, edges = plant.step_word(word)
        word = logic.step(dec_pair, edges)
        if record is not None:
            record(word, plant)
        if (word >> 18) & 1:
            locked = (cycle + 1) * LOGIC_PERIOD
            break
    else:
        return LockedRun(None, logic, plant, [], None)

    # hold in lock
    pairs = [dec_pair]
    lost = None
    for cycle in range(1, hold + 1):
        dec_pair, edges = plant.step_word(word)
        word = logic.step(dec_pair, edges)
        if record is not None:
            record(word, plant)
        if lost is None and not (word >> 18) & 1:
            lost = cycle
        if lost is None:
            pairs.append(dec_pair)
    return LockedRun(locked, logic, plant, pairs, lost)


def decision_sums(pairs, window=LOCK_WINDOW):
    """Sums of 256 decisions (+1 for a 0, -1 for a 1) over two successive lock windows, at every window end.

    pairs holds one dec_pair a logic cycle, from the cycle at which lock asserted on. The detector
    takes each pair one edge late, so the window judged on the lock cycle ends with the pair of the
    cycle before, and the next window starts with the lock cycle's own pair: the first sum covers
    pairs[0:2 * window] and each later one starts `window` cycles on. An incomplete window gives no sum.
    """
    values = []
    for pair in pairs:
        if isinstance(pair, bool) or not isinstance(pair, (int, np.integer)) or not 0 <= pair <= 3:
            raise RunError(f"decision pair {pair!r} is not a two-bit code")
        values.append(2 - 2 * bin(int(pair)).count("1"))
    windows = [sum(values[start:start + window]) for start in range(0, len(values) - window + 1, window)]
    return [first + second for first, second in zip(windows, windows[1:])]


def sum_figures(sums):
    """Rms and largest magnitude of decision sums; no sum at all is an error, never a zero."""
    if not len(sums):
        raise RunError("no decision sum in lock")
    return math.sqrt(sum(value * value for value in sums) / len(sums)), max(abs(value) for value in sums)


def refusals(sums_by_run, limit):
    """How often the lock test would refuse runs in lock: (sums outside +-limit, all sums, longest run of them).

    sums_by_run holds the decision sums of each run, one at every window end. The longest run counts
    successive refused window ends within one run. A run list without any sum, a limit that is not a
    positive whole number or a sum that is not a whole number is an error.
    """
    if isinstance(limit, bool) or not isinstance(limit, (int, np.integer)) or limit <= 0:
        raise RunError(f"lock sum limit {limit!r} is not a positive whole number")
    outside = total = longest = 0
    for sums in sums_by_run:
        streak = 0
        for value in sums:
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise RunError(f"decision sum {value!r} is not a whole number")
            total += 1
            streak = streak + 1 if abs(value) > limit else 0
            outside += streak > 0
            longest = max(longest, streak)
    if not total:
        raise RunError("no decision sum to judge against the lock limit")
    return outside, total, longest


def wrap_phase(error_s, period_s):
    """Phase error wrapped to within half a period either side of zero."""
    return error_s - period_s * math.floor(error_s / period_s + 0.5)


def sequencer_step(status, lock):
    """Start-up step from the STATUS register and the lock output."""
    state = rtl.STATES.get((status >> 8) & 15)
    gear = (status >> 12) & 3
    if state in ("settle", "alive", "band"):
        return "oscillator"
    if state == "gear":
        return "gear_3" if gear == 2 else "gears_1_2"
    if state == "track":
        return "locked" if lock else "tracking"
    names = {"bank": "bank_search", "cal": "calibration", "idle": "idle", "fail": "failed"}
    if state not in names:
        raise RunError(f"STATUS 0x{status:04x} holds no sequencer state")
    return names[state]


class Trace:
    """One row a logic cycle of a run from reset, kept until `after` cycles past the lock cycle."""

    COLUMNS = ("time_s", "frequency_error_hz", "phase_error_s", "band", "bank", "dac", "kick", "bypass", "lock",
               "step")

    def __init__(self, channel_hz, after):
        self.channel_hz = channel_hz
        self.after = after
        self.samples = []
        self.lock_row = None

    def __call__(self, word, plant):
        # keep one cycle more, whose rdata gives the state of the last row
        if self.lock_row is not None and len(self.samples) > self.lock_row + self.after + 1:
            return
        if self.lock_row is None and (word >> 18) & 1:
            self.lock_row = len(self.samples)
        self.samples.append((plant.time_s, plant.frequency_hz - self.channel_hz,
                             wrap_phase(plant.errors_s[1], plant.period), word))

    def rows(self):
        """Table rows; the state of a row comes from the next cycle's rdata, which lags the outputs by one edge."""
        end = len(self.samples) if self.lock_row is None else min(len(self.samples), self.lock_row + self.after + 1)
        rows = []
        for index in range(end):
            time_s, frequency, phase, word = self.samples[index]
            status = self.samples[min(index + 1, len(self.samples) - 1)][3] & 0xFFFF
            outputs = rtl.decode(word)
            rows.append((time_s, frequency, phase, outputs.band, outputs.bank, outputs.dac, outputs.kick,
                         outputs.dac_bypass, outputs.lock, sequencer_step(status, outputs.lock)))
        return rows

    def write(self, path, title):
        """Write the rows as a table of whitespace-separated columns under a comment title."""
        rows = self.rows()
        if not rows:
            raise RunError("the trace holds no cycle")
        with open(path, "w") as handle:
            handle.write(f"# {title}\n")
            handle.write(" ".join(self.COLUMNS) + "\n")
            for row in rows:
                numbers = f"{row[0]:.5e} {row[1]:.6e} {row[2]:.5e}"
                handle.write(" ".join([numbers] + [str(value) for value in row[3:]]) + "\n")
        return len(rows)


def read_in_loop(logic, plant, address):
    """A register read with the plant stepped through it, so that the loop stays closed."""
    logic.select(address)
    word = settle_in_lock(logic, plant, 2)
    logic.select(rtl.ADDR_STATUS)
    return word & 0xFFFF


def worst_lock(times):
    """Longest of several lock times in seconds; a run that never locked (None) is the worst."""
    if not times:
        raise RunError("no lock-time run to judge")
    return max(math.inf if value is None else value for value in times)


def channel_offsets(step_hz, count=9):
    """Oscillator offsets evenly spaced from half a bank step below its channel to half a step above."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise RunError(f"an offset sweep needs at least two points, not {count!r}")
    if not isinstance(step_hz, (int, float)) or not math.isfinite(step_hz) or step_hz <= 0:
        raise RunError(f"bank step {step_hz!r} Hz is not a positive number")
    return [step_hz * (index / (count - 1) - 0.5) for index in range(count)]


@dataclasses.dataclass
class SweepRun:
    rate: int
    offset_hz: float
    # offset as a share of the bank step at the channel
    share: float
    seed: int
    # seconds from reset to lock (None: no lock)
    locked: float
    # integral code with fraction at the end of the run (None: no lock)
    integral: float
    run: LockedRun = None


def worst_sweep(sweep):
    """The sweep run that locked last; a run that never locked is the worst, and the first of equals is kept."""
    if not sweep:
        raise RunError("no sweep run to judge")
    return max(sweep, key=lambda item: math.inf if item.locked is None else item.locked)


def furthest_from_mid(sweep, mid=127.5):
    """The locked sweep run whose integral lies furthest from mid-scale; the first of equals is kept."""
    locked = [item for item in sweep if item.locked is not None]
    if not locked:
        raise RunError("no sweep run locked, so none can start the ramps")
    for item in locked:
        if not isinstance(item.integral, (int, float)) or not math.isfinite(item.integral):
            raise RunError(f"sweep run at {item.offset_hz:+.0f} Hz has no integral code ({item.integral!r})")
    return max(locked, key=lambda item: abs(item.integral - mid))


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


def temperature_ramps(params, tuning, seed, ramp_time=RAMP_TIME, cold=COLD, hot=HOT, start=None):
    """Ramp from the cold end to the hot end and back, each in ramp_time.

    Without start the loop locks at the cold end at 15 Gb/s. start, a LockedRun, hands over a loop
    already locked at its plant's temperature, which is first taken to the cold end at the ramps'
    rate; the figures count from the hand-over.
    """
    # a loop that has not locked, or lost lock again, starts the ramps with one loss counted
    if start is None:
        locked, logic, plant = lock_time(params, tuning, 1, seed, cold)
    else:
        locked, logic, plant = start.locked, start.logic, start.plant
    word = settle_in_lock(logic, plant, 2000)
    cycles = int(round(ramp_time / LOGIC_PERIOD))
    rate = (hot - cold) / cycles
    lead = int(round(abs(plant.temperature - cold) / rate))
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
    for temperature, direction, length in ((plant.temperature, -1, lead), (cold, 1, cycles), (hot, -1, cycles)):
        for _ in range(length):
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
    # differences added at the low and high triggers (TRIGGER_LOW, TRIGGER_HIGH)
    applied: tuple
    # time from the start of the offset ramp to the bank step
    ramp_s: float
    # losses of lock on the way to the trigger
    lock_losses: int


def forced_step(params, tuning, seed, temperature, direction, rate_hz_per_s=FORCED_RAMP_HZ_PER_S,
                limit=FORCED_RAMP_LIMIT_S, window=4000):
    """Phase hit and cycle slips of a bank step that the drift tracker makes in lock.

    A frequency offset is ramped slower than the integral path can follow, so that the
    integral walks to a trigger while the loop holds lock: a rising offset (direction 1)
    lowers the integral to the low trigger, where the bank steps up, and a falling one
    (direction -1) raises it to the high trigger, where the bank steps down. The hit is the
    largest phase error from the step on over window cycles, and the slips are counted over
    the same cycles. The result also gives the DAC code at the step, the integral difference
    that the law needs there, the stored differences (STEP_UP, STEP_DOWN) and those scaled to the
    triggers (TRIGGER_LOW, TRIGGER_HIGH) read afterwards, the time that the ramp took to reach the trigger and the losses of lock on the way, which the
    caller must see as zero for the step to count as one made in lock.
    """
    if direction not in (1, -1):
        raise RunError(f"direction {direction} is neither 1 nor -1")
    locked, logic, plant = lock_time(params, tuning, 1, seed, temperature)
    if locked is None:
        raise RunError("no lock before the forced step")
    word = settle_in_lock(logic, plant, 2000)
    bank = (word >> 31) & 7
    start_offset = tuning.offset
    was_locked = (word >> 18) & 1
    losses = 0 if was_locked else 1
    try:
        codes = collections.deque([(word >> 22) & 0xFF], maxlen=4)
        for cycle in range(int(limit / LOGIC_PERIOD)):
            tuning.offset += direction * rate_hz_per_s * LOGIC_PERIOD
            dec_pair, edges = plant.step_word(word)
            word = logic.step(dec_pair, edges)
            codes.append((word >> 22) & 0xFF)
            if (word >> 31) & 7 != bank:
                break
            locked = (word >> 18) & 1
            if was_locked and not locked:
                losses += 1
            was_locked = locked
        else:
            raise RunError(f"no bank step within {limit * 1e3:.0f} ms of offset ramp")
        ramp_s = (cycle + 1) * LOGIC_PERIOD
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
        applied = (rtl.signed16(logic.read(rtl.ADDR_TRIGGER_LOW)) / 256.0,
                   rtl.signed16(logic.read(rtl.ADDR_TRIGGER_HIGH)) / 256.0)
        needed = math.nan if landing is None else landing - code
        return ForcedStep(peak, slips, bank, after, code, needed, stored, applied, ramp_s, losses)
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
