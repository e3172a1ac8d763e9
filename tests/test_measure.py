# Loop measurement tests
import os

import numpy as np
import pytest

from qpll import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(time, frequency, delay=0.0, rise=20e-12):
    phase = np.mod((time - delay) * frequency, 1.0)
    return np.clip(np.minimum(phase, 1.0 - phase) * 2.0 / (2 * rise * frequency), 0.0, 1.0) * 1.8


def test_crossings_rise_and_fall_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, value, 0.25, "fall"), [1.75])


def test_crossings_reject_unknown_edge_and_short_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0], [1.0], 0.5)


def test_frequency_of_a_known_clock():
    time = np.linspace(0, 20e-9, 200001)
    value = 0.9 + 0.5 * np.sin(2 * np.pi * 3.75e9 * time)
    assert measure.frequency(time, value, 0.9) == pytest.approx(3.75e9, rel=1e-4)


def test_phase_errors_sign_follows_fb_lag():
    period = 6.4e-9
    ref = np.arange(10) * period
    late = measure.phase_errors(ref, ref + 10e-12, period)
    early = measure.phase_errors(ref, ref - 3e-12, period)
    assert np.allclose(late, 10e-12)
    assert np.allclose(early, -3e-12)


def test_phase_errors_missing_fb_fails():
    period = 6.4e-9
    ref = np.arange(4) * period
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, ref[:1], period)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, [], period)


def test_settling_finds_the_last_excursion():
    errors = np.concatenate([np.linspace(10e-12, 0.0, 100), 0.2e-12 * (-1.0) ** np.arange(300)])
    settled, index = measure.settling(errors, hold=256, bound=1e-12)
    assert settled
    assert 90 <= index <= 100


def test_settling_not_held_long_enough():
    errors = np.concatenate([np.linspace(10e-12, 0.0, 100), np.zeros(200)])
    settled, _ = measure.settling(errors, hold=256, bound=1e-12)
    assert not settled


def test_settling_late_excursion_resets_the_hold():
    errors = np.zeros(600)
    errors[400] = 5e-12
    settled, index = measure.settling(errors, hold=256, bound=1e-12)
    assert not settled
    assert index == 401


def test_settling_too_short_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling(np.zeros(10), hold=256, bound=1e-12)


def test_cycle_counts_of_a_divide_by_24():
    period = 1 / 156.25e6
    time = np.linspace(0, 11 * period, 400001)
    osc = square(time, 3.75e9, delay=7e-12)
    ref = np.arange(11) * period + period / 3
    counts = measure.cycle_counts(measure.crossings(time, osc, 0.9), ref)
    assert list(counts) == [24] * 10


def test_cycle_counts_catch_a_divide_by_20():
    period = 1 / 156.25e6
    time = np.linspace(0, 11 * period, 400001)
    osc = square(time, 3.125e9, delay=7e-12)
    ref = np.arange(11) * period + period / 3
    counts = measure.cycle_counts(measure.crossings(time, osc, 0.9), ref)
    assert set(counts) == {20}


def test_cycle_counts_need_a_span():
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts([5.0, 6.0], [1.0, 7.0])


def twins(start, drift, curve, pull, open_cycles=4, cycles=14):
    """Phase error a cycle of a run left open and of its twin closed after open_cycles.

    Both drift along start + drift n + curve n^2; once closed the twin moves by pull a cycle.
    """
    index = np.arange(cycles)
    left_open = start + drift * index + curve * index ** 2
    closed = left_open + pull * np.clip(index - open_cycles, 0, None)
    return closed, left_open


def test_correction_right_and_wrong_sign():
    late = 10e-12
    assert measure.correction(*twins(late, 0.3e-12, 0.0, -0.2e-12), 4, 0.5e-12) == 1
    assert measure.correction(*twins(late, 0.3e-12, 0.0, +0.2e-12), 4, 0.5e-12) == -1
    assert measure.correction(*twins(-late, -0.3e-12, 0.0, +0.2e-12), 4, 0.5e-12) == 1
    assert measure.correction(*twins(-late, -0.3e-12, 0.0, -0.2e-12), 4, 0.5e-12) == -1


def test_correction_against_a_curved_drift():
    # the drift bends away from lock faster than any straight trend of the open cycles,
    # so the raw error grows in both runs; only the twin shows the pull towards lock
    closed, left_open = twins(10e-12, 0.1e-12, 0.08e-12, -0.15e-12)
    assert closed[-1] > closed[4]
    assert measure.correction(closed, left_open, 4, 0.5e-12) == 1
    assert measure.correction(left_open, closed, 4, 0.5e-12) == -1


def test_correction_below_resolution_is_no_sign():
    assert measure.correction(*twins(10e-12, 0.0, 0.0, -0.01e-12), 4, 0.5e-12) == 0


def test_correction_kick_of_known_size():
    # 0.1 ps a cycle over the 9 cycles after closing is 0.9 ps: a sign at 0.5 ps, none at 1 ps
    assert measure.correction(*twins(10e-12, 0.0, 0.0, -0.1e-12), 4, 0.5e-12) == 1
    assert measure.correction(*twins(10e-12, 0.0, 0.0, -0.1e-12), 4, 1.0e-12) == 0


def test_correction_needs_matching_runs():
    closed, left_open = twins(10e-12, 0.0, 0.0, -0.2e-12)
    with pytest.raises(measure.MeasureError):
        measure.correction(closed[:5], left_open[:5], 4, 0.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.correction(closed, left_open[:-1], 4, 0.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.correction(closed, left_open, 0, 0.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.correction(np.zeros(14), np.zeros(14), 4, 0.5e-12)
    parted = left_open.copy()
    parted[2] += 1e-12
    with pytest.raises(measure.MeasureError):
        measure.correction(closed, parted, 4, 0.5e-12)
    garbled = closed.copy()
    garbled[7] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.correction(garbled, left_open, 4, 0.5e-12)


def test_average_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -np.where(time < 5e-9, 10e-3, 20e-3)
    assert measure.average_power(time, current, 1.8, 0.0, 10e-9) == pytest.approx(27e-3, rel=1e-3)
    assert measure.average_power(time, current, 1.8, 5e-9, 10e-9) == pytest.approx(36e-3, rel=1e-3)


def test_average_power_window_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.zeros(11), 1.8, 0.0, 20e-9)


def test_read_wrdata_of_a_written_case():
    time, vectors = measure.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ["a", "b"])
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(vectors["b"]) == [1.8, 0.9, 0.0]


def test_read_wrdata_garbled_and_missing_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ["a", "b", "c"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["a"])
