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


def environment(folder):
    return qvco.corner.Corner(name="tt", vdd=1.8, temp=27.0, header="/run/header.spice", netlist="/run/cells.spice",
                              folder=str(folder), root=ROOT)


def write_run(folder, name, columns, frequency=3.2e9, cycles=12):
    """An oscillator.txt under folder/name with one wrdata column pair per waveform in columns."""
    time = np.arange(0.0, cycles / frequency, STEP)
    angle = 2 * np.pi * frequency * time + 0.4
    table = []
    for column in columns:
        table += [time, column(angle)]
    os.makedirs(os.path.join(folder, name), exist_ok=True)
    np.savetxt(os.path.join(folder, name, "oscillator.txt"), np.column_stack(table), fmt="%.9e")


def clock_columns(i_peak, q_peak, i_offset=0.0):
    """Tanks at 0.8 V and clock pins around 0.9 V, each pin carrying half its pair's differential peak."""
    tank = [lambda a: 1.1 + 0.4 * np.sin(a), lambda a: 1.1 - 0.4 * np.sin(a),
            lambda a: 1.1 + 0.4 * np.cos(a), lambda a: 1.1 - 0.4 * np.cos(a)]
    clock = [lambda a: 0.9 + (i_offset + i_peak * np.sin(a)) / 2, lambda a: 0.9 - (i_offset + i_peak * np.sin(a)) / 2,
             lambda a: 0.9 + q_peak / 2 * np.cos(a), lambda a: 0.9 - q_peak / 2 * np.cos(a)]
    return tank + clock


def test_clock_outputs_read_each_differential_pair(tmp_path):
    print("qvco test: clock outputs from a written run, I smaller than Q and then Q smaller than I")
    env = environment(tmp_path)
    point = qvco.Point("edge_12g5_low", 0, 7, 0.3, 200, 18e-9, 4.5e-9, 2.8e9)
    write_run(tmp_path, point.name, clock_columns(0.55, 0.7))
    time, outputs = qvco.clock_outputs(env, point)
    assert np.max(outputs["ck_i"]) == pytest.approx(0.55, abs=1e-3)
    assert measure.smallest_swing(time, outputs)[:2] == (pytest.approx(0.55, abs=1e-3), "ck_i")
    write_run(tmp_path, point.name, clock_columns(0.7, 0.55))
    time, outputs = qvco.clock_outputs(env, point)
    assert measure.smallest_swing(time, outputs)[:2] == (pytest.approx(0.55, abs=1e-3), "ck_q")


def test_clock_peak_of_either_sign(tmp_path):
    print("qvco test: an offset on the I clock, of either sign")
    env = environment(tmp_path)
    point = qvco.Point("edge_15g_high", 1, 0, 1.494, 200, 18e-9, 4.5e-9, 4.1e9)
    for offset, sign in ((0.1, "-"), (-0.1, "+")):
        write_run(tmp_path, point.name, clock_columns(0.7, 0.7, i_offset=offset))
        time, outputs = qvco.clock_outputs(env, point)
        assert measure.smallest_swing(time, outputs) == (pytest.approx(0.6, abs=1e-3), "ck_i", sign)


def test_a_dead_oscillator_gives_a_small_clock_swing(tmp_path):
    print("qvco test: a run whose outputs rest at their common mode")
    env = environment(tmp_path)
    point = qvco.Point("edge_15g_low", 1, 7, 0.3, 200, 18e-9, 4.5e-9, 3.4e9)
    write_run(tmp_path, point.name, clock_columns(0.002, 0.0, i_offset=0.01))
    time, outputs = qvco.clock_outputs(env, point)
    volts, _, _ = measure.smallest_swing(time, outputs)
    assert 0.0 <= volts < 0.01


def test_missing_or_short_clock_file_fails(tmp_path):
    print("qvco test: no file, and a file with the tanks alone")
    env = environment(tmp_path)
    point = qvco.Point("edge_12g5_high", 0, 0, 1.494, 200, 18e-9, 4.5e-9, 3.4e9)
    with pytest.raises(measure.MeasureError):
        qvco.clock_outputs(env, point)
    write_run(tmp_path, point.name, clock_columns(0.7, 0.7)[:4])
    with pytest.raises(measure.MeasureError):
        qvco.clock_outputs(env, point)


def test_smallest_clock_over_runs_in_both_orders():
    print("qvco test: one band's edge worse, then the other's")
    for low, high in ((0.42, 0.61), (0.61, 0.42)):
        swings = {"edge_12g5_low": (0.8, "ck_i", "+"), "edge_15g_low": (low, "ck_q", "-"),
                  "edge_15g_high": (high, "ck_i", "+")}
        volts, run, output, sign = qvco.smallest_clock(swings)
        assert volts == 0.42
        assert (run, output, sign) == (("edge_15g_low", "ck_q", "-") if low < high else ("edge_15g_high", "ck_i", "+"))
    with pytest.raises(measure.MeasureError):
        qvco.smallest_clock({})


def parallel_tank(frequency, resistance=400.0, inductance=2.5e-9, capacitance=1.0e-12, series=0.0):
    """Differential voltage of a parallel RLC, with series loss in the coil, for 1 A in."""
    omega = 2 * np.pi * np.asarray(frequency)
    admittance = 1 / resistance + 1j * omega * capacitance + 1 / (series + 1j * omega * inductance)
    return 1 / admittance


