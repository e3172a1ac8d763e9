# Sweep record tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sweeps  # noqa: E402
import tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "tables"


@pytest.fixture
def rows():
    return tables.read_config(CASES / "config.toml")


def test_status_against_upper_and_lower_limits(rows):
    assert sweeps.status(39.9, rows["supply_power"]) == "met"
    assert sweeps.status(40.1, rows["supply_power"]) == "not met"
    assert sweeps.status(9.9, rows["proportional_gain"]) == "not met"
    assert sweeps.status(50.1, rows["proportional_gain"]) == "not met"
    assert sweeps.status(30, rows["proportional_gain"]) == "met"
    assert sweeps.status(4.74, rows["zero_to_pole"]) == "met"
    assert sweeps.status(3.9, rows["zero_to_pole"]) == "not met"


def test_records_carry_each_value(rows):
    lines = sweeps.records("loop", "tt", CASES / "signoff" / "qpll", "", 0, rows)
    found = {(line["row"], line["where"]): line for line in lines}
    assert len(lines) == 4
    assert found[("supply_power", "ss")]["value"] == "20.5"
    assert found[("supply_power", "ss")]["status"] == "met"
    assert found[("random_jitter", "tt")]["from"] == "model"
    assert all(line["bench"] == "loop" and line["commit"] for line in lines)


def test_a_run_without_values_is_recorded_as_failed(rows, tmp_path):
    lines = sweeps.records("loop", "ss", tmp_path, "loop ss: 1 of 1 runs failed: time-out\n", 1, rows)
    assert [line["status"] for line in lines] == ["failed", "failed"]
    assert "time-out" in lines[1]["note"]


def test_a_garbled_results_file_fails_the_page(tmp_path):
    results = tmp_path / "sweeps.csv"
    results.write_text("date,bench\n1,loop\n")
    with pytest.raises(tables.TableError):
        sweeps.render(results, tmp_path / "sweeps.md")


def test_page_holds_every_record(rows, tmp_path):
    results = tmp_path / "sweeps.csv"
    sweeps.append(sweeps.records("loop", "tt", CASES / "signoff" / "qpll", "", 0, rows), results)
    sweeps.append(sweeps.records("loop", "ss", tmp_path, "", 2, rows), results)
    page = tmp_path / "sweeps.md"
    sweeps.render(results, page)
    text = page.read_text()
    assert text.count("| loop |") == 6
    assert "| 22.19 mW | at most 40 mW | schematic | met |" in text


def test_printed_figures_are_kept_beside_the_rows(rows):
    output = ("loop tt: kick_ps=0.1004, lock=yes, cpu_minutes=2.3\n"
              "spur tt: kick_ps=9\n"
              "row supply_power, met: 22.19 mW\n")
    assert sweeps.printed("loop", output) == [("tt", "kick_ps", "0.1004"), ("tt", "cpu_minutes", "2.3")]
    lines = sweeps.records("loop", "tt", CASES / "signoff" / "qpll", output, 0, rows)
    shown = [line for line in lines if line["status"] == "shown"]
    assert [line["figure"] for line in shown] == ["kick_ps", "cpu_minutes"]
    assert all(line["from"] == "schematic" for line in shown)
