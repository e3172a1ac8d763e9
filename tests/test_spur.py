# Spur bench measurement tests
import importlib.util
import math
import os

import numpy as np
import pytest

from qpll import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("spur_bench", os.path.join(ROOT, "benches", "spur.py"))
spur = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spur)

K_PROP = 20e6
CYCLES = 4


def tone(amplitude, harmonic=1, phase=0.3, points=20001, uneven=False):
    time = np.linspace(0, CYCLES * spur.T_REF, points)
    if uneven:
        time = CYCLES * spur.T_REF * np.sort(np.concatenate([[0, 1], np.random.default_rng(5).random(points - 2)]))
    return time, 0.9 + amplitude * np.cos(2 * math.pi * harmonic * spur.F_REF * time + phase)


def test_a_tone_of_one_millivolt_gives_its_fm_sideband():
    time, value = tone(1e-3)
    amplitude = spur.fourier_amplitude(time, value, spur.F_REF, 0.0, CYCLES)
    assert amplitude == pytest.approx(1e-3, rel=1e-4)
    expected = 20 * math.log10(K_PROP * 1e-3 / (2 * spur.F_REF))
    assert spur.sideband_dbc(K_PROP, amplitude, spur.F_REF) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(-83.88, abs=0.01)


def test_twice_the_amplitude_is_six_db_higher():
    low = spur.sideband_dbc(K_PROP, spur.fourier_amplitude(*tone(1e-3), spur.F_REF, 0.0, CYCLES), spur.F_REF)
    high = spur.sideband_dbc(K_PROP, spur.fourier_amplitude(*tone(2e-3), spur.F_REF, 0.0, CYCLES), spur.F_REF)
    assert high - low == pytest.approx(6.02, abs=0.02)


def test_uneven_time_steps_weigh_correctly():
    time, value = tone(1e-3, uneven=True)
    assert spur.fourier_amplitude(time, value, spur.F_REF, 0.0, CYCLES) == pytest.approx(1e-3, rel=2e-3)


def test_a_harmonic_does_not_leak_into_the_fundamental():
    time, value = tone(5e-3, harmonic=2)
    assert spur.fourier_amplitude(time, value, spur.F_REF, 0.0, CYCLES) < 1e-6
    assert spur.fourier_amplitude(time, value, 2 * spur.F_REF, 0.0, 2 * CYCLES) == pytest.approx(5e-3, rel=1e-4)


def test_the_polarities_split_into_even_and_odd_parts():
    time, repeating = tone(1e-3)
    high = repeating + 3e-3
    low = repeating - 3e-3
    even, odd = spur.split_polarities(high, low)
    assert np.allclose(even, repeating)
    assert np.allclose(odd, 3e-3)
    swapped_even, swapped_odd = spur.split_polarities(low, high)
    assert np.allclose(swapped_even, repeating)
    assert np.allclose(swapped_odd, -3e-3)


def test_the_decision_part_makes_no_spur():
    time, repeating = tone(1e-3)
    square = 3e-3 * np.sign(np.sin(2 * math.pi * spur.F_REF * time))
    even, _ = spur.split_polarities(repeating + square, repeating - square)
    dbc, harmonic, amplitude = spur.worst_spur(time, even, K_PROP, 0.0, CYCLES, harmonics=4)
    assert harmonic == 1
    assert amplitude == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("first,second", [(1, 2), (2, 1)])
def test_the_worst_harmonic_is_picked_in_either_order(first, second):
    time = np.linspace(0, CYCLES * spur.T_REF, 40001)
    # the larger tone must win whichever harmonic carries it
    value = (1e-3 * np.cos(2 * math.pi * first * spur.F_REF * time)
             + 2.5e-3 * np.cos(2 * math.pi * second * spur.F_REF * time))
    dbc, harmonic, _ = spur.worst_spur(time, value, K_PROP, 0.0, CYCLES, harmonics=3)
    assert harmonic == second
    expected = 20 * math.log10(K_PROP * 2.5e-3 / (2 * second * spur.F_REF))
    assert dbc == pytest.approx(expected, abs=0.02)


def test_a_kick_of_one_tenth_picosecond():
    odd_mean = 0.1e-12 * spur.F_VCO / (K_PROP * spur.T_REF)
    assert spur.kick_ps(K_PROP, odd_mean) == pytest.approx(0.1, rel=1e-9)
    assert spur.kick_ps(K_PROP, -odd_mean) == pytest.approx(-0.1, rel=1e-9)


def test_a_geometric_approach_settles_to_its_end():
    means = 2.8e-3 * (1 - 0.6 ** np.arange(1, 12))
    assert spur.settled_level(means) == pytest.approx(2.8e-3, rel=1e-9)
    falling = 1e-3 + 4e-3 * 0.5 ** np.arange(8)
    assert spur.settled_level(falling) == pytest.approx(1e-3, rel=1e-9)


@pytest.mark.parametrize("means", [[1e-3, 2e-3, 4e-3], [1e-3, 2e-3, 1.5e-3], [1e-3, 1e-3, 1e-3], [1e-3, 2e-3],
                                   [1e-3, float("nan"), 2e-3]])
def test_means_that_do_not_settle_fail(means):
    with pytest.raises(measure.MeasureError):
        spur.settled_level(np.array(means))


def test_cycle_means_of_a_staircase():
    time = np.linspace(0, 3 * spur.T_REF, 30001)
    value = np.floor(time / spur.T_REF + 1e-9) * 1e-3 + 0.5e-3 * np.sin(2 * math.pi * spur.F_REF * time)
    assert np.allclose(spur.cycle_means(time, value, 0.0, 3), [0.0, 1e-3, 2e-3], atol=2e-6)
    with pytest.raises(measure.MeasureError):
        spur.cycle_means(time, value, 0.0, 4)


def test_a_value_that_is_not_finite_fails():
    time, value = tone(1e-3)
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        spur.fourier_amplitude(time, value, spur.F_REF, 0.0, CYCLES)


def test_a_window_outside_the_run_fails():
    time, value = tone(1e-3)
    with pytest.raises(measure.MeasureError):
        spur.fourier_amplitude(time, value, spur.F_REF, spur.T_REF, CYCLES)


def test_a_short_run_fails_on_the_common_grid():
    time, value = tone(1e-3)
    short = time < 3 * spur.T_REF
    with pytest.raises(measure.MeasureError):
        spur.common_grid((time, value), (time[short], value[short]), 0.0, CYCLES * spur.T_REF, 1001)


def test_polarities_on_different_grids_fail():
    with pytest.raises(measure.MeasureError):
        spur.split_polarities(np.zeros(10), np.zeros(11))


def test_no_gain_fails():
    with pytest.raises(measure.MeasureError):
        spur.sideband_dbc(0.0, 1e-3, spur.F_REF)
    with pytest.raises(measure.MeasureError):
        spur.sideband_dbc(K_PROP, float("nan"), spur.F_REF)
