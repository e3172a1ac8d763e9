# Tests of the netlist rewriting
import pytest

from qpll import netlist

VAR = "sky130_fd_pr__cap_var_lvt"


def test_parallel_fingers_become_one_instance():
    text = "\n".join([".subckt core a b vss",
                      f"X1 a b vss {VAR} w=2 l=0.25",
                      "X2 a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
                      f"X3 a b vss {VAR} w=2 l=0.25",
                      f"X4 a b vss {VAR} w=2 l=0.25 vm=3",
                      ".ends core"])
    merged, removed = netlist.merge_varactors(text)
    assert removed == 2
    assert f"X1 a b vss {VAR} w=2 l=0.25 vm=5" in merged.split("\n")
    assert "X3" not in merged and "X4" not in merged
    assert "X2 a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4" in merged


def test_other_nets_sizes_and_subcircuits_stay_apart():
    text = "\n".join([".subckt one a b c vss",
                      f"X1 a b vss {VAR} w=2 l=0.25",
                      f"X2 b a vss {VAR} w=2 l=0.25",
                      f"X3 a c vss {VAR} w=2 l=0.25",
                      f"X4 a b vss {VAR} w=1.5 l=0.25",
                      ".ends one",
                      ".subckt two a b vss",
                      f"X5 a b vss {VAR} w=2 l=0.25",
                      ".ends two"])
    merged, removed = netlist.merge_varactors(text)
    assert removed == 0
    assert merged == text


def test_continued_lines_are_left_alone():
    text = "\n".join([f"X1 a b vss {VAR}", "+ w=2 l=0.25", f"X2 a b vss {VAR} w=2 l=0.25"])
    merged, removed = netlist.merge_varactors(text)
    assert removed == 0 and merged == text


@pytest.mark.parametrize("line", [f"X1 a b vss {VAR} w=2", f"X1 a b vss {VAR} w=2 l=0.25 m=4",
                                  f"X1 a b vss {VAR} w=two l=0.25", f"X1 a b vss {VAR} w=2 l"])
def test_garbled_varactors_fail(line):
    with pytest.raises(netlist.NetlistError):
        netlist.merge_varactors(line)


NFET = "sky130_fd_pr__nfet_01v8_lvt"


def test_fingers_in_either_orientation_become_one_device():
    text = "\n".join([".subckt pair d g s vss",
                      f"X1 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15",
                      f"X2 s g d vss {NFET} ad=3 pd=7 as=0.5 ps=3 w=5 l=0.15",
                      f"X3 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=2 l=0.15",
                      ".ends pair"])
    merged, removed = netlist.merge_fingers(text)
    assert removed == 1
    lines = merged.split("\n")
    assert lines[1] == f"X1 d g s vss {NFET} w=10 l=0.15 nf=2 ad=1.5 as=5 pd=7 ps=13"
    assert lines[2] == f"X3 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=2 l=0.15"


def test_fingers_on_other_gates_or_devices_with_nf_stay_apart():
    text = "\n".join([f"X1 d g1 s vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15",
                      f"X2 d g2 s vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15",
                      f"X3 d g1 s vss {NFET} w=10 l=0.15 nf=2 ad=1 pd=4 as=2 ps=6",
                      f"X4 d g1 s vss sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15"])
    merged, removed = netlist.merge_fingers(text)
    assert removed == 0 and merged == text


@pytest.mark.parametrize("line", [f"X1 d g s {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15",
                                  f"X1 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=five l=0.15",
                                  f"X1 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l"])
def test_garbled_fingers_fail(line):
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(line)


def test_only_the_named_cells_are_rewritten():
    finger = f"{NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15"
    text = "\n".join([".subckt core d g s vss", f"X1 d g s vss {finger}", f"X2 d g s vss {finger}", ".ends core",
                      ".subckt other d g s vss", f"X1 d g s vss {finger}", f"X2 d g s vss {finger}", ".ends other"])
    merged, removed = netlist.merge_fingers(text, cells={"core"})
    assert removed == 1
    assert merged.split("\n")[5:] == text.split("\n")[6:]
