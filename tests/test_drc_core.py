# Tests of the drawn core's marker check
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import drc_core  # noqa: E402

GATE = f"MARK|{drc_core.ALLOWED}|nwell varactor metal1"


def test_one_marker_a_finger_on_varactor_paint_passes():
    assert drc_core.judge([GATE, GATE, GATE, "MARKS DONE"], 3) == 3


@pytest.mark.parametrize("lines, fingers", [
    ([GATE, "MARK|Metal1 spacing < 0.14um (met1.2)|metal1", GATE, "MARKS DONE"], 2),
    ([GATE, f"MARK|{drc_core.ALLOWED}|nwell ndiffusion", "MARKS DONE"], 2),
    ([GATE, GATE, "MARKS DONE"], 3),
    ([GATE, GATE, GATE, "MARKS DONE"], 2),
    ([GATE, GATE], 2),
    ([GATE, "MARK|broken", "MARKS DONE"], 2),
])
def test_other_rules_other_paint_wrong_counts_and_cut_output_fail(lines, fingers):
    with pytest.raises(drc_core.DrcError):
        drc_core.judge(lines, fingers)


def test_fingers_are_counted_from_the_schematic(tmp_path):
    schematic = tmp_path / "core.sp"
    schematic.write_text(".subckt core a b vss\nX1 a b vss sky130_fd_pr__cap_var_lvt w=2 l=0.25\n"
                         "X2 a b vss sky130_fd_pr__cap_var_lvt w=2 l=0.25\nX3 a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n"
                         ".ends\n")
    assert drc_core.varactor_fingers(schematic) == 2
    schematic.write_text(".subckt core a vss\n.ends\n")
    with pytest.raises(drc_core.DrcError):
        drc_core.varactor_fingers(schematic)
