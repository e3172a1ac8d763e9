# QVCO bench measurement tests
import importlib.util
import os

import numpy as np
import pytest

from qpll import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("qvco_bench", os.path.join(ROOT, "benches", "qvco.py"))
qvco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(qvco)

STEP = 1e-12


def tanks(frequency, lead_degrees, amplitude=0.8, cycles=20, growth=0.0):
    """I and Q tank voltages with I leading Q by lead_degrees."""
    time = np.arange(0.0, cycles / frequency, STEP)
    envelope = amplitude * np.exp(growth * time)
    i_diff = envelope * np.sin(2 * np.pi * frequency * time)
    q_diff = envelope * np.sin(2 * np.pi * frequency * time - np.radians(lead_degrees))
    return time, i_diff, q_diff


def test_frequency_of_a_known_tone():
    time, i_diff, _ = tanks(3.75e9, 90.0)
    assert qvco.tank_frequency(time, i_diff) == pytest.approx(3.75e9, rel=1e-5)


def test_frequency_needs_enough_cycles():
    time, i_diff, _ = tanks(3.75e9, 90.0, cycles=3)
    with pytest.raises(measure.MeasureError):
        qvco.tank_frequency(time, i_diff)


def test_lead_reads_plus_90_when_i_leads():
    time, i_diff, q_diff = tanks(3.125e9, 90.0)
    assert qvco.lead_degrees(time, i_diff, q_diff) == pytest.approx(90.0, abs=0.5)


def test_swapped_i_and_q_read_minus_90():
    time, i_diff, q_diff = tanks(3.125e9, 90.0)
    assert qvco.lead_degrees(time, q_diff, i_diff) == pytest.approx(-90.0, abs=0.5)


def test_intended_mode_accepts_i_leading():
    time, i_diff, q_diff = tanks(3.75e9, 88.0)
    flag, reason = qvco.intended_mode(time, i_diff, q_diff, 3.75e9)
    assert flag == 1, reason


def test_intended_mode_rejects_swapped_i_and_q():
    time, i_diff, q_diff = tanks(3.75e9, 90.0)
    flag, _ = qvco.intended_mode(time, q_diff, i_diff, 3.75e9)
    assert flag == 0


def test_intended_mode_rejects_in_phase_tanks():
    time, i_diff, q_diff = tanks(3.75e9, 0.0)
    flag, _ = qvco.intended_mode(time, i_diff, q_diff, 3.75e9)
    assert flag == 0


def test_intended_mode_rejects_another_frequency():
    time, i_diff, q_diff = tanks(10e9, 90.0, cycles=60)
    flag, _ = qvco.intended_mode(time, i_diff, q_diff, 3.75e9)
    assert flag == 0


def test_intended_mode_rejects_a_growing_or_dead_tank():
    time, i_diff, q_diff = tanks(3.75e9, 90.0, amplitude=0.2, growth=2e8)
    assert qvco.intended_mode(time, i_diff, q_diff, 3.75e9)[0] == 0
    time, i_diff, q_diff = tanks(3.75e9, 90.0, amplitude=0.01)
    assert qvco.intended_mode(time, i_diff, q_diff, 3.75e9)[0] == 0


def test_margins_from_known_edges():
    low, high = qvco.margins(3.0e9, 3.4e9, 3.125e9)
    assert low == pytest.approx(4.0)
    assert high == pytest.approx(8.8)


def test_high_margin_alone_is_signed():
    assert qvco.high_margin(3.9e9, 3.75e9) == pytest.approx(4.0)
    assert qvco.high_margin(3.6e9, 3.75e9) == pytest.approx(-4.0)
    with pytest.raises(qvco.measure.MeasureError):
        qvco.high_margin(0.0, 3.75e9)


def test_margins_reject_swapped_edges():
    with pytest.raises(measure.MeasureError):
        qvco.margins(3.4e9, 3.0e9, 3.125e9)


def test_range_figures_in_bank_steps():
    span, drift, rule = qvco.range_figures(3.60e9, 3.90e9, 3.75e9, 3.69e9, 3.77e9, 3.74e9)
    assert span == pytest.approx(5.0)
    assert drift == pytest.approx(0.5)
    assert rule == pytest.approx(0.375 * 5.0 - 1.0)


def test_range_drift_is_a_magnitude_in_either_order():
    first = qvco.range_figures(3.60e9, 3.90e9, 3.75e9, 3.69e9, 3.77e9, 3.74e9)
    second = qvco.range_figures(3.60e9, 3.90e9, 3.75e9, 3.69e9, 3.74e9, 3.77e9)
    assert first == pytest.approx(second)


def test_range_figures_reject_a_bank_step_of_the_wrong_sign():
    with pytest.raises(measure.MeasureError):
        qvco.range_figures(3.60e9, 3.90e9, 3.69e9, 3.75e9, 3.77e9, 3.74e9)
    with pytest.raises(measure.MeasureError):
        qvco.range_figures(3.90e9, 3.60e9, 3.75e9, 3.69e9, 3.77e9, 3.74e9)


def test_garbled_waveform_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(ROOT, "tests", "cases", "wrdata_garbled.txt"), qvco.VECTORS)
