# Development runner tests
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import corner  # noqa: E402
import dev  # noqa: E402
from qpll import spice  # noqa: E402


def test_failed_measure_is_left_to_the_deck():
    dev.check("Error: measure  tx  when(WHEN) : out of interval\ntx failed!\nbench: PASS\n", "deck")


@pytest.mark.parametrize("line", ["Error: unknown subckt: xbias", "doAnalyses: TRAN:  Timestep too small; time = 1e-9"])
def test_simulator_error_fails(line):
    with pytest.raises(spice.SimulationError):
        dev.check(f"bench: start\n{line}\n", "deck")


def test_deck_verdicts_are_found():
    assert dev.FAILED.search("bench: FAIL\n")
    assert dev.FAILED.search("FAIL decision at 1 ps\n")
    assert dev.FAILED.search("bias_dev: FAIL start-up slower than 1 us\n")
    assert not dev.FAILED.search("bench: failures 0\nbench: PASS\n")


def test_sources_follow_relative_includes(tmp_path):
    (tmp_path / "blocks").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "blocks" / "a.sp").write_text(".include b.sp\n")
    (tmp_path / "blocks" / "b.sp").write_text("* leaf\n")
    deck = tmp_path / "benches" / "x_dev.sp"
    deck.write_text("* deck\n.include corner.spice\n.include ../blocks/a.sp\n.include /opt/pdk/cells.spice\n")
    names = [path.name for path in dev.sources(deck)]
    assert names == ["x_dev.sp", "a.sp", "b.sp"]


def test_blob_matches_git(tmp_path):
    path = tmp_path / "file.sp"
    path.write_text("* deck\n")
    result = subprocess.run(["git", "hash-object", str(path)], capture_output=True, text=True, check=True)
    assert dev.blob(path) == result.stdout.strip()


def test_corner_file_swaps_the_passive_corner(tmp_path):
    settings = corner.write("slow_cold", tmp_path / "corner.spice")
    text = (tmp_path / "corner.spice").read_text()
    assert (settings["process"], settings["vdd"], settings["temp"]) == ("ss", 1.71, -40.0)
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert "res_typical" not in text and "res_nom" not in text
    assert ".temp -40" in text and ".param vdd=1.71 vsup=1.71 tempc=-40" in text


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(corner.CornerError):
        corner.write("hot", tmp_path / "corner.spice")
