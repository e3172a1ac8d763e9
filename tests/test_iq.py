# I/Q bench measurement tests
import importlib.util
import os

import numpy as np
import pytest

from qpll import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("iq_bench", os.path.join(ROOT, "benches", "iq.py"))
iq = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(iq)

FREQUENCY = 3.5e9
STEPS = 64


def pair(lag_deg, i_peak=0.5, q_peak=0.5, cycles=40, frequency=FREQUENCY):
    """Differential I and Q sampled STEPS times a cycle, Q lagging I by lag_deg."""
    time = np.arange(cycles * STEPS + 1) / (STEPS * frequency)
    angle = 2 * np.pi * frequency * time + 0.3
    return time, i_peak * np.sin(angle), q_peak * np.sin(angle - np.radians(lag_deg))


def test_known_phase_and_amplitude():
    print("iq test: Q 93 deg behind I, Q at 0.45 V against 0.5 V")
    time, i_diff, q_diff = pair(93.0, q_peak=0.45)
    result = iq.quadrature(time, i_diff, q_diff)
    assert result["phase_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert result["phase_deg"] == pytest.approx(93.0, abs=0.01)
    assert result["amplitude_mismatch_db"] == pytest.approx(20 * np.log10(0.5 / 0.45), abs=0.01)
    assert result["frequency"] == pytest.approx(FREQUENCY, rel=1e-6)


def test_early_q_reads_as_error_too():
    print("iq test: Q 87.5 deg behind I")
    time, i_diff, q_diff = pair(87.5)
    assert iq.quadrature(time, i_diff, q_diff)["phase_error_deg"] == pytest.approx(2.5, abs=0.01)


def test_factor_of_two_is_six_db_either_way():
    print("iq test: one output at twice the other")
    for i_peak, q_peak in ((0.6, 0.3), (0.3, 0.6)):
        time, i_diff, q_diff = pair(90.0, i_peak=i_peak, q_peak=q_peak)
        result = iq.quadrature(time, i_diff, q_diff)
        assert result["amplitude_mismatch_db"] == pytest.approx(6.02, abs=0.02)
        assert result["phase_error_deg"] < 0.01


def test_swapped_i_and_q_reads_as_the_wrong_mode():
    print("iq test: I and Q swapped")
    time, i_diff, q_diff = pair(90.0)
    result = iq.quadrature(time, q_diff, i_diff)
    assert result["phase_deg"] == pytest.approx(270.0, abs=0.01)
    assert result["phase_error_deg"] == pytest.approx(180.0, abs=0.01)


def test_a_swapped_differential_pair_reads_as_half_a_cycle():
    print("iq test: Q pins swapped")
    time, i_diff, q_diff = pair(90.0)
    assert iq.quadrature(time, i_diff, -q_diff)["phase_error_deg"] == pytest.approx(180.0, abs=0.01)


def test_worst_edge_is_taken_early_or_late():
    print("iq test: the phase error moves across the window, in both directions")
    time, i_diff, _ = pair(90.0)
    angle = 2 * np.pi * FREQUENCY * time + 0.3
    cycle = FREQUENCY * time
    for ramp in (np.clip(cycle - 30, 0, 1), np.clip(31 - cycle, 0, 1)):
        q_diff = 0.5 * np.sin(angle - np.radians(90.0 + 4.0 * ramp))
        result = iq.quadrature(time, i_diff, q_diff)
        assert result["phase_error_deg"] == pytest.approx(4.0, abs=0.05)


def test_duty_error_shows_on_one_edge_either_way():
    print("iq test: an offset on I moves its rising and falling crossings apart")
    time, i_diff, q_diff = pair(90.0)
    for offset in (0.02, -0.02):
        result = iq.quadrature(time, i_diff + offset, q_diff)
        split = np.degrees(np.arcsin(offset / 0.5))
        assert result["rising_deg"] == pytest.approx(90.0 + split, abs=0.02)
        assert result["falling_deg"] == pytest.approx(90.0 - split, abs=0.02)
        assert result["phase_error_deg"] == pytest.approx(abs(split), abs=0.02)


def test_worst_cycle_amplitude_is_taken_early_or_late():
    print("iq test: one short Q cycle, early and late in the window")
    time, i_diff, q_diff = pair(90.0)
    cycle = FREQUENCY * time
    for low in (21, 35):
        scaled = np.where((cycle > low) & (cycle < low + 2), 0.5 * q_diff, q_diff)
        assert iq.quadrature(time, i_diff, scaled)["amplitude_mismatch_db"] == pytest.approx(6.02, abs=0.05)


def test_worst_of_bands_in_both_orders():
    print("iq test: worst of two bands, either one worse")
    for first, second in ((1.2, 2.5), (2.5, 1.2)):
        results = {"12g5": {"phase_error_deg": first}, "15g": {"phase_error_deg": second}}
        value, band = iq.worst(results, "phase_error_deg")
        assert value == 2.5
        assert band == ("15g" if second > first else "12g5")


def test_no_band_fails():
    with pytest.raises(measure.MeasureError):
        iq.worst({}, "phase_error_deg")


def test_too_few_cycles_fail():
    print("iq test: a run shorter than the window")
    time, i_diff, q_diff = pair(90.0, cycles=10)
    with pytest.raises(measure.MeasureError):
        iq.quadrature(time, i_diff, q_diff)


def test_a_flat_output_fails():
    print("iq test: Q never moves")
    time, i_diff, _ = pair(90.0)
    with pytest.raises(measure.MeasureError):
        iq.quadrature(time, i_diff, np.zeros_like(i_diff))


def test_q_at_another_frequency_fails():
    print("iq test: Q at two thirds of the I frequency")
    time, i_diff, _ = pair(90.0)
    q_diff = 0.5 * np.sin(2 * np.pi * FREQUENCY * 2 / 3 * time)
    with pytest.raises(measure.MeasureError):
        iq.quadrature(time, i_diff, q_diff)


def test_garbled_waves_fail():
    print("iq test: a value that is not a number, and unequal arrays")
    time, i_diff, q_diff = pair(90.0)
    broken = q_diff.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        iq.quadrature(time, i_diff, broken)
    with pytest.raises(measure.MeasureError):
        iq.quadrature(time, i_diff, q_diff[:-5])


def test_garbled_waves_file_fails():
    print("iq test: a wrdata file with a row of text")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(ROOT, "tests", "cases", "wrdata_garbled.txt"), iq.VECTORS)


