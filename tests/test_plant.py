# Tests of the phase-domain plant
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.plant import Plant, PlantParameters  # noqa: E402

CHANNEL = 20 * 156.25e6


def fixed_tuning(params, offset_hz=0.0):
    """Oscillator on the channel plus offset, moved only by v_prop."""
    def tuning(band, bank, v_int, v_prop, temperature):
        return CHANNEL + offset_hz + params.k_prop_hz_per_v * (v_prop - params.v_prop_rest)
    return tuning


def test_code_for_inverts_the_tuning_law():
    print("plant: code for inverts the tuning law")
    params = PlantParameters()
    plant = Plant(params)
    code = plant.code_for(0, 3, CHANNEL)
    frequency = plant.tuning(0, 3, params.dac_volts(code), params.v_prop_rest, 27.0)
    assert frequency == pytest.approx(CHANNEL, rel=1e-9)


def test_code_for_is_none_outside_the_dac_range():
    print("plant: code for is none outside the dac range")
    assert Plant(PlantParameters()).code_for(0, 3, 1.2 * CHANNEL) is None


def test_bank_code_lowers_the_frequency_by_the_step():
    print("plant: bank code lowers the frequency by the step")
    params = PlantParameters()
    plant = Plant(params)
    mid = 0.9
    ratio = plant.tuning(0, 4, mid, 0.9, 27.0) / plant.tuning(0, 3, mid, 0.9, 27.0)
    assert ratio == pytest.approx(1 - params.bank_step, abs=0.001)


def test_a_plant_on_channel_gives_two_edges_and_holds_its_phase():
    print("plant: a plant on channel gives two edges and holds its phase")
    params = PlantParameters()
    plant = Plant(params, tuning=fixed_tuning(params), phase_s=1e-12)
    for _ in range(10):
        assert plant.step(0, 3, 0, 128, 1, 0) == (0, 2)
    assert plant.phase_s == pytest.approx(1e-12, abs=1e-18)


def test_fb_early_gives_ones_and_fb_late_gives_zeros():
    print("plant: fb early gives ones and fb late gives zeros")
    params = PlantParameters()
    assert Plant(params, tuning=fixed_tuning(params), phase_s=-1e-12).step(0, 3, 0, 128, 1, 0)[0] == 3
    assert Plant(params, tuning=fixed_tuning(params), phase_s=1e-12).step(0, 3, 0, 128, 1, 0)[0] == 0


def test_frequency_offset_moves_the_phase_at_the_known_rate():
    print("plant: frequency offset moves the phase at the known rate")
    params = PlantParameters()
    offset = 1e6
    plant = Plant(params, tuning=fixed_tuning(params, offset))
    for _ in range(100):
        plant.step(0, 3, 0, 128, 1, 0)
    # fb early by offset / N of a reference period in each reference period
    expected = -200 * offset / 20 * params.reference_period_s ** 2
    assert plant.phase_s == pytest.approx(expected, rel=1e-9, abs=0)


def test_kick_moves_the_phase_by_its_setting_each_decision():
    print("plant: kick moves the phase by its setting each decision")
    params = PlantParameters()
    for setting in (1, 2):
        plant = Plant(params, tuning=fixed_tuning(params), phase_s=-100e-12)
        plant.last_decision = 1
        for _ in range(10):
            assert plant.step(0, 3, 0, 128, 1, setting)[0] == 3
        # fb early, so every kick makes fb later by the setting's phase
        assert (plant.phase_s + 100e-12) * 1e12 == pytest.approx(20 * setting * params.kick_s * 1e12, rel=1e-3)


def test_dac_filter_follows_its_pole():
    print("plant: dac filter follows its pole")
    params = PlantParameters()
    plant = Plant(params, integral_v=params.dac_volts(0))
    steps = 20
    for _ in range(steps):
        plant.step(0, 3, 0, 255, 0, 0)
    elapsed = 2 * steps * params.reference_period_s
    expected = params.dac_volts(255) - (params.dac_volts(255) - params.dac_volts(0)) * math.exp(
        -2 * math.pi * params.dac_pole_hz * elapsed)
    assert plant.v_int == pytest.approx(expected, rel=1e-9)


def test_bypass_puts_the_dac_voltage_on_at_once():
    print("plant: bypass puts the dac voltage on at once")
    params = PlantParameters()
    plant = Plant(params, integral_v=params.dac_volts(0))
    plant.step(0, 3, 0, 200, 1, 0)
    assert plant.v_int == pytest.approx(params.dac_volts(200))


def test_a_dead_oscillator_gives_no_edges_and_late_decisions():
    print("plant: a dead oscillator gives no edges and late decisions")
    plant = Plant(PlantParameters(start_delay_s=math.inf))
    for _ in range(5):
        assert plant.step(0, 3, 0, 128, 1, 0) == (0, 0)


def test_noise_repeats_with_the_seed_and_differs_between_seeds():
    print("plant: noise repeats with the seed and differs between seeds")
    def run(seed):
        plant = Plant(PlantParameters(detector_noise_s=1e-12, oscillator_walk_s=0.1e-12), seed=seed)
        return [plant.step(0, 3, 0, 128, 1, 1) for _ in range(200)], plant.phase_s

    assert run(4) == run(4)
    assert run(4) != run(5)


