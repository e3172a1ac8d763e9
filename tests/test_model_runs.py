# Model runs with pll_ctrl in the loop
import math

import numpy as np
import pytest

from model import agreement, runs
from model.plant import Plant
from model import tuning as tunings

SETTLING = dict(k_prop=20e6, slope=0.2e9, dac_step=4.7e-3, pole=0.3e6, kick=0.1e-12, band=1, bank=2,
                integral=120.3, gain=2, kick_setting=1, start=0)


def test_noiseless_loop_slews_at_its_kick():
    print("runs: 10 ps step, 0.1 ps kick, tracking from preset codes")
    errors = agreement.phase_errors(**dict(SETTLING, held=0)) * 1e12
    assert errors.size == 100 and errors[0] == pytest.approx(10.0)
    assert errors[0] - errors[20] == pytest.approx(20 * 0.1, rel=0.1)
    doubled = agreement.phase_errors(**dict(SETTLING, kick_setting=2, held=0)) * 1e12
    assert doubled[0] - doubled[20] == pytest.approx(20 * 0.2, rel=0.1)


def test_agreement_refuses_garbled_conditions():
    print("runs: non-finite, out-of-range and missing conditions fail")
    with pytest.raises(ValueError):
        agreement.phase_errors(**dict(SETTLING, k_prop=math.nan))
    with pytest.raises(ValueError):
        agreement.phase_errors(**dict(SETTLING, integral=300.0))
    with pytest.raises(ValueError):
        agreement.phase_errors(**dict(SETTLING, bank=2.5))
    incomplete = dict(SETTLING)
    del incomplete["pole"]
    with pytest.raises(TypeError):
        agreement.phase_errors(**incomplete)


def test_worst_lock_in_either_order():
    print("runs: the longest lock time is kept, and a run without lock is the worst")
    assert runs.worst_lock([3e-6, 12e-6]) == 12e-6
    assert runs.worst_lock([12e-6, 3e-6]) == 12e-6
    assert runs.worst_lock([3e-6, None]) == math.inf
    with pytest.raises(runs.RunError):
        runs.worst_lock([])


def test_channel_offsets_span_one_bank_step():
    print("runs: nine offsets from half a 48 MHz step below the channel to half a step above")
    offsets = runs.channel_offsets(48e6, 9)
    assert len(offsets) == 9
    assert offsets[0] == pytest.approx(-24e6) and offsets[-1] == pytest.approx(24e6)
    assert offsets[4] == pytest.approx(0.0) and offsets[5] == pytest.approx(6e6)
    assert np.all(np.diff(offsets) > 0)


@pytest.mark.parametrize("step, count", [(0.0, 9), (-48e6, 9), (math.nan, 9), ("48e6", 9), (48e6, 1), (48e6, 8.5)])
def test_channel_offsets_refuse_a_garbled_step_or_count(step, count):
    print(f"runs: a sweep of {count!r} points over a {step!r} Hz step fails")
    with pytest.raises(runs.RunError):
        runs.channel_offsets(step, count)


def sweep_run(locked, integral, offset=0.0):
    return runs.SweepRun(rate=1, offset_hz=offset, share=0.0, seed=1, locked=locked, integral=integral)


def test_worst_sweep_in_either_order():
    print("runs: the sweep run that locked last is the worst, and one that never locked is worse")
    early, late = sweep_run(12e-6, 130.0, -1e6), sweep_run(17e-6, 120.0, 1e6)
    assert runs.worst_sweep([early, late]) is late
    assert runs.worst_sweep([late, early]) is late
    never = sweep_run(None, None)
    assert runs.worst_sweep([late, never, early]) is never
    with pytest.raises(runs.RunError):
        runs.worst_sweep([])


def test_furthest_from_mid_in_either_order():
    print("runs: the lock whose integral lies furthest from mid-scale starts the ramps, on either side")
    near, low, high = sweep_run(12e-6, 130.0), sweep_run(13e-6, 90.0), sweep_run(14e-6, 160.0)
    assert runs.furthest_from_mid([near, low]) is low
    assert runs.furthest_from_mid([low, near]) is low
    assert runs.furthest_from_mid([high, low]) is low
    assert runs.furthest_from_mid([near, high]) is high
    assert runs.furthest_from_mid([high, near]) is high
    assert runs.furthest_from_mid([sweep_run(None, None), near]) is near


def test_furthest_from_mid_refuses_a_sweep_without_lock_or_integral():
    print("runs: no locked run, or a locked run without an integral, fails")
    with pytest.raises(runs.RunError):
        runs.furthest_from_mid([sweep_run(None, None)])
    with pytest.raises(runs.RunError):
        runs.furthest_from_mid([sweep_run(12e-6, None)])
    with pytest.raises(runs.RunError):
        runs.furthest_from_mid([sweep_run(12e-6, math.nan)])