def test_unsettled_run_fails():
    print("iq test: a phase that still drifts by 1 deg across the window")
    time, i_diff, _ = pair(90.0)
    angle = 2 * np.pi * FREQUENCY * time + 0.3
    drift = np.clip((FREQUENCY * time - 16) / 24, 0, 1)
    q_diff = 0.5 * np.sin(angle - np.radians(90.0 + 2.0 * drift))
    result = iq.quadrature(time, i_diff, q_diff)
    assert result["phase_drift_deg"] > iq.SETTLED_DEG
    with pytest.raises(measure.MeasureError):
        iq.check_run(time, result, "test")


def test_coarse_time_step_fails():
    print("iq test: 32 steps a cycle")
    time, i_diff, q_diff = pair(90.0)
    coarse = slice(None, None, 2)
    result = iq.quadrature(time[coarse], i_diff[coarse], q_diff[coarse])
    with pytest.raises(measure.MeasureError):
        iq.check_run(time[coarse], result, "test")
    iq.check_run(time, iq.quadrature(time, i_diff, q_diff), "test")


def test_run_deck_points_includes_at_the_run_files(tmp_path):
    print("iq test: band deck includes")
    files = {"header.spice": "/run/header.spice", "cells.spice": "/run/cells.spice",
             "sky130_fd_sc_hd.spice": "/kit/cells.spice"}
    for _, deck in iq.BANDS:
        text = iq.run_deck(os.path.join(ROOT, iq.DECKS, deck), files)
        includes = iq.INCLUDE.findall(text)
        assert includes[:3] == ["/run/header.spice", "/run/cells.spice", "/kit/cells.spice"]
        assert os.path.join(ROOT, iq.DECKS, "oscillator.sp") in includes
    bare = tmp_path / "bare.sp"
    bare.write_text("* no corner\n.include oscillator.sp\n.end\n")
    with pytest.raises(measure.MeasureError):
        iq.run_deck(str(bare), files)


