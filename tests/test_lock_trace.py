# Lock-from-reset trace and its plot
import sys
import types
from pathlib import Path

import pytest

from model import runs

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_lock  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "lock_from_reset"
PERIOD = 6.4e-9


@pytest.mark.parametrize("error, wrapped", [(1e-12, 1e-12), (-1e-12, -1e-12), (PERIOD + 1e-12, 1e-12),
                                            (-PERIOD - 1e-12, -1e-12), (3.3e-9, -3.1e-9), (-3.3e-9, 3.1e-9),
                                            (2 * PERIOD + 0.5e-9, 0.5e-9)])
def test_phase_wraps_to_half_a_period(error, wrapped):
    print(f"trace: {error * 1e12:g} ps wraps to {wrapped * 1e12:g} ps")
    assert runs.wrap_phase(error, PERIOD) == pytest.approx(wrapped, abs=1e-18)


@pytest.mark.parametrize("state, gear, lock, step", [
    (2, 0, 0, "oscillator"), (3, 0, 0, "oscillator"), (4, 0, 0, "oscillator"), (5, 0, 0, "bank_search"),
    (6, 0, 0, "gears_1_2"), (6, 1, 0, "gears_1_2"), (6, 2, 0, "gear_3"), (7, 0, 0, "calibration"),
    (1, 0, 0, "tracking"), (1, 0, 1, "locked"), (8, 0, 0, "failed"), (0, 0, 0, "idle")])
def test_step_from_status(state, gear, lock, step):
    print(f"trace: state {state}, gear {gear}, lock {lock} is {step}")
    assert runs.sequencer_step(state << 8 | gear << 12 | lock, lock) == step


def test_step_refuses_an_unknown_state():
    print("trace: state 9 fails")
    with pytest.raises(runs.RunError):
        runs.sequencer_step(9 << 8, 0)


def word(state, lock=0, dac=128, bank=4):
    """Harness word with STATUS in rdata and a few outputs."""
    return state << 8 | lock | lock << 18 | 1 << 19 | dac << 22 | 1 << 30 | bank << 31 | 1 << 34


def fake_run(trace, words):
    plant = types.SimpleNamespace(period=PERIOD)
    for index, value in enumerate(words):
        plant.time_s = (index + 1) * 12.8e-9
        plant.frequency_hz = 3.75e9 + 1e6 * (index - 2)
        plant.errors_s = (0.0, PERIOD + 2e-12 * index)
        trace(value, plant)


def test_trace_rows_take_the_state_one_cycle_late_and_stop_after_lock():
    print("trace: rows from words, state from the next rdata, two rows after lock")
    trace = runs.Trace(3.75e9, after=2)
    fake_run(trace, [word(5), word(5), word(6), word(1), word(1, lock=1), word(1, lock=1), word(1, lock=1),
                     word(1, lock=1), word(1, lock=1)])
    rows = trace.rows()
    assert [row[-1] for row in rows] == ["bank_search", "gears_1_2", "tracking", "tracking", "locked", "locked",
                                         "locked"]
    assert rows[0][:3] == pytest.approx((12.8e-9, -2e6, 0.0), abs=1e-18)
    assert rows[3][1:3] == pytest.approx((1e6, 6e-12), abs=1e-18)
    assert rows[4][3:9] == (1, 4, 128, 1, 0, 1)


def test_trace_without_lock_keeps_every_cycle():
    print("trace: a run without lock keeps all its rows")
    trace = runs.Trace(3.75e9, after=2)
    fake_run(trace, [word(3)] * 5 + [word(8)] * 3)
    assert [row[-1] for row in trace.rows()] == ["oscillator"] * 4 + ["failed"] * 4


def test_written_trace_reads_back(tmp_path):
    print("trace: a written table reads back with its corner")
    trace = runs.Trace(3.75e9, after=3)
    fake_run(trace, [word(state) for state in (3, 4, 5, 5, 6, 6, 7, 6)] + [word(1)] * 3 + [word(1, lock=1)] * 6)
    path = tmp_path / "lock_from_reset.txt"
    assert trace.write(path, "lock from reset, corner ss, test") == 15
    corner, table, steps = plot_lock.read_reset_table(path)
    assert corner == "ss" and table.shape == (15, 9) and steps[-1] == "locked" and steps[0] == "oscillator"
    assert table[3, 1] == pytest.approx(1e6) and table[5, 2] == pytest.approx(10e-12)


def test_reader_takes_the_committed_case():
    print("trace: the committed case reads")
    corner, table, steps = plot_lock.read_reset_table(CASES / "good.txt")
    assert corner == "tt" and table.shape == (30, 9) and steps[-1] == "locked"


def test_reader_marks_the_worst_run_of_the_sweep(tmp_path):
    print("trace: a table of the sweep's worst run reads as that corner's worst")
    path = tmp_path / "lock_from_reset_worst.txt"
    path.write_text((CASES / "good.txt").read_text().replace("corner tt", "corner ff, worst lock over the sweep", 1)
                    .replace("# ", "# worst lock from reset over the channel sweep, ", 1))
    corner, table, steps = plot_lock.read_reset_table(path)
    assert corner == "ff worst" and table.shape == (30, 9)


def test_plot_of_corners_and_their_worst_runs(tmp_path):
    print("trace: a plot of a corner's run beside its worst sweep run")
    worst = tmp_path / "worst.txt"
    worst.write_text((CASES / "good.txt").read_text().replace("# ", "# worst lock over the sweep, ", 1))
    output = tmp_path / "lock.png"
    plot_lock.plot_reset([CASES / "good.txt", worst], output, "test")
    assert output.stat().st_size > 10000


@pytest.mark.parametrize("name", ["missing.txt", "no_corner.txt", "missing_column.txt", "bad_number.txt",
                                  "unknown_step.txt", "short_row.txt", "time_backwards.txt", "few_rows.txt"])
def test_reader_fails_on_a_missing_or_garbled_table(name):
    print(f"trace: {name} fails")
    with pytest.raises(plot_lock.TableError):
        plot_lock.read_reset_table(CASES / name)


def test_plot_of_three_corners(tmp_path):
    print("trace: a plot of three tables")
    paths = []
    for corner in ("tt", "ss", "ff"):
        path = tmp_path / f"{corner}.txt"
        path.write_text((CASES / "good.txt").read_text().replace("corner tt", f"corner {corner}"))
        paths.append(path)
    output = tmp_path / "lock.png"
    plot_lock.plot_reset(paths, output, "test")
    assert output.stat().st_size > 10000


def test_plot_refuses_a_garbled_table(tmp_path):
    print("trace: the plot fails on a garbled table and writes nothing")
    output = tmp_path / "lock.png"
    with pytest.raises(plot_lock.TableError):
        plot_lock.plot_reset([CASES / "good.txt", CASES / "bad_number.txt"], output, "test")
    assert not output.exists()
