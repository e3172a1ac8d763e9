# Loop bench function tests
import importlib.util
import os
import re

import numpy as np
import pytest

from qpll import logic, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def test_code_for_interpolates_between_codes():
    table = {100: 0.80, 101: 0.805, 102: 0.810}
    assert loop.code_for(table, 0.8075) == pytest.approx(101.5)
    assert loop.volts_of(table, 100.25) == pytest.approx(0.80125)


def test_code_for_rejects_outside_and_non_monotonic():
    with pytest.raises(measure.MeasureError):
        loop.code_for({0: 0.3, 255: 1.5}, 1.6)
    with pytest.raises(measure.MeasureError):
        loop.code_for({0: 0.3, 1: 0.29, 2: 0.31}, 0.3)


def test_volts_for_finds_the_channel_on_a_rising_and_a_falling_curve():
    rising = np.polyfit([0.3, 1.5], [3.6e9, 3.9e9], 1)
    assert loop.volts_for(rising, 3.75e9) == pytest.approx(0.9, abs=1e-3)
    falling = np.polyfit([0.3, 1.5], [3.9e9, 3.6e9], 1)
    assert loop.volts_for(falling, 3.7e9) == pytest.approx(1.1, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        loop.volts_for(rising, 4.0e9)


def test_fit_tuning_through_four_points():
    rows = [{"v_int": volts, "f": 3.5e9 + 250e6 * volts + 40e6 * volts ** 2} for volts in loop.V_INT_POINTS]
    poly = loop.fit_tuning(rows)
    assert np.polyval(np.polyder(poly), 0.9) == pytest.approx(250e6 + 80e6 * 0.9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.fit_tuning(rows[:3])


def test_fit_prop_of_a_known_gain_in_either_order():
    low = {"v_int": 1.0, "v_prop": 0.875, "f": 3.75e9 - 0.45e6}
    high = {"v_int": 1.0, "v_prop": 0.925, "f": 3.75e9 + 0.45e6}
    assert loop.fit_prop(low, high) == pytest.approx(18e6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.fit_prop(high, low)
    with pytest.raises(measure.MeasureError):
        loop.fit_prop(low, dict(high, v_int=0.9))


def test_keep_bank_takes_the_code_nearest_mid_scale():
    assert loop.keep_bank({2: 196.0, 3: 140.0, 4: 90.0}) == 3
    assert loop.keep_bank({4: 90.0, 3: 140.0, 2: 196.0}) == 3
    assert loop.keep_bank({2: 196.0, 3: 70.0}) == 3
    assert loop.keep_bank({2: None, 3: 100.0}) == 3
    with pytest.raises(measure.MeasureError):
        loop.keep_bank({2: 196.0, 3: 30.0, 1: None})


def test_next_bank_moves_the_code_towards_mid_scale():
    # rising tuning: a high code asks for more frequency from the bank, so a lower bank code
    assert loop.next_bank(2, 196.0, 250e6) == 1
    assert loop.next_bank(2, 40.0, 250e6) == 3
    assert loop.next_bank(2, 196.0, -250e6) == 3


def test_running_state_takes_the_mean_of_the_qvco_nodes():
    time = np.linspace(0, 10e-9, 1001)
    waves = {"time": time,
             "v(xoscillator.xqvco.xcore.int1_i_p)": 0.7 + 0.2 * np.sin(2 * np.pi * 1e9 * time),
             "v(xchain.xoscillator.xqvco.ct_q)": np.full_like(time, 1.1),
             "v(xoscillator.xqvco.xcoils.xci.c1)": np.full_like(time, 0.3),
             "v(xoscillator.xqvco.xcore.xvi1ip.cg_int1)": np.full_like(time, 0.1),
             "v(xoscillator.xdivider.out_p)": np.full_like(time, 0.9),
             "v(vi)": np.full_like(time, 1.0)}
    state = loop.running_state(waves)
    assert sorted(state) == ["xqvco.ct_q", "xqvco.xcore.int1_i_p"]
    assert state["xqvco.xcore.int1_i_p"] == pytest.approx(0.7, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        loop.running_state({"time": time, "v(vi)": waves["v(vi)"]})


def knock_waves(start=0.0):
    """A kicked start whose swing moves the slow nodes by known steps after 2 ns."""
    time = np.linspace(start, start + 12e-9, 2401)
    built = time >= 2e-9
    waves = {"time": time, "v(xchain.xoscillator.xqvco.ct_i)": np.full_like(time, 1.14),
             "v(xchain.xoscillator.xqvco.xcore.vp_i)": np.full_like(time, 0.9)}
    steps = {"vi_i": (0.93, 0.002), "vi_q": (0.93, 0.001), "ref1": (0.547, -0.004), "x2_i_p": (1.14, -0.025)}
    steps.update({f"int{group}_i_{side}": (0.15 + 0.4 * group, -0.03 if side == "p" else 0.02)
                  for group in (1, 2) for side in "pn"})
    for node, (volts, shift) in steps.items():
        swing = 0.1 * np.sin(2 * np.pi * 3.75e9 * time) * built
        waves[f"v(xchain.xoscillator.xqvco.xcore.{node})"] = volts + shift * built + swing
    return waves, steps


def test_knock_reads_each_slow_node_from_its_operating_point():
    waves, steps = knock_waves()
    knock = loop.knock_of(waves)
    assert sorted(knock) == sorted(f"xqvco.xcore.{node}" for node in steps)
    for node, (volts, shift) in steps.items():
        assert knock[f"xqvco.xcore.{node}"][0] == pytest.approx(volts, abs=1e-9)
        assert knock[f"xqvco.xcore.{node}"][1] == pytest.approx(shift, abs=2e-3)


def test_knock_needs_a_run_from_time_zero_with_the_wells():
    with pytest.raises(measure.MeasureError):
        loop.knock_of(knock_waves(1e-9)[0])
    waves = {name: values for name, values in knock_waves()[0].items() if "vi_" not in name}
    with pytest.raises(measure.MeasureError):
        loop.knock_of(waves)


def test_slow_start_sits_the_other_side_of_the_operating_point():
    knock = {"xqvco.xcore.int1_i_p": (0.547, -0.03), "xqvco.xcore.int1_i_n": (0.547, 0.02),
             "xqvco.xcore.vi_i": (0.93, 0.002)}
    start = loop.slow_start(knock, 1.0)
    assert start["xqvco.xcore.int1_i_p"] == pytest.approx(0.577)
    assert start["xqvco.xcore.int1_i_n"] == pytest.approx(0.527)
    # the wells follow the copy's own v_int
    assert start["xqvco.xcore.vi_i"] == pytest.approx(0.998)


def test_starts_put_the_slow_nodes_at_their_start_or_operating_point():
    quiet = {"xqvco.ct_i": 1.14, "xqvco.xcore.vp_i": 0.9, "xqvco.xcore.int1_i_p": 0.5, "xqvco.xcore.vi_i": 0.93}
    knock = {"xqvco.xcore.int1_i_p": (0.547, -0.03), "xqvco.xcore.vi_i": (0.93, 0.002)}
    chain, plain = loop.starts(quiet, 1.0, 1.13, knock)
    assert chain[loop.OSCILLATOR + "xqvco.xcore.int1_i_p"] == pytest.approx(0.577)
    assert plain["xoscillator.xqvco.xcore.vi_i"] == pytest.approx(0.998)
    assert loop.OSCILLATOR + "xqvco.xcore.vp_i" not in chain
    assert chain["i_p"] - chain["i_n"] == pytest.approx(0.1)
    bare, _ = loop.starts(quiet, 1.0, 1.13)
    assert sorted(bare) == sorted([loop.OSCILLATOR + "xqvco.ct_i", "i_p", "i_n"])


def test_ic_lines_continue_every_four_nodes():
    text = loop.ic_lines({f"n{index}": 0.1 * index for index in range(6)})
    lines = text.splitlines()
    assert lines[0].startswith(".ic v(n0)=0.000000 ") and lines[1].startswith("+ v(n4)=0.400000")
    assert loop.ic_lines({}) == ""


def test_place_reference_puts_fb_behind_the_lock_point():
    fb = 1.0e-9 + loop.T_REF * np.arange(5)
    first_ref, first_edge = loop.place_reference(fb, 150e-12, 10e-12)
    assert first_edge > loop.STARTUP
    # the fb edge after the first measured reference edge sits 10 ps behind the lock point
    assert np.min(np.abs(fb - (first_edge + 160e-12))) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        loop.place_reference(fb[:1], 150e-12, 10e-12)


def test_a_loop_that_still_pumps_is_not_settled():
    print("loop: a hold with a decision sum of -52 of 128 still pumps its integral; +-16 passes")
    hold = loop.HOLD_CYCLES
    errors = 0.3e-12 * np.sin(np.arange(hold) * 2.1)
    pumping = np.array([1] * 38 + [0] * 90)[np.random.default_rng(4).permutation(hold)]
    verdict = measure.lock_verdict(errors, pumping, hold, loop.SETTLE_BOUND_PS * 1e-12, loop.DRIFT_LIMIT_PS * 1e-12,
                                   loop.SETTLED_SUM_LIMIT)
    assert verdict["balance"] == -52 and not verdict["settled"]
    # the same hold the other way, and a sum of 16 either way, which passes
    assert not measure.lock_verdict(errors, 1 - pumping, hold, 2e-12, 0.5e-12, loop.SETTLED_SUM_LIMIT)["settled"]
    for ones in (56, 72):
        near = np.array([1] * ones + [0] * (hold - ones))[np.random.default_rng(5).permutation(hold)]
        assert measure.lock_verdict(errors, near, hold, 2e-12, 0.5e-12, loop.SETTLED_SUM_LIMIT)["settled"]


def test_control_load_copies_the_varactors(tmp_path):
    text = loop.control_load(ROOT)
    assert text.count("cap_var_lvt") >= 4
    assert not re.search(r"\bd_[iq]_[pn]\b", text) and " tank " in text
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "qvco_core.sp").write_text("* empty core\n.subckt qvco_core a b\n.ends\n")
    with pytest.raises(measure.MeasureError):
        loop.control_load(str(tmp_path))


def test_integral_word_splits_integer_and_fraction():
    assert logic.integral_word(128.5) == (128 << 14) | (1 << 13)
    assert logic.integral_word(0) == 0
    with pytest.raises(ValueError):
        logic.integral_word(256)


def test_host_rows_put_the_gain_write_in_bus_order():
    rows = logic.host_rows([(50e-9, 0x1, (2 << 12) | 3)], 200e-9, 12.8e-9).splitlines()
    write = rows[2].split()
    assert float(write[0]) == pytest.approx(50e-9)
    states = [int(cell[0]) for cell in write[1:]]
    assert len(states) == len(logic.HOST)
    assert states[:3] == [1, 1, 0]
    assert states[3:7] == [0, 0, 0, 1]
    assert states[7:] == [0, 0, 1, 0] + [0] * 10 + [1, 1]
    assert float(rows[3].split()[0]) == pytest.approx(62.8e-9)


def test_integral_zero_of_the_nominal_loop():
    # 165 Hz a decision against a 0.1 ps kick at 3.75 GHz puts the zero near 0.07 MHz
    assert loop.integral_zero(165.0, 0.1e-12) == pytest.approx(70.0e3, rel=0.01)
    assert loop.integral_zero(330.0, 0.1e-12) == pytest.approx(140.0e3, rel=0.01)
    assert loop.integral_zero(165.0, 0.2e-12) == pytest.approx(35.0e3, rel=0.01)


def test_control_load_is_the_same_text_under_any_hash_seed():
    import subprocess
    import sys
    script = ("import importlib.util, sys; "
              f"spec = importlib.util.spec_from_file_location('loop_bench', {os.path.join(ROOT, 'benches', 'loop.py')!r}); "
              "module = importlib.util.module_from_spec(spec); spec.loader.exec_module(module); "
              f"sys.stdout.write(module.control_load({ROOT!r}))")
    texts = [subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True,
                            env={**os.environ, "PYTHONHASHSEED": seed}).stdout for seed in ("1", "2", "3")]
    assert texts[0] and texts[0] == texts[1] == texts[2]


def copy_with_fb(divide, drift=0.0, delay=40e-12):
    """An oscillator copy whose tank runs near 3.75 GHz, drifting by drift over the run, with fb every divide cycles."""
    time = np.linspace(0.0, 40e-9, 400001)
    frequency = 3.75e9 * (1 + drift * time / time[-1])
    phase = np.cumsum(frequency) * (time[1] - time[0])
    tank = np.sin(2 * np.pi * phase)
    fb = np.sin(2 * np.pi * (np.interp(time - delay, time, phase) / divide))
    waves = {"v(fb)": fb, "v(fb_b)": -fb, "v(i_p)": tank / 2, "v(i_n)": -tank / 2}
    return {"time": time, "waves": waves, "f": 3.75e9}


def test_fb_delay_counts_cycles_through_a_drift():
    assert 0 <= loop.fb_delay(copy_with_fb(24, drift=0.002)) < 1 / 3.75e9
    with pytest.raises(measure.MeasureError):
        loop.fb_delay(copy_with_fb(25))
    with pytest.raises(measure.MeasureError):
        loop.fb_delay(copy_with_fb(23, drift=0.002))


def test_held_start_keeps_the_loop_nodes_outside_the_oscillator():
    solution = {"vdd": 1.8, "fb": 0.0, "xpll.xloop.xbias.a": 0.83, "xpll.xchain.xfeedback.u": 1.8,
                "xpll.xchain.xoscillator.xqvco.ct_i": 1.04, "xpll.v_int": 0.88}
    held = loop.held_start(solution)
    assert sorted(held) == ["xpll.v_int", "xpll.xchain.xfeedback.u", "xpll.xloop.xbias.a"]
    assert held["xpll.xloop.xbias.a"] == 0.83
    with pytest.raises(measure.MeasureError):
        loop.held_start({"vdd": 1.8, "xpll.xchain.xoscillator.xqvco.ct_i": 1.04})


def test_same_start_takes_the_largest_difference_in_either_order():
    first = {"a": 0.5, "b": 1.0, "c": 0.2}
    loop.same_start("case", first, {"a": 0.50001, "b": 1.00003, "c": 0.2})
    for near, far in ((0.50001, 1.0003), (0.5003, 1.00001)):
        with pytest.raises(measure.MeasureError):
            loop.same_start("case", first, {"a": near, "b": far, "c": 0.2})
    with pytest.raises(measure.MeasureError):
        loop.same_start("case", first, {"a": 0.5, "b": 1.0})
    with pytest.raises(measure.MeasureError):
        loop.same_start("case", first, dict(first, d=0.0))


def test_closing_error_is_read_at_the_closing_edge():
    first_edge = 12e-9
    ref = first_edge + loop.T_REF * np.arange(loop.OPEN_CYCLES + 3)
    # fb 25 ps behind every reference edge, the closing one 40 ps
    fb = ref + 25e-12
    fb[loop.OPEN_CYCLES] = ref[loop.OPEN_CYCLES] + 40e-12
    assert loop.closing_error(ref, fb, first_edge, 15e-12) == pytest.approx(25e-12, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        loop.closing_error(ref[:loop.OPEN_CYCLES], fb, first_edge, 15e-12)
