# ngspice log check tests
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
