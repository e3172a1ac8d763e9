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


def test_fit_tuning_gain_of_a_known_line():
    rows = [{"v_int": volts, "v_prop": 0.9, "f": 3.5e9 + 250e6 * volts} for volts in loop.V_INT_POINTS]
    rows.append({"v_int": 0.9, "v_prop": 1.1, "f": 3.5e9 + 250e6 * 0.9 + 0.2 * 20e6})
    poly, k_prop = loop.fit_tuning(rows, 0.9)
    assert np.polyval(np.polyder(poly), 0.9) == pytest.approx(250e6, rel=1e-6)
    assert k_prop == pytest.approx(20e6, rel=1e-6)


def test_fit_tuning_takes_the_integral_rows_at_the_corner_rest():
    # at 1.71 V v_prop rests at 0.855 V; the proportional copy sits 0.2 V above it
    rest = 0.855
    rows = [{"v_int": volts, "v_prop": rest, "f": 3.5e9 + 250e6 * volts} for volts in loop.V_INT_POINTS]
    rows.append({"v_int": 0.9, "v_prop": rest + 0.2, "f": 3.5e9 + 250e6 * 0.9 + 0.2 * 20e6})
    poly, k_prop = loop.fit_tuning(rows, rest)
    assert np.polyval(poly, 0.9) == pytest.approx(3.5e9 + 225e6, rel=1e-9)
    assert k_prop == pytest.approx(20e6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.fit_tuning(rows, 0.9)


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


def test_filter_final_of_a_known_exponential():
    pole, start, final = 0.36e6, 1.2475, 1.2466
    tau = 1 / (2 * np.pi * pole)
    level = final + (start - final) * np.exp(-1.15e-6 / tau)
    assert loop.filter_final(start, level, 1.15e-6, pole) == pytest.approx(final, abs=1e-7)
    # a pole off by two misses the final level by more than a tenth of the step
    assert abs(loop.filter_final(start, level, 1.15e-6, pole / 2) - final) > 1e-4
    assert loop.filter_final(final, final, 1.15e-6, pole) == pytest.approx(final)


def test_filter_final_needs_a_pole_and_a_time():
    with pytest.raises(measure.MeasureError):
        loop.filter_final(1.0, 1.1, 1e-6, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.filter_final(1.0, 1.1, 0.0, 0.36e6)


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
