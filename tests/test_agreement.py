# Model against the settling runs of the loop bench
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import agreement  # noqa: E402
from qpll import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BASE = dict(k_prop=20e6, slope=0.2e9, dac_step=4.7e-3, pole=0.3e6, kick=0.1e-12, band=1, bank=2,
            integral=120.0, gain=2, kick_setting=1, start=0)


def settling_case(corner):
    """Conditions as the loop bench passes them, and the run's phase errors (s), from a case file."""
    conditions, errors = {}, []
    with open(os.path.join(CASES, f"settling_{corner}.txt")) as handle:
        for line in handle:
            if line.startswith("#"):
                continue
            if "=" in line:
                name, value = (part.strip() for part in line.split("="))
                if name.startswith("kick_shares_"):
                    conditions.setdefault("kick_shares", {})[int(name[-1])] = [float(x) for x in value.split()]
                else:
                    conditions[name] = int(value) if name == "bank" else float(value)
            else:
                errors.append(float(line.split()[0]) * 1e-12)
    conditions.update(band=1, gain=2, kick_setting=1, start=1, step=10e-12, decisions=100, rate=1)
    return conditions, np.array(errors)


def test_packets_keep_measured_shares_and_scale_the_rest():
    print("agreement: measured shares kept, other settings scaled, a single cycle without shares")
    plain = agreement.packets(0.1e-12, None)
    assert plain[1] == (0.1e-12,) and plain[2] == pytest.approx((0.2e-12,), abs=1e-20) and plain[0] == (0.0,)
    measured = agreement.packets(0.1e-12, {2: [0.05e-12, 0.15e-12]})
    assert measured[2] == (0.05e-12, 0.15e-12)
    assert measured[1] == pytest.approx((0.025e-12, 0.075e-12), abs=1e-20)
    assert measured[3] == pytest.approx((0.075e-12, 0.225e-12), abs=1e-20)
    both = agreement.packets(0.1e-12, {1: [0.04e-12], 2: [0.3e-12]})
    assert both[1] == (0.04e-12,) and both[2] == (0.3e-12,)


def test_packets_refuse_garbled_shares():
    print("agreement: empty, non-finite, wrong-way and unknown-setting shares fail")
    for shares in ({2: []}, {2: [math.nan]}, {2: [-0.1e-12, 0.05e-12]}, {5: [0.1e-12]}):
        with pytest.raises(ValueError):
            agreement.packets(0.1e-12, shares)


def test_spread_packet_slews_at_its_sum_after_its_length():
    print("agreement: a packet over two cycles slews at its sum once both shares are in")
    spread = agreement.phase_errors(**dict(BASE, kick_shares={1: [0.02e-12, 0.08e-12]}, held=0)) * 1e12
    single = agreement.phase_errors(**dict(BASE, held=0)) * 1e12
    assert spread[0] - spread[1] == pytest.approx(0.02, rel=0.05)
    assert spread[1] - spread[2] == pytest.approx(0.10, rel=0.05)
    assert spread[10] - spread[30] == pytest.approx(single[10] - single[30], rel=0.05)
    assert spread[10] - spread[30] == pytest.approx(20 * 0.1, rel=0.1)


def test_packet_tail_slews_at_the_whole_packet():
    print("agreement: two shares and a tail halving each cycle slew at the whole packet, 0.08 ps a cycle")
    tailed = agreement.phase_errors(**dict(BASE, kick_shares={1: [0.02e-12, 0.03e-12]}, tail_ratio=0.5, held=0))
    whole = agreement.phase_errors(**dict(BASE, kick_shares={1: [0.08e-12]}, held=0))
    assert (tailed[20] - tailed[40]) * 1e12 == pytest.approx(20 * 0.08, rel=0.05)
    assert (tailed[20] - tailed[40]) == pytest.approx(whole[20] - whole[40], rel=0.05)
    # the first cycles hold only the listed shares
    assert (tailed[1] - tailed[2]) * 1e12 == pytest.approx(0.05, rel=0.05)
    with pytest.raises(ValueError):
        agreement.phase_errors(**dict(BASE, tail_ratio=1.0))


def test_held_whole_code_slows_the_oscillator_by_its_fraction():
    print("agreement: three logic cycles at the whole code of 120.75 put fb later by the known amount")
    fast = dict(BASE, integral=120.75, pole=1e9, kick=1e-15)
    held = agreement.phase_errors(**dict(fast, held=3)) * 1e12
    free = agreement.phase_errors(**dict(fast, held=0)) * 1e12
    # 0.75 of a 4.7 mV step at 0.2 GHz/V is 0.705 MHz, 1.203 ps in each reference cycle at 3.75 GHz
    per_cycle = 0.75 * 4.7e-3 * 0.2e9 / 3.75e9 * 6.4e-9 * 1e12
    assert held[6] - held[0] == pytest.approx(6 * per_cycle, rel=0.02)
    # without the hold the modulator starts at 121, a quarter of a code high
    assert free[6] - free[0] == pytest.approx(-6 * per_cycle / 3, rel=0.02)


def test_dac_offset_moves_the_channel_and_the_start_sets_when():
    print("agreement: a modulated mean 0.1 mV low slews fb late at once from it, and after the filter from the table")
    quiet = dict(BASE, kick=1e-15, gain=0, held=0, pole=1e9)
    per_cycle = 0.1e-3 * 0.2e9 / 3.75e9 * 6.4e-9 * 1e12
    at_mean = agreement.phase_errors(**dict(quiet, dac_offset=-0.1e-3, start_offset=-0.1e-3)) * 1e12
    # less the 0.001 ps kick of each decision
    assert at_mean[10] - at_mean[0] == pytest.approx(10 * (per_cycle - 0.001), rel=0.005)
    slow = dict(quiet, pole=0.05e6)
    from_table = agreement.phase_errors(**dict(slow, dac_offset=-0.1e-3)) * 1e12
    plain = agreement.phase_errors(**slow) * 1e12
    assert from_table[2] - plain[2] == pytest.approx(0.0, abs=0.02 * per_cycle)
    assert 0 < from_table[99] - plain[99] < 99 * per_cycle
    with pytest.raises(ValueError):
        agreement.phase_errors(**dict(quiet, dac_offset=math.nan))


@pytest.mark.parametrize("corner, early, bound", [("tt", 50, 0.5e-12), ("ss", 100, 5e-12), ("ff", 100, 2e-12)])
def test_model_follows_the_settling_runs(corner, early, bound):
    conditions, measured = settling_case(corner)
    modelled = agreement.phase_errors(**conditions)
    difference = measure.model_difference(measured, modelled, 100, 10e-12)
    print(f"agreement: {corner}: model_error_pct {difference:.2f}, "
          f"largest difference over the first {early} edges {np.max(np.abs(measured - modelled)[:early]) * 1e12:.2f} ps")
    assert np.max(np.abs(measured - modelled)[:early]) < bound


def test_model_meets_the_row_against_the_settling_run_with_breakpoints():
    conditions, measured = settling_case("tt_breakpoints")
    difference = measure.model_difference(measured, agreement.phase_errors(**conditions), 100, 10e-12)
    print(f"agreement: tt with the breakpoint source: model_error_pct {difference:.2f}")
    assert difference < 20