def test_spice_times():
    print("iq test: SPICE times")
    assert iq.seconds("16n") == pytest.approx(16e-9)
    assert iq.seconds("5.33p") == pytest.approx(5.33e-12)
    assert iq.seconds("2e-9") == pytest.approx(2e-9)
    with pytest.raises(measure.MeasureError):
        iq.seconds("16 ns later")


DECK = "* band\n.param step=5.33p\n.param stop=16n\n.include oscillator.sp\n.end\n"


def test_abort_at_the_stop_time_is_told_from_an_earlier_one():
    print("iq test: a transient that gives up on its last step, and one that gives up halfway")
    at_stop = "doAnalyses: TRAN:  Timestep too small; time = 1.6e-08, timestep = 6.6625e-24: trouble"
    halfway = "doAnalyses: TRAN:  Timestep too small; time = 8.1e-09, timestep = 1e-20: trouble"
    assert iq.aborted_at_stop(at_stop, DECK)
    assert not iq.aborted_at_stop(halfway, DECK)
    assert not iq.aborted_at_stop("No. of Data Rows : 3010", DECK)
    with pytest.raises(measure.MeasureError):
        iq.aborted_at_stop(at_stop, DECK.replace(".param stop=16n\n", ""))


def test_tank_nudge_moves_only_the_starting_common_mode():
    deck = "* band\n.param tank_dc=1.24\n.param first_share=1\n.end\n"
    assert iq.with_tank_dc(deck, 0.01) == "* band\n.param tank_dc=1.2500\n.param first_share=1\n.end\n"
    assert ".param tank_dc=1.2300\n" in iq.with_tank_dc(deck, -0.01)
    with pytest.raises(iq.measure.MeasureError):
        iq.with_tank_dc("* band\n.param first_share=1\n.end\n", 0.01)


def test_first_step_share_changes_only_the_print_step():
    deck = "* band\n.param step=5.33p\n.param first_share=1\n.include oscillator.sp\n.end\n"
    assert ".param first_share=5\n.include" in iq.with_first_share(deck, 5)
    with pytest.raises(measure.MeasureError):
        iq.with_first_share("* band\n.param step=5.33p\n.end\n", 5)


def test_a_stop_in_the_first_picosecond_runs_again_with_smaller_first_steps(monkeypatch, tmp_path):
    decks = []

    def fake_run(text, folder, name, timeout):
        decks.append(text)
        if len(decks) < 3:
            raise iq.spice.StartError("stopped")
        return "log"

    monkeypatch.setattr(iq.spice, "run", fake_run)
    deck = "* band\n.param step=5.33p\n.param stop=16n\n.param tank_dc=1.24\n.param first_share=1\n.end\n"
    assert iq.run_band(deck, str(tmp_path), "band") == "log"
    assert ["first_share=1\n" in decks[0], "first_share=5\n" in decks[1], "first_share=25\n" in decks[2]] == [True] * 3