def test_ramp_without_drift_never_moves_the_bank():
    print("runs: a temperature ramp with no drift, 0.2 ms each way")
    table = tuple(float(value) for value in np.linspace(0.3, 1.5, 256))
    law = tunings.Tuning(bands={band: tunings.Band(bank=3, unit=0.03 / channel ** 2, temperatures=[27.0],
                                                   polynomials=[[100e6, channel - 90e6]], k_prop=20e6,
                                                   v_prop_rest=0.9)
                                for band, channel in ((0, 3.125e9), (1, 3.75e9))})
    params = runs.MeasuredParameters(dac_low_v=0.3, dac_high_v=1.5, k_prop_hz_per_v=20e6, kick_s=0.1e-12,
                                     dac_table=table)
    result = runs.temperature_ramps(params, law, seed=1, ramp_time=0.2e-3)
    assert result.bank_steps == 0 and result.slips == 0 and result.lock_losses == 0


def test_plant_finds_codes_between_the_entries_of_a_measured_dac_table():
    print("runs: a measured DAC table read between codes, and the plant's code for a frequency through it")
    table = tuple(float(value) for value in np.linspace(0.3, 1.5, 256) ** 1.1)
    params = runs.MeasuredParameters(dac_low_v=0.3, dac_high_v=1.5, dac_table=table)
    assert params.dac_volts(10) == table[10]
    assert params.dac_volts(10.25) == pytest.approx(0.75 * table[10] + 0.25 * table[11], rel=1e-12)
    assert params.dac_volts(255.0) == pytest.approx(table[255], rel=1e-12)

    def law(band, bank, v_int, v_prop, temperature):
        return 3.7e9 + 100e6 * (v_int - 0.9) - 50e6 * bank

    plant = Plant(params, tuning=law)
    target = law(1, 2, params.dac_volts(10.25), 0.9, 27.0)
    assert plant.code_for(1, 2, target) == pytest.approx(10.25, abs=1e-6)
    # one bank code lower is 50 MHz higher, so the same frequency needs 0.5 V more of v_int
    here = plant.code_for(1, 2, 3.6e9)
    there = plant.code_for(1, 3, 3.6e9)
    assert params.dac_volts(there) - params.dac_volts(here) == pytest.approx(0.5, rel=1e-6)
    assert plant.code_for(1, 2, 4.5e9) is None


def test_forced_step_refuses_a_direction_that_is_neither_way():
    print("runs: a forced step is 1 or -1")
    with pytest.raises(runs.RunError):
        runs.forced_step(runs.MeasuredParameters(), None, 1, 27.0, 0)


class ScriptedLogic:
    """Harness words from a script: lock low over `unlocked` cycles, bank 3 until `step`, then 4."""

    def __init__(self, unlocked, step):
        self.unlocked, self.step_at, self.cycle = unlocked, step, 0

    def word(self, cycle):
        locked = 0 if cycle in self.unlocked else 1
        bank = 3 if cycle < self.step_at else 4
        code = 20 if cycle < self.step_at - 1 else 70
        return locked << 18 | code << 22 | bank << 31 | 1 << 34

    def step(self, dec_pair, edges):
        self.cycle += 1
        return self.word(self.cycle)

    def read(self, address):
        return 0


class QuietPlant:
    period = 6.4e-9
    slips = 0
    errors_s = (1e-12, -2e-12)

    def step_word(self, word):
        return 0b01, 2

    def code_for(self, band, bank, frequency):
        return 66.0


class OffsetLaw:
    offset = 0.0

    def __call__(self, band, bank, v_int, v_prop, temperature):
        return 3.75e9 + 1e8 * v_int + self.offset


@pytest.mark.parametrize("unlocked, first, losses", [(range(10, 20), 1, 1), ((), 1, 0), ((5, 30), 1, 2),
                                                     ((), 0, 1)])
def test_forced_step_times_its_ramp_and_counts_losses_on_the_way(monkeypatch, unlocked, first, losses):
    print(f"runs: a scripted bank step on cycle 100, lock low over {list(unlocked)}, locked at the start {first}")
    logic = ScriptedLogic(set(unlocked), 100)
    start = logic.word(0) & ~(1 << 18) | first << 18
    monkeypatch.setattr(runs, "lock_time", lambda *args: (1e-6, logic, QuietPlant()))
    monkeypatch.setattr(runs, "settle_in_lock", lambda *args: start)
    law = OffsetLaw()
    step = runs.forced_step(runs.MeasuredParameters(), law, 1, 27.0, 1, window=10)
    assert step.ramp_s == pytest.approx(100 * runs.LOGIC_PERIOD)
    assert step.lock_losses == losses
    assert (step.bank_before, step.bank_after, step.code) == (3, 4, 20)
    assert step.needed == pytest.approx(46.0)
    assert step.hit == pytest.approx(2e-12)
    assert law.offset == 0.0


def test_forced_step_fails_when_the_ramp_never_reaches_a_trigger(monkeypatch):
    print("runs: no bank step within the ramp's limit is an error")
    monkeypatch.setattr(runs, "lock_time", lambda *args: (1e-6, ScriptedLogic(set(), 10 ** 9), QuietPlant()))
    monkeypatch.setattr(runs, "settle_in_lock", lambda *args: ScriptedLogic(set(), 10 ** 9).word(0))
    with pytest.raises(runs.RunError):
        runs.forced_step(runs.MeasuredParameters(), OffsetLaw(), 1, 27.0, -1, limit=200 * runs.LOGIC_PERIOD)
