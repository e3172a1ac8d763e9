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


def test_frequency_between_two_times_of_a_chirp():
    # 3.7 GHz for 10 ns, then 3.8 GHz; each window must read its own half
    time = np.linspace(0, 20e-9, 400001)
    phase = np.where(time < 10e-9, 3.7e9 * time, 37.0 + 3.8e9 * (time - 10e-9))
    value = np.sin(2 * np.pi * phase)
    assert measure.frequency(time, value, 0.0, 1e-9, 9e-9) == pytest.approx(3.7e9, rel=1e-4)
    assert measure.frequency(time, value, 0.0, 11e-9, 19e-9) == pytest.approx(3.8e9, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.0, 5e-9, 5.3e-9)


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


def test_cycle_counts_with_an_edge_drifting_across_a_ref_edge():
    period = 1 / 156.25e6
    # an oscillator 0.5 MHz fast, with an edge 3 ps after the first ref edge
    osc = period / 3 + 3e-12 + np.arange(300) / (3.75e9 + 0.5e6) - 2 / 3.75e9
    ref = np.arange(11) * period + period / 3
    assert list(measure.cycle_counts(osc, ref)) == [24] * 10
    # counting the edges inside each interval finds one interval of 25
    inside = [np.count_nonzero((osc >= a) & (osc < b)) for a, b in zip(ref[:-1], ref[1:])]
    assert 25 in inside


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


def dither(count):
    return np.arange(count) % 2


def test_lock_verdict_of_a_dithering_loop():
    errors = np.concatenate([np.linspace(10e-12, 0.0, 40), 0.2e-12 * (-1.0) ** np.arange(160)])
    decisions = np.concatenate([np.zeros(40, dtype=int), dither(160)])
    verdict = measure.lock_verdict(errors, decisions, 128, 2e-12, 0.5e-12, 75)
    assert verdict["settled"] and not verdict["reasons"]
    assert verdict["balance"] == 0 and abs(verdict["drift"]) < 0.01e-12
    assert 30 <= verdict["index"] <= 40


def test_lock_verdict_walk_with_equal_decisions_is_not_settled():
    errors = 0.015e-12 * np.arange(200)
    verdict = measure.lock_verdict(errors, np.ones(200, dtype=int), 128, 2e-12, 0.5e-12, 75)
    assert not verdict["settled"]
    # within 2 ps of the mean, so the old rule alone passed it
    assert measure.settling(errors, 128, 2e-12)[0]
    assert verdict["drift"] == pytest.approx(0.015e-12 * 127, rel=1e-6)
    assert len(verdict["reasons"]) == 3


def test_lock_verdict_each_condition_alone():
    flat = 0.2e-12 * (-1.0) ** np.arange(200)
    # a drift of 0.6 ps over the hold, decisions balanced
    walk = flat + np.linspace(0, 0.6e-12 * 200 / 127, 200)
    assert measure.lock_verdict(walk, dither(200), 128, 2e-12, 0.5e-12, 75)["reasons"] == [
        f"the phase drifts {np.polyfit(np.arange(128), walk[-128:], 1)[0] * 127e12:.2f} ps over the hold"]
    # a decision sum of 80, in either order of the decisions
    skewed = np.concatenate([np.ones(104, dtype=int), np.zeros(24, dtype=int)])
    for decisions in (skewed, skewed[::-1]):
        verdict = measure.lock_verdict(flat[:128], decisions, 128, 2e-12, 0.5e-12, 75)
        assert verdict["balance"] == 80 and not verdict["settled"]
    # one late excursion beyond 2 ps
    late = flat.copy()
    late[190] = 3e-12
    assert not measure.lock_verdict(late, dither(200), 128, 2e-12, 0.5e-12, 75)["settled"]
    # every decision 0 with a flat phase
    assert not measure.lock_verdict(flat, np.zeros(200, dtype=int), 128, 2e-12, 0.5e-12, 200)["settled"]


def test_lock_verdict_garbled_input_fails():
    errors = np.zeros(200)
    with pytest.raises(measure.MeasureError):
        measure.lock_verdict(errors, dither(199), 128, 2e-12, 0.5e-12, 75)
    with pytest.raises(measure.MeasureError):
        measure.lock_verdict(errors[:100], dither(100), 128, 2e-12, 0.5e-12, 75)
    with pytest.raises(measure.MeasureError):
        measure.lock_verdict(np.where(np.arange(200) == 5, np.nan, 0.0), dither(200), 128, 2e-12, 0.5e-12, 75)
    with pytest.raises(measure.MeasureError):
        measure.lock_verdict(errors, dither(200) * 2, 128, 2e-12, 0.5e-12, 75)


