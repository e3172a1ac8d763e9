# Model run on the settling run's conditions
import math

import numpy as np

from model import rtl
from model.plant import Plant, PlantParameters

RATES = {1: (24, 3.75e9), 0: (20, 3.125e9)}
# The bench's logic wrapper holds pll_ctrl's preset state, DAC code included, until the reset
# synchroniser lets go two logic clocks after the first reference edge. The modulator then
# starts from a zero error, so its first code is the whole code as well.
HELD_CYCLES = 3


def check(name, value, low=None, high=None, nonzero=False):
    if value is None or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if low is not None and value < low or high is not None and value > high:
        raise ValueError(f"{name} = {value!r} is outside {low} to {high}")
    if nonzero and value == 0:
        raise ValueError(f"{name} must not be zero")


class LinearTuning:
    """Oscillator linear about the lock point: the preset's integral gives the channel exactly."""

    def __init__(self, f_lock, v_lock, slope, k_prop, v_prop_rest):
        self.f_lock = f_lock
        self.v_lock = v_lock
        self.slope = slope
        self.k_prop = k_prop
        self.v_prop_rest = v_prop_rest

    def __call__(self, band, bank, v_int, v_prop, temperature):
        return self.f_lock + self.slope * (v_int - self.v_lock) + self.k_prop * (v_prop - self.v_prop_rest)


def packets(kick, kick_shares):
    """Phase a decision moves in each reference cycle from its own on, for kick settings 0 to 3.

    A setting measured in the run keeps its own shares. One that wasn't is scaled from a
    measured one by the ratio of the settings, and without shares the whole kick falls in
    the cycle after the decision.
    """
    measured = {}
    for setting, shares in (kick_shares or {}).items():
        if setting not in (1, 2, 3) or not shares:
            raise ValueError(f"kick shares need a setting of 1 to 3 and one share or more, got {setting!r}")
        for share in shares:
            check(f"kick share at setting {setting}", share, low=-10e-12, high=10e-12)
        if not 0 < sum(shares) <= 10e-12:
            raise ValueError(f"the kick shares at setting {setting} add up to {sum(shares)!r} s")
        measured[setting] = tuple(float(share) for share in shares)
    table = {0: (0.0,)}
    for setting in (1, 2, 3):
        if setting in measured:
            table[setting] = measured[setting]
        elif measured:
            nearest = min(measured, key=lambda known: abs(known - setting))
            table[setting] = tuple(share * setting / nearest for share in measured[nearest])
        else:
            table[setting] = (setting * kick,)
    return table


def phase_errors(k_prop, slope, dac_step, pole, kick, band, bank, integral, gain, kick_setting, start,
                 step=10e-12, decisions=100, rate=1, kick_after=None, kick_shares=None, held=HELD_CYCLES,
                 dac_offset=0.0, start_offset=0.0, tail_ratio=0.0):
    """Phase error (s, fb late positive) at each of `decisions` reference edges after a phase step.

    The oscillator is linear about the preset's lock point with the measured slope and K_prop,
    the DAC steps dac_step volts a code into a pole at `pole`, one decision at kick setting 1
    moves the phase by `kick`, and pll_ctrl starts from the preset codes, in the last acquisition
    gear (start 1) or in tracking (start 0). kick_shares ({setting: seconds in each reference
    cycle from the decision on}) gives the packets' measured spread, and tail_ratio the share of the
    last listed share that the leak carries into each later cycle. The DAC sends the preset's
    whole code for the first `held` logic cycles. dac_offset is the DAC's filtered mean under the
    modulator less its table value at the preset code, and start_offset v_int's start less that
    table value (both volts; the tuning puts the channel on the table value). kick_after =
    (seconds, setting) writes GAIN later.
    """
    check("k_prop", k_prop, nonzero=True)
    check("slope", slope, nonzero=True)
    check("dac_step", dac_step, low=1e-6, high=0.1)
    check("pole", pole, low=1e3, high=1e9)
    check("kick", kick, low=1e-15, high=10e-12)
    check("integral", integral, low=0, high=255.999)
    check("step", step, low=-1e-9, high=1e-9)
    check("dac_offset", dac_offset, low=-0.05, high=0.05)
    check("start_offset", start_offset, low=-0.05, high=0.05)
    check("tail_ratio", tail_ratio, low=0.0, high=0.95)
    for name, value, high in (("band", band, 1), ("bank", bank, 7), ("gain", gain, 4095),
                              ("kick_setting", kick_setting, 3), ("start", start, 1), ("rate", rate, 1),
                              ("held", held, 64)):
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= high:
            raise ValueError(f"{name} must be an integer from 0 to {high}, got {value!r}")
    if not isinstance(decisions, (int, np.integer)) or decisions < 1:
        raise ValueError(f"decisions must be a positive integer, got {decisions!r}")

    # plant linear about the preset, the table value of the preset code tuned to the channel
    ratio, f_vco = RATES[rate]
    whole = math.floor(integral)
    params = PlantParameters(dac_low_v=1.0 - whole * dac_step, dac_high_v=1.0 + (255 - whole) * dac_step,
                             dac_pole_hz=pole, k_prop_hz_per_v=abs(k_prop), kick_s=kick,
                             kick_packets=packets(kick, kick_shares), kick_tail_ratio=tail_ratio)
    # The plant's DAC is linear, so its mean sits on the table and the offsets move the channel instead.
    v_table = params.dac_volts(integral)
    tuning = LinearTuning(f_vco, v_table - dac_offset, slope, abs(k_prop), params.v_prop_rest)
    plant = Plant(params, tuning=tuning, seed=1, phase_s=step, integral_v=v_table + start_offset - dac_offset)

    # logic from the preset codes
    logic = rtl.Logic()
    logic.reset()
    word = logic.preset(band, bank, integral, gain=gain, kick=kick_setting, rate=rate, start=start)
    errors = [step]

    # whole code while the logic is held
    outputs = rtl.decode(word)
    for _ in range(held):
        plant.step(outputs.band, outputs.bank, outputs.mode, whole, outputs.dac_bypass, outputs.kick)
        errors.extend(plant.errors_s)

    # closed loop
    written = kick_after is None
    while len(errors) < decisions:
        dec_pair, edges = plant.step_word(word)
        if not written and plant.time_s >= kick_after[0]:
            word = logic.write(rtl.ADDR_GAIN, (gain & 0xFFF) | (kick_after[1] & 3) << 12, dec_pair, edges)
            written = True
        else:
            word = logic.step(dec_pair, edges)
        errors.extend(plant.errors_s)
    return np.array(errors[:decisions])