def test_tank_resistance_of_a_known_tank_off_resonance():
    print("qvco test: 400 ohm in parallel, read 7 % below resonance")
    frequency = np.array([2.9e9, 2.95e9, 3.0e9])
    voltage = parallel_tank(frequency)
    assert qvco.tank_resistance(frequency, voltage.real, voltage.imag, 2.95e9) == pytest.approx(400.0, rel=1e-9)
    assert abs(voltage[1]) < 300.0


def test_tank_resistance_with_coil_loss_between_points():
    print("qvco test: coil loss, read between sweep points")
    frequency = np.linspace(3.1e9, 3.2e9, 3)
    voltage = parallel_tank(frequency, resistance=2000.0, series=5.0)
    target = 3.17e9
    expected = 1 / np.real(1 / parallel_tank(target, resistance=2000.0, series=5.0))
    assert qvco.tank_resistance(frequency, voltage.real, voltage.imag, target) == pytest.approx(expected, rel=1e-3)


def test_tank_resistance_rejects_gain_outside_and_garbled():
    print("qvco test: swapped tank pins, a frequency outside the sweep, not a number")
    frequency = np.array([2.9e9, 2.95e9, 3.0e9])
    voltage = parallel_tank(frequency)
    with pytest.raises(measure.MeasureError):
        qvco.tank_resistance(frequency, -voltage.real, -voltage.imag, 2.95e9)
    with pytest.raises(measure.MeasureError):
        qvco.tank_resistance(frequency, voltage.real, voltage.imag, 3.1e9)
    broken = voltage.real.copy()
    broken[1] = np.nan
    with pytest.raises(measure.MeasureError):
        qvco.tank_resistance(frequency, broken, voltage.imag, 2.95e9)
    with pytest.raises(measure.MeasureError):
        qvco.tank_resistance(frequency[:2], voltage.real, voltage.imag, 2.95e9)


def test_params_place_the_shunts_only_when_asked():
    env = environment("/tmp")
    plain = qvco.Point("edge_12g5_low", 0, 7, 0.3, 200, 18e-9, 4.5e-9, 2.8e9)
    shunted = qvco.Point("shunt_12g5", 0, 7, 0.3, 200, 18e-9, 4.5e-9, 2.8e9, shunt=412.5)
    assert "Rshunt" not in qvco.params_text(env, plain, 1.8)
    text = qvco.params_text(env, shunted, 1.8)
    assert "Rshunt_i i_p i_n 4.125000e+02\n" in text
    assert "Rshunt_q q_p q_n 4.125000e+02\n" in text


def test_tank_loss_runs_the_ac_deck_at_the_edge_frequency(tmp_path, monkeypatch):
    print("qvco test: the AC run's parameters and its output")
    env = environment(tmp_path)
    runs = []

    def fake_run(deck, folder, name, timeout):
        params = open(os.path.join(folder, "params.sp")).read()
        runs.append((name, deck, params))
        frequency = np.array([0.99, 1.0, 1.01]) * 2.95e9
        voltage = parallel_tank(frequency, resistance=350.0)
        np.savetxt(os.path.join(folder, "tank_loss.txt"),
                   np.column_stack([frequency, voltage.real, frequency, voltage.imag]), fmt="%.9e")
        return "log"

    monkeypatch.setattr(qvco.spice, "run", fake_run)
    point = qvco.Point("loss_12g5", 0, 7, 0.3, 200, 18e-9, 4.5e-9, 2.8e9)
    assert qvco.tank_loss(env, point, 2.95e9) == pytest.approx(350.0, rel=1e-6)
    name, deck, params = runs[0]
    assert name == "tank_loss"
    assert "Vbp vbp 0 {vdd}" in deck and "Itank i_n i_p" in deck
    assert ".param f_tank=2.950000e+09\n" in params
    assert "bank2=1 bank1=1 bank0=1" in params


def test_tank_loss_of_a_garbled_output_fails(tmp_path, monkeypatch):
    env = environment(tmp_path)

    def fake_run(deck, folder, name, timeout):
        with open(os.path.join(folder, "tank_loss.txt"), "w") as handle:
            handle.write(" 2.9e9 300.0 2.9e9 1.0\n 2.95e9 not-a-number 2.95e9 2.0\n")
        return "log"

    monkeypatch.setattr(qvco.spice, "run", fake_run)
    with pytest.raises(measure.MeasureError):
        qvco.tank_loss(env, qvco.Point("loss_15g", 1, 7, 0.3, 200, 18e-9, 4.5e-9, 3.4e9), 2.95e9)


def test_shunt_start_at_the_low_edge(tmp_path, monkeypatch):
    print("qvco test: the shunted run at the low edge, in the intended mode and in phase")
    env = environment(tmp_path)
    simulated = []
    monkeypatch.setattr(qvco, "tank_loss", lambda env, point, f_tank: 480.0)
    for lead, expected in ((90.0, 1), (0.0, 0)):
        def fake_simulate(env, point, core_only=False):
            simulated.append(point)
            return tanks(3.4e9, lead, amplitude=0.5)

        monkeypatch.setattr(qvco, "simulate", fake_simulate)
        resistance, flag, reason = qvco.shunt_start(env, "15g", 3.4e9)
        assert (resistance, flag) == (480.0, expected), reason
    point = simulated[0]
    assert (point.band, point.code, point.shunt) == (1, qvco.CODES - 1, 480.0)
    assert point.v_int == pytest.approx(qvco.DAC_LOW * 1.8)
    assert (point.steps, point.stop, point.window) == (qvco.EDGE_STEPS, qvco.EDGE_STOP, qvco.EDGE_WINDOW)