def packets_of(decisions, shares, offset=0.0):
    pushes = np.where(np.asarray(decisions) == 0, 1.0, -1.0)
    packets = np.full(pushes.size, offset)
    for lag, share in enumerate(shares):
        packets[lag:] += share * pushes[:pushes.size - lag]
    return packets


def test_kick_packet_of_a_short_packet():
    decisions = np.random.default_rng(1).integers(0, 2, 100)
    selected = np.ones(100, dtype=bool)
    shares, ratio, _ = measure.kick_packet(packets_of(decisions, [0.1e-12]), decisions, selected, 1)
    assert measure.packet_total(shares, ratio) == pytest.approx(0.1e-12, rel=1e-6)
    # a packet that settles over three cycles, over a constant leak offset
    spread = [0.08e-12, 0.07e-12, 0.05e-12]
    shares, ratio, constant = measure.kick_packet(packets_of(decisions, spread, offset=0.05e-12), decisions, selected,
                                                  3)
    assert shares == pytest.approx(spread, abs=1e-18) and ratio == 0.0
    assert constant == pytest.approx(0.05e-12, abs=1e-18)
    # packets of the wrong polarity come out negative
    shares, ratio, _ = measure.kick_packet(-packets_of(decisions, spread, offset=-0.02e-12), decisions, selected, 3)
    assert measure.packet_total(shares, ratio) == pytest.approx(-0.2e-12, rel=1e-6)


def test_kick_packet_takes_the_whole_tail():
    print("measure: a packet whose tail decays by 0.7 a cycle comes back whole")
    decisions = np.random.default_rng(3).integers(0, 2, 240)
    selected = np.ones(240, dtype=bool)
    # shares in mV of v_prop as a 0.1 ps setting spreads them, 3.03 in all
    shares = [0.749, 0.728, 0.470] + [0.470 * 0.7 ** lag for lag in range(1, 40)]
    whole = sum(shares)
    packets = packets_of(decisions, [share * 1e-13 / whole for share in shares], offset=0.01e-12)
    fitted, ratio, constant = measure.kick_packet(packets, decisions, selected, 3)
    assert constant == pytest.approx(0.01e-12, rel=0.05)
    assert measure.packet_total(fitted, ratio) == pytest.approx(0.1e-12, rel=0.05)
    assert ratio == pytest.approx(0.7, abs=0.02)
    # the first four cycles alone hold three quarters of it
    assert sum(measure.packet_series(fitted, ratio, 4)) == pytest.approx(0.1e-12 * 2.746 / whole, rel=0.05)


def test_kick_packet_fits_only_the_selected_cycles():
    decisions = np.random.default_rng(2).integers(0, 2, 160)
    packets = np.concatenate([packets_of(decisions[:80], [0.2e-12]), packets_of(decisions[80:], [0.1e-12])])
    first = np.arange(160) < 80
    assert measure.packet_total(*measure.kick_packet(packets, decisions, first, 2, depth=4)[:2]) == \
        pytest.approx(0.2e-12, rel=1e-6)
    assert measure.packet_total(*measure.kick_packet(packets, decisions, ~first, 2, depth=4)[:2]) == \
        pytest.approx(0.1e-12, rel=1e-6)


