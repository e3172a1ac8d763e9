# ngspice log check tests
import os

import numpy as np
import pytest

from qpll import spice

OVERFLOW = "Error: 788.869 out of range for cosh\n    in line b.xload.xviin.bcg\n"


def test_varactor_overflow_before_the_transient_passes():
    spice.check_log("Circuit: x\n" + OVERFLOW + "\nInitial Transient Solution\nv(a) = 1\n", "case")


def test_varactor_overflow_in_the_transient_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("Circuit: x\nInitial Transient Solution\n" + OVERFLOW, "case")


def test_other_errors_and_failed_measures_fail():
    with pytest.raises(spice.SimulationError):
        spice.check_log("Error: unknown subckt: xdac\nInitial Transient Solution\n", "case")
    with pytest.raises(spice.SimulationError):
        spice.check_log("Initial Transient Solution\ntau failed\n", "case")
    with pytest.raises(spice.SimulationError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\n", "case")


def test_measures_must_all_be_there():
    assert spice.measures("tau = 1.5e-06\n", ["tau"]) == {"tau": 1.5e-06}
    with pytest.raises(spice.SimulationError):
        spice.measures("tau = 1.5e-06\n", ["tau", "delay"])


STOPPED_LOG = ("Initial Transient Solution\n"
               "doAnalyses: TRAN:  Timestep too small; time = 1.25e-14, timestep = 1.25e-22: "
               "trouble with node \"xload.xvpqn.p2\"\n")


def test_a_transient_stopped_in_its_first_picosecond_is_a_start_failure():
    assert spice.stopped_at_start(STOPPED_LOG)
    assert not spice.stopped_at_start(STOPPED_LOG.replace("1.25e-14", "2.5e-09"))
    assert not spice.stopped_at_start(STOPPED_LOG.replace("1.25e-14", "1e-12"))
    assert not spice.stopped_at_start("Initial Transient Solution\nv(a) = 1\n")
    assert spice.stopped_at_start("Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; "
                                  "initial timepoint: trouble with node \"vss#branch\"\n")
    # a stop later on is still a failed run for check_log
    with pytest.raises(spice.SimulationError):
        spice.check_log(STOPPED_LOG.replace("1.25e-14", "2.5e-09"), "case")


def test_run_deck_writes_the_first_step_beside_the_deck(tmp_path):
    deck = tmp_path / "charge.sp"
    deck.write_text("* charge\n.include params.sp\nV1 a 0 PULSE(0 {level} 0 1p 1p 10n 20n)\nR1 a b 1k\nC1 b 0 1p\n"
                    ".tran {first_step} 2n 0 10p\n.meas tran final find v(b) at=2n\n.end\n")
    log = spice.run_deck(str(deck), str(tmp_path / "run"), ".param level=1.5\n", 60, 1e-12)
    assert spice.measures(log, ["final"])["final"] == pytest.approx(1.5 * (1 - np.exp(-2)), rel=1e-3)
    assert (tmp_path / "run" / "params.sp").read_text() == ".param level=1.5\n.param first_step=1.000e-12\n"


def test_run_deck_needs_its_deck(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_deck(str(tmp_path / "none.sp"), str(tmp_path / "run"), "", 60)


def test_spiceinit_is_written_whole_and_replaced_when_different(tmp_path):
    spice.write_spiceinit(str(tmp_path))
    target = tmp_path / ".spiceinit"
    assert target.read_text() == spice.SPICEINIT
    assert "ngbehavior=hsa" in target.read_text()
    target.write_text("set num_threads=1\n")
    spice.write_spiceinit(str(tmp_path))
    assert target.read_text() == spice.SPICEINIT
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_initial_solution_reads_node_voltages_and_skips_branches():
    with open(os.path.join(CASES, "initial_solution.log")) as handle:
        solution = spice.initial_solution(handle.read())
    assert len(solution) == 11
    assert solution["vdd"] == 1.89
    assert solution["xpll.xloop.xbias.b"] == pytest.approx(0.59205)
    assert solution["xpll.xloop.xlogic_clock.f"] == pytest.approx(8.34483e-13)
    assert solution["xpll.xchain.xoscillator.xqvco.xcore.hb_i"] == pytest.approx(1.18002)
    assert not any("#" in node for node in solution)


def test_initial_solution_stops_at_the_end_of_its_table():
    text = "Initial Transient Solution\n\nNode  Voltage\n----  -------\na  1\nb  -0.5\n\nNo. of Data Rows : 3\nc 2\n"
    assert spice.initial_solution(text) == {"a": 1.0, "b": -0.5}


def test_initial_solution_missing_or_garbled_fails():
    with pytest.raises(spice.SimulationError):
        spice.initial_solution("Circuit: x\nNo. of Data Rows : 3\n")
    with pytest.raises(spice.SimulationError):
        spice.initial_solution("Initial Transient Solution\n\nNode  Voltage\n----  -------\na  1\nb  1.2.3\n")
    with pytest.raises(spice.SimulationError):
        spice.initial_solution("Initial Transient Solution\n\nNode  Voltage\n----  -------\na  1  2\n")
    with pytest.raises(spice.SimulationError):
        spice.initial_solution("Initial Transient Solution\n\nNode  Voltage\n----  -------\n\n")


def test_run_deck_tries_smaller_steps_then_a_tighter_tolerance(tmp_path, monkeypatch):
    deck = tmp_path / "start.sp"
    deck.write_text("* start\n.include params.sp\n.end\n")
    tries = []

    def fake_run(text, folder, name, timeout, init):
        assert init == spice.SPICEINIT
        params = (tmp_path / "run" / "params.sp").read_text()
        tries.append(params)
        if "reltol" not in params:
            raise spice.StartError("stopped at 1e-15 s")
        return "done"

    monkeypatch.setattr(spice, "run", fake_run)
    assert spice.run_deck(str(deck), str(tmp_path / "run"), "", 60, 1e-12, (2e-13,)) == "done"
    assert tries == [".param first_step=1.000e-12\n", ".param first_step=2.000e-13\n",
                     ".param first_step=2.000e-13\n.options reltol=1e-4\n"]

    tries.clear()
    monkeypatch.setattr(spice, "START_OPTIONS", ".options gmin=1e-12\n")
    with pytest.raises(spice.StartError):
        spice.run_deck(str(deck), str(tmp_path / "run"), "", 60, 1e-12, (2e-13,))
    assert len(tries) == 3


def test_run_deck_hands_its_spiceinit_to_the_run(tmp_path, monkeypatch):
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain\n.include params.sp\n.end\n")
    seen = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name, timeout, init: seen.append(init) or "done")
    spice.run_deck(str(deck), str(tmp_path / "run"), "", 60, init=spice.ACCURATE_SPICEINIT)
    assert seen == [spice.ACCURATE_SPICEINIT]
    assert "xtrtol" not in spice.ACCURATE_SPICEINIT and "xtrtol=7" in spice.SPICEINIT
    spice.write_spiceinit(str(tmp_path), spice.ACCURATE_SPICEINIT)
    assert (tmp_path / ".spiceinit").read_text() == spice.ACCURATE_SPICEINIT