def test_a_start_that_never_recovers_fails(monkeypatch, tmp_path):
    decks = []

    def fake_run(text, folder, name, timeout):
        decks.append(text)
        raise iq.spice.StartError("stopped")

    monkeypatch.setattr(iq.spice, "run", fake_run)
    deck = "* band\n.param step=5.33p\n.param stop=16n\n.param tank_dc=1.24\n.param first_share=1\n.end\n"
    with pytest.raises(iq.spice.StartError):
        iq.run_band(deck, str(tmp_path), "band")
    assert len(decks) == 5
    assert ".param tank_dc=1.2500" in decks[3] and ".param tank_dc=1.2300" in decks[4]


def fake_bench(monkeypatch, stops):
    """Run main on fake bands, each result a band's phase error, with the bands in stops stopping when gathered."""
    forms, measured = [], []

    class Env:
        name, vdd, temp = "ss", 1.71, 27.0

    def fake_environment(gather_fingers=True):
        forms.append(gather_fingers)
        env = Env()
        env.gathered = gather_fingers
        return env

    def fake_measure(env, band, deck):
        measured.append((band, env.gathered))
        if env.gathered and band in stops:
            raise iq.spice.StartError(f"{band} stopped in its first picosecond")
        error = {"12g5": 0.4, "15g": 0.7}[band] + (0.0 if env.gathered else 0.05)
        return {"phase_error_deg": error, "amplitude_mismatch_db": 0.05, "clock_swing": 0.6, "divider_follows": 1}

    monkeypatch.setattr(iq.corners, "from_environment", fake_environment)
    monkeypatch.setattr(iq, "measure_band", fake_measure)
    monkeypatch.setattr(iq.cpu, "report", lambda bench, start: 0.0)
    return forms, measured


def test_both_bands_run_with_the_fingers_gathered(monkeypatch, capsys):
    forms, measured = fake_bench(monkeypatch, stops=())
    assert iq.main() == 0
    assert forms == [True]
    assert measured == [("12g5", True), ("15g", True)]
    assert "phase_error_deg = 0.7000" in capsys.readouterr().out


@pytest.mark.parametrize("stops", [("12g5",), ("15g",)])
def test_a_band_that_stops_gathered_runs_both_bands_apart(monkeypatch, capsys, stops):
    forms, measured = fake_bench(monkeypatch, stops)
    assert iq.main() == 0
    assert forms == [True, False]
    assert measured[-2:] == [("12g5", False), ("15g", False)]
    out = capsys.readouterr().out
    assert "both bands again with them apart" in out
    assert "phase_error_12g5_deg = 0.4500" in out and "phase_error_deg = 0.7500" in out


def test_a_band_that_fails_later_is_not_run_again(monkeypatch):
    forms, measured = fake_bench(monkeypatch, stops=())

    def broken(env, band, deck):
        measured.append(band)
        raise iq.spice.SimulationError("ngspice exited 1")

    monkeypatch.setattr(iq, "measure_band", broken)
    with pytest.raises(iq.spice.SimulationError):
        iq.main()
    assert forms == [True] and measured == ["12g5"]


def test_clock_swing_of_the_smaller_output_in_both_orders():
    print("iq test: clock swing with I smaller than Q, then Q smaller than I")
    for i_peak, q_peak in ((0.42, 0.55), (0.55, 0.42)):
        time, i_diff, q_diff = pair(90.0, i_peak=i_peak, q_peak=q_peak)
        result = iq.quadrature(time, i_diff, q_diff)
        assert result["clock_swing"] == pytest.approx(0.42, abs=1e-3)
        assert result["clock_swing_output"][0] == ("I" if i_peak < q_peak else "Q")


def test_clock_swing_takes_the_lower_side_of_an_offset():
    print("iq test: an offset on Q, of either sign")
    time, i_diff, q_diff = pair(90.0)
    for offset, side in ((0.04, "Q -"), (-0.04, "Q +")):
        result = iq.quadrature(time, i_diff, q_diff + offset)
        assert result["clock_swing"] == pytest.approx(0.46, abs=1e-3)
        assert result["clock_swing_output"] == side