def test_packet_tail_slews_at_the_whole_packet():
    print("plant: a packet of 0.03 ps, then 0.02 ps decaying by 0.5 a cycle, slews 0.07 ps a decision")
    params = PlantParameters(kick_packets={1: (0.03e-12, 0.02e-12)}, kick_tail_ratio=0.5)
    plant = Plant(params, tuning=fixed_tuning(params), phase_s=-100e-12)
    plant.last_decision = 1
    errors = []
    for _ in range(20):
        plant.step(0, 3, 0, 128, 1, 1)
        errors.extend(plant.errors_s)
    # fb early, so each packet makes fb later
    moved = np.diff([-100.0] + [error * 1e12 for error in errors])
    assert moved[:3] == pytest.approx([0.03, 0.05, 0.06], rel=1e-6)
    assert moved[-1] == pytest.approx(0.07, rel=1e-4)


def seen_by_varactors(lags, cycles=2):
    """Frequencies that a law linear in v_int gives over the first cycles after a bypassed DAC step."""
    params = PlantParameters(varactor_lags=lags)
    plant = Plant(params, integral_v=params.dac_volts(0))

    def tuning(band, bank, v_int, v_prop, temperature):
        return CHANNEL + 1e9 * v_int
    plant.tuning = tuning
    seen = []
    for _ in range(cycles):
        plant.step(0, 3, 0, 255, 1, 0)
        seen.append((plant.frequency_hz - CHANNEL) / 1e9)
    return params, seen


def test_varactors_see_a_bypassed_step_through_their_feed():
    print("plant: the mean of a 6.4 ns lag over each 6.4 ns cycle after a step of v_int")
    params, seen = seen_by_varactors((6.4e-9, 50e-9, 0.0), cycles=2)
    low, high = params.dac_volts(0), params.dac_volts(255)
    # a step holds two reference cycles and shows the second; the mean of an exponential over one
    # time constant that starts at x0 is v + (x0 - v)(1 - 1/e), and x0 falls by 1/e a cycle
    first = high - (high - low) * math.exp(-1) * (1 - math.exp(-1))
    second = high - (high - low) * math.exp(-3) * (1 - math.exp(-1))
    assert plant_pair(seen) == pytest.approx((first, second), rel=1e-9)
    # the share goes to the second lag: all of it through 6.4 ns is the same answer
    _, shared = seen_by_varactors((50e-9, 6.4e-9, 1.0), cycles=2)
    assert plant_pair(shared) == pytest.approx((first, second), rel=1e-9)
    # without lags the varactors see the step at once
    _, at_once = seen_by_varactors(None, cycles=1)
    assert at_once[0] == pytest.approx(high, rel=1e-12)


def plant_pair(seen):
    return seen[0], seen[1]


def test_packet_measured_in_one_band_moves_the_other_by_its_gain():
    print("plant: a 0.1 ps kick measured at 3.75 GHz, 18 MHz/V, moves a 3.125 GHz band of 9 MHz/V by 0.06 ps")
    params = PlantParameters(kick_s=0.1e-12, k_prop_hz_per_v=18e6, kick_channel_hz=3.75e9)

    def tuning(band, bank, v_int, v_prop, temperature):
        gain = 18e6 if band else 9e6
        return (3.75e9 if band else 3.125e9) + gain * (v_prop - params.v_prop_rest)

    moves = {}
    for band, ratio in ((1, 24), (0, 20)):
        plant = Plant(params, tuning=tuning, phase_s=-100e-12)
        plant.last_decision = 1
        plant.step(band, 3, band, 128, 1, 1)
        moves[band] = plant.errors_s[1] - plant.errors_s[0]
    assert moves[1] == pytest.approx(0.1e-12, rel=1e-6)
    # half the gain at 3.75 / 3.125 of the frequency's share
    assert moves[0] == pytest.approx(0.1e-12 * 0.5 * 3.75 / 3.125, rel=1e-6)


def bypassed_means(codes, taps, glitch):
    """Mean v_int of each reference cycle for one code a logic cycle, bypassed."""
    params = PlantParameters(bypass_taps=taps, bypass_glitch=glitch)
    plant = Plant(params, integral_v=params.dac_volts(codes[0]))
    seen = []
    for code in codes:
        for half in range(2):
            seen.append(plant.bypassed(params.dac_volts(code), plant.segment_glitch(code) if half == 0 else 0))
    return params, seen


def test_bypassed_step_follows_its_weights():
    print("plant: a bypassed step from 120 to 124 reaches 0.6, then 0.9, then all of it")
    params, seen = bypassed_means([120, 124, 124], (0.6, 0.3, 0.1), (1e-3,))
    low, high = params.dac_volts(120), params.dac_volts(124)
    assert seen[0] == pytest.approx(low)
    assert [(value - low) / (high - low) for value in seen[2:5]] == pytest.approx([0.6, 0.9, 1.0])


def test_segment_crossing_glitches_against_the_change_both_ways():
    print("plant: 126 to 130 dips 16 codes times the weight in its first cycle; 130 to 126 rises as much")
    weight = 0.5e-3
    params, up = bypassed_means([126, 130], (1.0,), (weight,))
    params, down = bypassed_means([130, 126], (1.0,), (weight,))
    assert up[2] == pytest.approx(params.dac_volts(130) - 16 * weight)
    assert up[3] == pytest.approx(params.dac_volts(130))
    assert down[2] == pytest.approx(params.dac_volts(126) + 16 * weight)
