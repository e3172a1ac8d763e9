# Block measurement and tuning fit tests
import math

import numpy as np
import pytest

from model import blocks
from model import tuning as tunings


def test_cycle_frequencies_of_a_sine():
    print("blocks: 1 GHz sine read cycle by cycle")
    time = np.linspace(0, 20e-9, 8001)
    middles, frequencies = blocks.cycle_frequencies(blocks.rising_crossings(time, np.sin(2 * math.pi * 1e9 * time)))
    assert np.allclose(frequencies, 1e9, rtol=1e-4)
    assert blocks.trap_correction(40) == pytest.approx(1.002056, rel=1e-5)


def test_square_response_removes_drift_and_keeps_sign():
    print("blocks: square wave of 2 MHz under a drift of 1 MHz/ns")
    middles = np.arange(0, 8e-9, 0.27e-9)
    drift = 3.7e9 - 1e15 * middles
    high = (np.floor((middles - 2e-9) / 1e-9) % 2 == 0) & (middles >= 2e-9)
    frequencies = drift + np.where(high, 1e6, -1e6)
    assert blocks.square_response(middles, frequencies, 2e-9, 1e-9, 4, 0.2e-9) == pytest.approx(2e6, rel=0.02)
    flipped = drift + np.where(high, -1e6, 1e6)
    assert blocks.square_response(middles, flipped, 2e-9, 1e-9, 4, 0.2e-9) == pytest.approx(-2e6, rel=0.02)


def test_exponential_pole_of_a_known_step():
    print("blocks: pole of a 0.3 MHz step response")
    time = np.linspace(0, 2.1e-6, 3000)
    value = 0.9 + 0.075 * (1 - np.exp(-2 * math.pi * 0.3e6 * np.maximum(time - 100e-9, 0)))
    assert blocks.exponential_pole(time, value, 100.2e-9) == pytest.approx(0.3e6, rel=0.02)


