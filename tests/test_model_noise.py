# Noise model tests
import math

import numpy as np
import pytest

from model import noise

T_REF = 1 / 156.25e6


def test_random_walk_integrates_to_known_jitter():
    print("noise: random walk of 10 fs a reference cycle, 10 kHz to 40 MHz")
    sigma = 10e-15
    white = 2 * sigma ** 2 / T_REF
    frequencies = np.geomspace(1e3, 78e6, 300)
    density = white / (2 * math.pi * frequencies) ** 2
    expected = math.sqrt(white / (4 * math.pi ** 2) * (1 / 10e3 - 1 / 40e6))
    assert noise.rms(frequencies, density, 10e3, 40e6) == pytest.approx(expected, rel=0.01)


def test_oscillator_noise_of_flat_sensitivity():
    print("noise: flat sensitivity and white current give a known phase noise")
    frequencies = np.geomspace(1e3, 20e9, 60)
    spectra = np.full((8, frequencies.size), 1e-22)
    oscillator = noise.oscillator_noise(3.75e9, lambda phase: np.full_like(phase, 50.0), np.arange(8) / 8,
                                        frequencies, spectra)
    assert oscillator.white == pytest.approx(2 * 50.0 ** 2 * 1e-22)
    expected = 10 * math.log10((2 * math.pi * 3.75e9) ** 2 * oscillator.white / (2 * math.pi * 1e6) ** 2 / 2)
    assert oscillator.phase_noise_dbc([1e6])[0] == pytest.approx(expected, abs=0.01)


def kicked_crossings(sensitivity, drift):
    period = 1 / 3.7e9
    count = np.arange(200)
    kicks = period * (8 + 3.382 * np.arange(20)) + 1e-12
    charges = 6e-15 * np.where(np.arange(20) % 2 == 0, 1.0, -1.0)
    free = count * period + drift * (count * period) ** 2
    crossings = free.copy()
    for kick, charge in zip(kicks, charges):
        crossings += charge * sensitivity(((kick / period) % 1.0)) * (free > kick)
    return crossings, kicks, charges


def test_impulse_sensitivity_recovers_known_shape():
    print("noise: impulse sensitivity from kicks on a drifting oscillator")

    def shape(phase):
        return 100 + 150 * np.sin(2 * np.pi * phase) + 40 * np.cos(4 * np.pi * phase)

    crossings, kicks, charges = kicked_crossings(shape, 2e4)
    sensitivity, _ = noise.impulse_sensitivity(crossings, kicks, charges)
    phases = np.linspace(0, 1, 17)
    assert np.max(np.abs(sensitivity(phases) - shape(phases))) < 30
    assert np.mean(sensitivity(phases)) == pytest.approx(100, abs=10)


def test_impulse_sensitivity_needs_both_signs():
    print("noise: kicks of one sign are refused")
    crossings, kicks, charges = kicked_crossings(lambda phase: 100 + 0 * phase, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.impulse_sensitivity(crossings, kicks, np.abs(charges))


def test_integrate_refuses_garbled_density():
    print("noise: garbled densities are refused")
    frequencies = np.geomspace(1e3, 1e8, 10)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequencies, np.full(10, np.nan), 1e4, 1e7)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequencies[::-1], np.ones(10), 1e4, 1e7)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequencies, np.ones(10), 1e2, 1e7)


def test_loop_passes_reference_noise_below_its_bandwidth():
    print("noise: input noise passes the loop at low offsets and is rejected far above")
    loop = noise.Loop(f_ref=156.25e6, f_vco=3.75e9, kick=0.1e-12, integral_hz=135.0, pole=0.3e6)
    frequencies = np.array([1e3, 60e6])
    output, error = noise.closed_loop(loop, math.sqrt(2 / math.pi) / 0.5e-12, frequencies,
                                      {"input": ("input", np.ones(2)), "free": ("free", np.ones(2))})
    assert output["input"][0] == pytest.approx(1, rel=0.01)
    assert output["input"][1] < 0.5
    assert output["free"][0] < 1e-3
    with pytest.raises(noise.NoiseError):
        noise.closed_loop(loop, 1e12, frequencies, {"other": ("unknown", np.ones(2))})


def test_edge_noise_of_white_input_noise():
    print("noise: an edge of 20 V/ns through 10 nV/sqrt(Hz)")
    frequencies = np.geomspace(1e3, 30e9, 50)
    spectrum = (frequencies, np.full(50, (10e-9) ** 2))
    high = 20e9 / (2 * 1.8)
    expected = 10e-9 * math.sqrt(high - 10e3) / 20e9
    assert noise.edge_noise(spectrum, 20e9, 1.8, 10e3) == pytest.approx(expected, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.edge_noise(spectrum, 0.0, 1.8, 10e3)


def test_tuning_input_noise_and_modulator():
    print("noise: voltage noise on a tuning input and the modulator's shaped error")
    frequencies = np.array([1e4, 1e6])
    density = noise.free_timing(frequencies, 200e6, np.array([1e3, 1e9]), np.array([1e-14, 1e-14]), 3.75e9)
    assert density[0] == pytest.approx((200e6) ** 2 * 1e-14 / (3.75e9 ** 2 * (2 * math.pi * 1e4) ** 2), rel=1e-3)
    low = noise.modulator_timing(np.array([1e3]), 1e6, 0.3e6, 3.75e9, 78.125e6)[0]
    shaped = (2 * math.pi * 1e3 / 78.125e6) ** 2 * 1e12 * 2 / 12 / 78.125e6
    assert low == pytest.approx(shaped / (3.75e9 ** 2 * (2 * math.pi * 1e3) ** 2), rel=0.01)


def test_detector_gain_settles_where_sigma_explains_itself():
    print("noise: the detector gain's fixed point")
    loop = noise.Loop(f_ref=156.25e6, f_vco=3.75e9, kick=0.1e-12, integral_hz=135.0, pole=0.3e6)
    frequencies = np.geomspace(1e3, 78e6, 200)
    sources = {"input": ("input", 2 * (0.3e-12) ** 2 / 156.25e6 * np.ones(200))}
    jitter, sigma, gain, output = noise.jitter_estimate(loop, frequencies, sources)
    assert gain == pytest.approx(math.sqrt(2 / math.pi) / sigma)
    _, error = noise.closed_loop(loop, gain, frequencies, dict(sources, decisions=(
        "decision", 2 * noise.decision_noise_variance() / 156.25e6 * np.ones(200))))
    assert noise.rms(frequencies, sum(error.values()), frequencies[0], frequencies[-1]) == pytest.approx(sigma, rel=1e-3)
    assert 0.2e-12 < sigma < 2e-12 and jitter > 0