def test_kick_packet_needs_both_decisions_and_clean_input():
    selected = np.ones(50, dtype=bool)
    with pytest.raises(measure.MeasureError):
        measure.kick_packet(np.full(50, 0.1e-12), np.zeros(50, dtype=int), selected, 2)
    with pytest.raises(measure.MeasureError):
        measure.kick_packet(np.full(50, 0.1e-12), dither(49), selected, 2)
    with pytest.raises(measure.MeasureError):
        measure.kick_packet(np.full(50, np.nan), dither(50), selected, 2)
    # strict alternation, away from the run's start, can't tell a packet's first cycle from its second
    later = np.arange(50) >= 2
    with pytest.raises(measure.MeasureError):
        measure.kick_packet(packets_of(dither(50), [0.1e-12, 0.05e-12]), dither(50), later, 3, depth=4)
    with pytest.raises(measure.MeasureError):
        measure.packet_total([], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.packet_total([0.1e-12], 1.0)


def test_expected_correction_counts_the_settled_part_of_each_packet():
    shares = [0.1e-12, 0.06e-12, 0.04e-12]
    # ten decisions of 0 from the first edge: eight whole packets, one at 0.16 and one at 0.1
    assert measure.expected_correction(np.zeros(10, dtype=int), 0, shares) == pytest.approx(-1.86e-12)
    assert measure.expected_correction(np.ones(10, dtype=int), 0, shares) == pytest.approx(1.86e-12)
    # packets only from edge 2, in either order of two mixed decisions
    assert measure.expected_correction(np.array([0, 0, 1, 0]), 2, shares) == pytest.approx(0.16e-12 - 0.1e-12)
    assert measure.expected_correction(np.array([0, 0, 0, 1]), 2, shares) == pytest.approx(-0.16e-12 + 0.1e-12)
    with pytest.raises(measure.MeasureError):
        measure.expected_correction(np.array([0, 2]), 0, shares)
    with pytest.raises(measure.MeasureError):
        measure.expected_correction(np.zeros(4, dtype=int), 4, shares)


def test_model_difference_in_either_order():
    measured = np.linspace(10e-12, 0.0, 120)
    modelled = measured.copy()
    modelled[30] += 1.5e-12
    modelled[110] += 5e-12
    assert measure.model_difference(measured, modelled, 100, 10e-12) == pytest.approx(15.0)
    assert measure.model_difference(modelled, measured, 100, 10e-12) == pytest.approx(15.0)


def test_model_difference_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.model_difference(np.zeros(99), np.zeros(120), 100, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.model_difference(np.full(100, np.nan), np.zeros(100), 100, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.model_difference(np.zeros(100), np.zeros(100), 100, 0.0)


def test_packet_cycles_find_where_the_runs_part():
    time = np.linspace(0, 10e-9, 10001)
    twin = np.full_like(time, 0.9)
    closed = twin + np.where((time > 4.1e-9) & (time < 4.4e-9), 0.01, 0.0) \
        + np.where((time > 6.1e-9) & (time < 6.4e-9), -0.01, 0.0)
    fired = measure.packet_cycles(time, closed, time, twin, np.arange(1, 10) * 1e-9)
    assert list(np.nonzero(fired)[0]) == [3, 5]
    with pytest.raises(measure.MeasureError):
        measure.packet_cycles(time, twin, time, twin, np.arange(1, 10) * 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.packet_cycles(time, closed, time, twin, np.arange(1, 12) * 1e-9)


def write_raw(path, names, table, points=None):
    lines = ["Title: * case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_read_raw_of_a_written_case(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(a)", "v(xchain.b)"], [[0.0, 1.0, 0.5], [1e-9, 1.2, 0.25]])
    waves = measure.read_raw(str(path))
    assert list(waves) == ["time", "v(a)", "v(xchain.b)"]
    assert list(waves["v(a)"]) == [1.0, 1.2] and list(waves["v(xchain.b)"]) == [0.5, 0.25]


def test_read_raw_garbled_and_missing_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "none.raw"))
    short = tmp_path / "short.raw"
    write_raw(short, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 1.2]], points=3)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(short))
    text = tmp_path / "text.raw"
    text.write_text("Title: * case\nNo. Variables: 1\nValues:\n0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(text))


def tone(peak=0.6, offset=0.0, cycles=20, frequency=3.75e9, steps=100):
    time = np.arange(cycles * steps + 1) / (steps * frequency)
    return time, offset + peak * np.sin(2 * np.pi * frequency * time + 0.2)


def test_cycle_peaks_of_a_known_tone_with_an_offset():
    print("measure test: 0.6 V peak on a 0.1 V offset")
    time, value = tone(offset=0.1)
    positive, negative = measure.cycle_peaks(time, value)
    assert positive.size == 19
    assert np.allclose(positive, 0.7, atol=1e-3)
    assert np.allclose(negative, 0.5, atol=1e-3)


def test_cycle_peaks_start_after_the_given_time():
    time, value = tone()
    value = np.where(time < 2.5e-9, 0.1 * value, value)
    positive, _ = measure.cycle_peaks(time, value, start=3e-9)
    assert np.min(positive) == pytest.approx(0.6, abs=1e-3)
    assert np.min(measure.cycle_peaks(time, value)[0]) == pytest.approx(0.06, abs=1e-3)


def test_smallest_swing_takes_either_output_and_either_sign():
    print("measure test: I smaller than Q, then Q smaller than I, each with an offset of either sign")
    time, large = tone(peak=0.6)
    _, small = tone(peak=0.4)
    volts, name, _ = measure.smallest_swing(time, {"I": small, "Q": large})
    assert (volts, name) == (pytest.approx(0.4, abs=1e-3), "I")
    volts, name, _ = measure.smallest_swing(time, {"I": large, "Q": small})
    assert (volts, name) == (pytest.approx(0.4, abs=1e-3), "Q")
    volts, name, sign = measure.smallest_swing(time, {"I": large, "Q": small + 0.05})
    assert (volts, name, sign) == (pytest.approx(0.35, abs=1e-3), "Q", "-")
    volts, name, sign = measure.smallest_swing(time, {"I": large, "Q": small - 0.05})
    assert (volts, name, sign) == (pytest.approx(0.35, abs=1e-3), "Q", "+")


def test_smallest_swing_finds_one_short_cycle_early_or_late():
    print("measure test: one cycle at half the peak, early and late")
    time, value = tone()
    cycle = 3.75e9 * time
    for low in (3, 16):
        short = np.where((cycle > low) & (cycle < low + 1.5), 0.5 * value, value)
        assert measure.smallest_swing(time, {"I": short})[0] == pytest.approx(0.3, abs=0.01)


def test_a_stopped_output_reads_as_a_small_swing():
    print("measure test: outputs that do not oscillate")
    time, value = tone()
    assert measure.smallest_swing(time, {"I": np.full_like(time, 0.2)})[0] == 0.0
    assert measure.smallest_swing(time, {"I": 1e-3 * value})[0] == pytest.approx(6e-4, abs=1e-5)
    assert measure.smallest_swing(time, {"I": value, "Q": np.full_like(time, -0.05)})[:2] == (0.0, "Q")


def test_clock_peaks_of_garbled_input_fail():
    print("measure test: not a number, unequal arrays, no output, a start past the end")
    time, value = tone()
    broken = value.copy()
    broken[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.smallest_swing(time, {"I": broken})
    with pytest.raises(measure.MeasureError):
        measure.smallest_swing(time, {"I": value[:-3]})
    with pytest.raises(measure.MeasureError):
        measure.smallest_swing(time, {})
    with pytest.raises(measure.MeasureError):
        measure.cycle_peaks(time, value, start=1.0)


def halving(frequency=3.75e9, cycles=30, ratio=0.5, steps=64, delay=30e-12):
    """Differential tank and a CMOS divider output at ratio times its frequency, 1.8 V supply."""
    time = np.arange(cycles * steps + 1) / (steps * frequency)
    tank = 0.6 * np.sin(2 * np.pi * frequency * time + 0.3)
    divided = square(time, ratio * frequency, delay=delay) if ratio else np.full_like(time, 1.8)
    return time, tank, divided


def test_schmitt_rises_of_a_clock_and_of_ripple():
    print("measure test: rising edges with hysteresis")
    time = np.linspace(0, 4e-9, 4001)
    clock = square(time, 1e9)
    rises = measure.schmitt_rises(time, clock, 0.72, 1.08)
    assert rises.size == 4
    assert np.allclose(np.diff(rises), 1e-9, rtol=1e-3)
    ripple = 0.9 + 0.15 * np.sin(2 * np.pi * 7e9 * time)
    assert measure.schmitt_rises(time, ripple, 0.72, 1.08).size == 0
    # the first rise is not counted, because the ripple starts between the thresholds
    assert measure.schmitt_rises(time, ripple, 0.8, 1.0).size == 27
    with pytest.raises(measure.MeasureError):
        measure.schmitt_rises(time, clock, 1.08, 0.72)


def test_divider_at_half_the_tank_follows():
    print("measure test: div2 at half, at the full and at a third of the tank frequency, and stalled")
    time, tank, divided = halving()
    edges, cycles = measure.divider_edges(time, tank, divided, 0.72, 1.08)
    assert cycles == 29
    assert abs(edges - 14.5) <= 1
    assert measure.halves(edges, cycles) == 1
    for ratio in (1.0, 1 / 3, 0):
        time, tank, divided = halving(ratio=ratio)
        edges, cycles = measure.divider_edges(time, tank, divided, 0.72, 1.08)
        assert measure.halves(edges, cycles) == 0, ratio
    time, tank, _ = halving()
    resting = 0.9 + 0.1 * np.sin(2 * np.pi * 3.75e9 * time)
    assert measure.divider_edges(time, tank, resting, 0.72, 1.08)[0] == 0


def test_divider_edges_count_from_start():
    time, tank, divided = halving()
    stalled = np.where(time < 4e-9, 1.8, divided)
    edges, cycles = measure.divider_edges(time, tank, stalled, 0.72, 1.08, start=4.1e-9)
    assert measure.halves(edges, cycles) == 1
    edges, cycles = measure.divider_edges(time, tank, stalled, 0.72, 1.08)
    assert measure.halves(edges, cycles) == 0


def test_halves_tolerates_one_edge():
    assert [measure.halves(count, 24) for count in (10, 11, 12, 13, 14, 24, 0)] == [0, 1, 1, 1, 0, 0, 0]
    with pytest.raises(measure.MeasureError):
        measure.halves(12, 0)


def test_divider_edges_of_garbled_input_fail():
    print("measure test: a dead tank, not a number, unequal arrays")
    time, tank, divided = halving()
    with pytest.raises(measure.MeasureError):
        measure.divider_edges(time, np.zeros_like(tank), divided, 0.72, 1.08)
    broken = divided.copy()
    broken[10] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.divider_edges(time, tank, broken, 0.72, 1.08)
    with pytest.raises(measure.MeasureError):
        measure.divider_edges(time, tank, divided[:-1], 0.72, 1.08)


def test_walk_rate_either_way_through_dither():
    print("measure: a 1 ps a cycle walk with 0.4 ps of alternating dither, rising and falling")
    dither = 0.4e-12 * (np.arange(12) % 2)
    assert measure.walk_rate(1e-12 * np.arange(12) + dither) == pytest.approx(1e-12, rel=0.05)
    assert measure.walk_rate(-1e-12 * np.arange(12) + dither) == pytest.approx(-1e-12, rel=0.05)
    assert measure.walk_rate(np.full(12, 5e-12)) == pytest.approx(0.0, abs=1e-18)
    for garbled in (np.array([1e-12, 2e-12]), np.array([1e-12, np.nan, 3e-12]), np.zeros((3, 3))):
        with pytest.raises(measure.MeasureError):
            measure.walk_rate(garbled)


def test_mean_between_weights_by_time():
    print("measure: a ramp's mean over a span, uneven points, and spans outside the run")
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    values = 2.0 * time + 1.0
    assert measure.mean_between(time, values, 1.0, 4.0) == pytest.approx(6.0)
    assert measure.mean_between(time, values, 0.5, 2.0) == pytest.approx(3.5)
    step = np.where(time < 4.0, 0.0, 1.0)
    assert measure.mean_between(time, step, 0.0, 1.0) == pytest.approx(0.0)
    for start, stop in ((-1.0, 2.0), (3.0, 11.0), (2.0, 2.0)):
        with pytest.raises(measure.MeasureError):
            measure.mean_between(time, values, start, stop)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, values[:4], 1.0, 2.0)



def test_settle_level_of_a_known_exponential():
    print("measure: the level that a rising, a falling and a flat exponential approach")
    time = np.linspace(0.0, 0.6e-6, 3001)
    tau = 0.75e-6
    for final, start_value in ((0.7588, 0.7586), (0.9797, 0.9800), (1.0, 1.0)):
        values = final + (start_value - final) * np.exp(-time / tau)
        assert measure.settle_level(time, values, 0.1e-6, tau) == pytest.approx(final, abs=1e-7)
    # a wrong time constant, half the true one, misses the level
    rising = 0.7588 - 2e-4 * np.exp(-time / tau)
    assert abs(measure.settle_level(time, rising, 0.1e-6, tau / 2) - 0.7588) > 2e-5
    for start, bad_tau in ((0.59e-6, tau), (0.1e-6, 0.0), (-1e-9, tau)):
        with pytest.raises(measure.MeasureError):
            measure.settle_level(time, rising, start, bad_tau)
    with pytest.raises(measure.MeasureError):
        measure.settle_level(time, np.full(time.size, np.nan), 0.1e-6, tau)