def test_spectrum_refuses_missing_and_garbled_files(tmp_path):
    print("blocks: missing and garbled noise files fail")
    with pytest.raises(blocks.BlockError):
        blocks.spectrum(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 2e-9\n1e4 banana\n")
    with pytest.raises(blocks.BlockError):
        blocks.spectrum(garbled)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("1e4 2e-9\n1e3 2e-9\n")
    with pytest.raises(blocks.BlockError):
        blocks.spectrum(backwards)


def test_varactor_network_needs_a_varactor(tmp_path):
    print("blocks: control network copied from a core, refused without a varactor")
    core = tmp_path / "core.sp"
    core.write_text(".subckt qvco_core d_i_p v_int v_prop vss\n"
                    "XR v_int node vss sky130_fd_pr__res_high_po_0p35 l=10 $ feed\n"
                    "XV d_i_p node vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=2\n"
                    "XM d_i_p v_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends qvco_core\n")
    network = blocks.varactor_network(core)
    assert "XV tank node vss" in network and "XM" not in network
    core.write_text(".subckt qvco_core v_int vss\nXR v_int node vss sky130_fd_pr__res_high_po_0p35 l=10\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.varactor_network(core)


UNIT = 0.03 / 3.7e9 ** 2


def lc_band(unit=UNIT):
    # 3.7 GHz at bank 2 and 0.9 V, 100 MHz/V, warmer is slower
    return tunings.Band(bank=2, unit=unit, temperatures=[-40.0, 125.0],
                        polynomials=[[100e6, 3.7e9 - 90e6 + 5e6], [100e6, 3.7e9 - 90e6 - 5e6]],
                        k_prop=20e6, v_prop_rest=0.9)


def test_bank_unit_of_an_lc_tank():
    print("tuning: rise of 1/f^2 a bank code from one bank step")
    unit = 0.03
    f2, f3 = 1 / math.sqrt(1 + 2 * unit), 1 / math.sqrt(1 + 3 * unit)
    assert tunings.bank_unit(f2, f3) == pytest.approx(unit, rel=1e-9)
    with pytest.raises(tunings.TuningError):
        tunings.bank_unit(f3, f2)


def test_bank_adds_a_fixed_capacitance_wherever_the_varactors_sit():
    print("tuning: a bank code moves 1/f^2 by its unit at either end of the curve, so its step in Hz goes as f^3")
    law = tunings.Tuning(bands={1: lc_band()})
    for volts in (0.3, 1.5):
        here, below = law(1, 2, volts, 0.9, 42.5), law(1, 3, volts, 0.9, 42.5)
        assert 1 / below ** 2 - 1 / here ** 2 == pytest.approx(UNIT, rel=1e-6)
    low_step = law(1, 2, 0.3, 0.9, 42.5) - law(1, 3, 0.3, 0.9, 42.5)
    high_step = law(1, 2, 1.5, 0.9, 42.5) - law(1, 3, 1.5, 0.9, 42.5)
    ratio = law(1, 2, 1.5, 0.9, 42.5) / law(1, 2, 0.3, 0.9, 42.5)
    assert high_step / low_step == pytest.approx(ratio ** 3, rel=0.01)
    # a curve fitted at another bank code is moved to the band's own by the same unit
    moved = tunings.Band(bank=2, unit=UNIT, temperatures=[27.0], polynomials=[[law(1, 4, 0.9, 0.9, 42.5)]],
                         banks=[4], k_prop=20e6, v_prop_rest=0.9)
    assert moved.base(0.9, 27.0) == pytest.approx(law(1, 2, 0.9, 0.9, 42.5), rel=1e-9)


def test_tuning_law_interpolates_temperature_and_bank():
    print("tuning: law between the temperature ends and across the bank")
    law = tunings.Tuning(bands={1: lc_band()})
    assert law(1, 2, 0.9, 0.9, 42.5) == pytest.approx(3.7e9, rel=1e-9)
    assert law(1, 2, 0.9, 0.9, -40.0) - law(1, 2, 0.9, 0.9, 125.0) == pytest.approx(10e6, rel=1e-6)
    assert law(1, 3, 0.9, 0.9, 42.5) < law(1, 2, 0.9, 0.9, 42.5)
    assert law(1, 2, 0.9, 0.95, 42.5) - law(1, 2, 0.9, 0.9, 42.5) == pytest.approx(1e6, rel=1e-6)


def test_kept_bank_is_nearest_mid_scale_in_either_order():
    print("tuning: calibration keeps the bank with the code nearest mid-scale")
    table = np.linspace(0.3, 1.5, 256)
    law = tunings.Tuning(bands={1: lc_band()})
    bank, code, volts = tunings.kept_bank(law, 1, 3.7e9, table, 42.5)
    assert bank == 2 and code == pytest.approx(127.5, abs=0.5)
    # the same channel seen from a law whose codes run the other way keeps the same answer
    reverse = tunings.Tuning(bands={1: tunings.Band(bank=2, unit=UNIT, temperatures=[42.5],
                                                    polynomials=[[-100e6, 3.7e9 + 90e6]], k_prop=20e6,
                                                    v_prop_rest=0.9)})
    assert tunings.kept_bank(reverse, 1, 3.7e9, table, 42.5)[0] == 2
    with pytest.raises(tunings.TuningError):
        tunings.kept_bank(law, 1, 9e9, table, 42.5)


def test_lagged_tuning_recovers_a_curve_behind_its_lag():
    print("blocks: tuning read from rail steps that the varactors follow through 3 ns and 4.3 ns")
    time = np.arange(0, 30e-9, 10e-12)
    volts = np.where(time < 5e-9, 0.9, np.where(time < 11.5e-9, 1.8, np.where(time < 20.5e-9, 0.0, 0.9)))
    feed = blocks.low_pass(volts, 10e-12, 3e-9)
    group = blocks.low_pass(volts, 10e-12, 4.3e-9)
    seen = 0.7 * feed + 0.3 * group
    middles = np.arange(1e-9, 29e-9, 0.27e-9)
    frequencies = np.polyval([20e6, -50e6, 250e6, 3.5e9], np.interp(middles, time, seen))
    polynomial, worst, lags, _ = blocks.lagged_tuning(middles, frequencies, time, volts, 4e-9, 29e-9)
    grid = np.linspace(0.4, 1.4, 11)
    assert np.max(np.abs(np.polyval(polynomial, grid) - np.polyval([20e6, -50e6, 250e6, 3.5e9], grid))) < 2e6
    assert worst < 2e6


def test_tuning_goes_on_straight_beyond_its_span():
    print("tuning: a curve fitted over 0.5 to 1.3 V is continued with its end slopes")
    band = tunings.Band(bank=2, unit=UNIT, temperatures=[27.0], polynomials=[[-1e8, 0.0, 3.7e9]], k_prop=20e6,
                        v_prop_rest=0.9, spans=[(0.5, 1.3)])
    assert band.base(1.0, 27.0) == pytest.approx(3.7e9 - 1e8)
    assert band.base(1.5, 27.0) == pytest.approx(3.7e9 - 1e8 * 1.69 - 2e8 * 1.3 * 0.2)
    assert band.base(0.3, 27.0) == pytest.approx(3.7e9 - 1e8 * 0.25 + 2e8 * 0.5 * 0.2)


def test_lagged_step_gain_under_a_curved_drift():
    print("blocks: 20 MHz/V through a 0.3 ns lag under a drift that bends, in either sign")
    time = np.arange(0, 30e-9, 5e-12)
    control = 0.9 + 0.05 * np.where((time > 6e-9) & (time < 14e-9), 1.0, np.where(time >= 14e-9, -1.0, 0.0))
    control[time >= 22e-9] = 0.95
    seen = blocks.low_pass(control - 0.9, 5e-12, 0.3e-9)
    middles = np.arange(1e-9, 29e-9, 0.267e-9)
    drift = 3.75e9 - 0.3e15 * middles + 6e21 * middles ** 2
    for gain in (20e6, -20e6):
        frequencies = drift + gain * np.interp(middles, time, seen)
        found, lag, residual = blocks.lagged_step_gain(middles, frequencies, time, control, 0.9, 6e-9, 30e-9)
        assert found == pytest.approx(gain, rel=0.02)
        assert lag == pytest.approx(0.3e-9, rel=0.25) and residual < 0.05e6
    with pytest.raises(blocks.BlockError):
        blocks.lagged_step_gain(middles, frequencies, time, control, 0.9, 6e-9, 7e-9)


def test_cycle_means_of_a_ramp_and_a_sine():
    print("blocks: cycle means of a ramp and of a whole-cycle sine")
    time = np.linspace(0, 10e-9, 2001)
    means = blocks.cycle_means(time, 1e9 * time + np.sin(2 * math.pi * 1e9 * time), 2e-9, 1e-9, 5)
    assert np.allclose(means, [2.5, 3.5, 4.5, 5.5, 6.5], atol=1e-4)
    with pytest.raises(blocks.BlockError):
        blocks.cycle_means(time, time, 2e-9, 1e-9, 9)


def synthetic_offsets(first, second, ratio, hold=16):
    """Cycle means of a leak that keeps ratio a cycle: -1 pushes for hold cycles, then +1."""
    shares = np.array([first, second] + [second * ratio ** lag for lag in range(1, 2 * hold)])
    pushes = np.where(np.arange(2 * hold) < hold, -1.0, 1.0)
    return np.array([sum(shares[lag] * pushes[cycle - lag] for lag in range(cycle + 1)) for cycle in range(2 * hold)])


def test_packet_of_a_known_leak():
    print("blocks: packet of 0.7 mV then 0.75 mV decaying by 0.7 a cycle")
    shares, ratio, kick = blocks.packet(synthetic_offsets(0.7e-3, 0.75e-3, 0.7), 16)
    assert ratio == pytest.approx(0.7, rel=1e-3)
    assert shares[0] == pytest.approx(0.7e-3, rel=0.01) and shares[1] == pytest.approx(0.75e-3, rel=0.01)
    assert kick == pytest.approx(0.7e-3 + 0.75e-3 / 0.3, rel=0.01)


def test_packet_refuses_an_unsettled_or_reversed_offset():
    print("blocks: an offset still moving at the flip, and one of the wrong sign, fail")
    with pytest.raises(blocks.BlockError):
        blocks.packet(synthetic_offsets(0.7e-3, 0.75e-3, 0.9), 16)
    with pytest.raises(blocks.BlockError):
        blocks.packet(-synthetic_offsets(0.7e-3, 0.75e-3, 0.7), 16)
    with pytest.raises(blocks.BlockError):
        blocks.packet(synthetic_offsets(0.7e-3, 0.75e-3, 0.7)[:20], 16)


def bent_law(cold_share):
    """A band whose 30 MHz drift falls mostly in the cold or in the hot half of the range."""
    drift = [0.0, -30e6 * cold_share, -30e6]
    band = tunings.Band(bank=2, unit=UNIT, temperatures=[-40.0, 42.5, 125.0],
                        polynomials=[[3.7e9 + value] for value in drift], k_prop=20e6, v_prop_rest=0.9)
    return tunings.Tuning(bands={0: band})


def test_steepest_drift_of_a_known_bend_in_either_half():
    print("tuning: steepest drift of a 30 MHz drift bent toward either end")
    # 24 of 30 MHz over the cold 82.5 K, or the same over the hot 82.5 K
    cold = tunings.steepest_drift(bent_law(0.8), 0, 2, 0.9, 0.9, -40.0, 125.0)
    hot = tunings.steepest_drift(bent_law(0.2), 0, 2, 0.9, 0.9, -40.0, 125.0)
    assert cold == pytest.approx(-24e6 / 82.5, rel=1e-6)
    assert hot == pytest.approx(-24e6 / 82.5, rel=1e-6)
    assert tunings.steepest_drift(bent_law(0.5), 0, 2, 0.9, 0.9, -40.0, 125.0) == pytest.approx(-15e6 / 82.5, rel=1e-6)


def test_steepest_drift_refuses_an_empty_range():
    print("tuning: steepest drift refuses a reversed range and a zero step")
    with pytest.raises(tunings.TuningError):
        tunings.steepest_drift(bent_law(0.5), 0, 2, 0.9, 0.9, 125.0, -40.0)
    with pytest.raises(tunings.TuningError):
        tunings.steepest_drift(bent_law(0.5), 0, 2, 0.9, 0.9, -40.0, 125.0, step=0.0)


def test_bypass_response_recovers_known_weights():
    print("blocks: bypass weights 0.5, 0.3, 0.2 and a glitch of -0.4 mV a code come back from a made-up run")
    rng = np.random.default_rng(3)
    codes = np.repeat(128 + rng.integers(-9, 10, 40), 2)
    levels = 0.3 + codes * 1.2 / 255
    glitches = blocks.segment_glitches(codes)
    weights, glitch = (0.5, 0.3, 0.2), (-0.4e-3, 0.1e-3)
    means = [sum(w * levels[n - k] for k, w in enumerate(weights)) + sum(g * glitches[n - k] for k, g in enumerate(glitch))
             for n in range(2, codes.size)]
    found, found_glitch, residual = blocks.bypass_response(means, levels[2:], glitches[2:], taps=3, glitch_taps=2)
    assert found == pytest.approx(list(weights), abs=1e-9)
    assert found_glitch == pytest.approx(list(glitch), abs=1e-12)
    assert residual < 1e-9


def test_segment_glitches_point_against_the_change():
    print("blocks: 126 to 130 crosses up and glitches 16 codes down; 130 to 126 the other way; 120 to 124 not at all")
    assert blocks.segment_glitches([126, 130, 126, 120, 124]) == [0, -16, 16, 0, 0]


def test_bypass_response_refuses_short_or_flat_runs():
    print("blocks: bypass weights refuse a run of unequal lengths, a short run and a constant code")
    with pytest.raises(blocks.BlockError):
        blocks.bypass_response([0.9] * 30, [0.9] * 29, [0] * 30)
    with pytest.raises(blocks.BlockError):
        blocks.bypass_response([0.9] * 5, [0.9] * 5, [0] * 5)
    with pytest.raises(blocks.BlockError):
        blocks.bypass_response([0.9] * 40, [0.9] * 40, [0] * 40)