def test_clock_swing_finds_one_short_cycle_in_the_window_only():
    print("iq test: one short I cycle inside and one before the last 24 cycles")
    time, i_diff, q_diff = pair(90.0)
    cycle = FREQUENCY * time
    inside = np.where((cycle > 30) & (cycle < 31), 0.5 * i_diff, i_diff)
    assert iq.quadrature(time, inside, q_diff)["clock_swing"] == pytest.approx(0.25, abs=0.01)
    before = np.where((cycle > 5) & (cycle < 6), 0.5 * i_diff, i_diff)
    assert iq.quadrature(time, before, q_diff)["clock_swing"] == pytest.approx(0.5, abs=0.01)


def test_least_of_bands_in_both_orders():
    print("iq test: smallest of two bands, either one smaller")
    for first, second in ((0.31, 0.58), (0.58, 0.31)):
        results = {"12g5": {"clock_swing": first}, "15g": {"clock_swing": second}}
        value, band = iq.least(results, "clock_swing")
        assert value == 0.31
        assert band == ("12g5" if first < second else "15g")
    with pytest.raises(measure.MeasureError):
        iq.least({}, "clock_swing")


def divider_run(ratio, cycles=40, vdd=1.8):
    """Tank and a CMOS div2 at ratio times the tank frequency, or resting at mid-supply for 0."""
    time, tank, _ = pair(90.0, cycles=cycles)
    if ratio:
        phase = np.mod(ratio * FREQUENCY * time + 0.1, 1.0)
        divided = np.where(phase < 0.5, vdd, 0.0)
    else:
        divided = 0.5 * vdd + 0.05 * np.sin(2 * np.pi * FREQUENCY * time)
    return time, tank, divided


def test_divider_at_half_the_tank_frequency_follows():
    print("iq test: div2 at half the tank frequency over the last 24 cycles")
    time, tank, divided = divider_run(0.5)
    start = iq.last_cycles(time, tank, tank, 24)[0]
    edges, cycles, follows = iq.divider(time, tank, divided, 1.8, start)
    assert cycles == 24
    assert edges == 12
    assert follows == 1


def test_divider_that_toggles_every_cycle_or_stalls_reads_0():
    print("iq test: div2 at the tank frequency, at a third of it, and stalled at mid-supply")
    for ratio in (1.0, 1 / 3, 0):
        time, tank, divided = divider_run(ratio)
        start = iq.last_cycles(time, tank, tank, 24)[0]
        assert iq.divider(time, tank, divided, 1.8, start)[2] == 0, ratio


def test_divider_that_stops_in_the_window_reads_0():
    print("iq test: div2 that stops halfway through the window, high and low")
    time, tank, divided = divider_run(0.5)
    start = iq.last_cycles(time, tank, tank, 24)[0]
    for level in (1.8, 0.0):
        stopped = np.where(time > start + 12 / FREQUENCY, level, divided)
        assert iq.divider(time, tank, stopped, 1.8, start)[2] == 0


def test_divider_of_garbled_waves_fails():
    print("iq test: a divider wave with a value that is not a number, and a dead tank")
    time, tank, divided = divider_run(0.5)
    start = iq.last_cycles(time, tank, tank, 24)[0]
    broken = divided.copy()
    broken[-10] = np.nan
    with pytest.raises(measure.MeasureError):
        iq.divider(time, tank, broken, 1.8, start)
    with pytest.raises(measure.MeasureError):
        iq.divider(time, np.zeros_like(tank), divided, 1.8, start)


def test_waves_file_without_the_divider_fails(tmp_path):
    print("iq test: a wrdata file with the clock outputs alone")
    time, i_diff, q_diff = pair(90.0)
    columns = [time, 0.9 + i_diff / 2, time, 0.9 - i_diff / 2, time, 0.9 + q_diff / 2, time, 0.9 - q_diff / 2]
    path = tmp_path / iq.WAVES
    np.savetxt(path, np.column_stack(columns))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), iq.VECTORS)
