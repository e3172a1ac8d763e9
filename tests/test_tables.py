# Result table tests
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "tables"
RUN = CASES / "signoff" / "qpll" / "spec" / "values.csv"
SIM = CASES / "signoff" / "qpll.sim.qvco" / "spec" / "values.csv"


@pytest.fixture
def rows():
    return tables.read_config(CASES / "config.toml")


def copy(name, folder):
    target = Path(folder) / name
    shutil.copy(CASES / name, target)
    return target


def cells(text):
    """Table lines of a document, split into their cells."""
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.split("\n")
            if line.startswith("| `")]


def test_config_rows_come_from_the_file_and_its_include(rows):
    assert list(rows) == ["supply_power", "random_jitter", "proportional_gain", "zero_to_pole"]
    assert rows["supply_power"].limit == "at most 40 mW"
    assert rows["proportional_gain"].limit == "10 to 50 MHz/V"
    assert rows["zero_to_pole"].limit == "at least 4"


def test_known_values_land_in_their_cells(rows, tmp_path):
    document = copy("doc.md", tmp_path)
    values = tables.read_values(RUN, rows) + tables.read_values(SIM, rows, commit="abc1234")
    assert tables.rewrite(document, values, rows) == 2
    text = document.read_text()
    found = cells(text)

    # whole table in configuration order, then the power rows alone
    assert [line[0] for line in found] == ["`supply_power`", "`supply_power`", "`random_jitter`", "`proportional_gain`",
                                          "`zero_to_pole`", "`supply_power`", "`supply_power`"]
    assert found[0] == ["`supply_power`", "supply power", "tt", "22.19 mW", "at most 40 mW", "`signoff run qpll`", "schematic"]
    assert found[1][2:4] == ["ss", "20.5 mW"]
    assert found[2][3] == "0.83 ps" and found[2][6] == "model"
    assert found[3] == ["`proportional_gain`", "proportional gain", "ff", "19.2 MHz/V", "10 to 50 MHz/V",
                        "`signoff sim qvco at abc1234`", "extracted"]
    assert found[4][3] == "4.74"

    # old table gone, prose kept
    assert "4.94" not in text and "stale" not in text
    assert "Prose stays." in text and "Closing prose." in text


def test_rewrite_is_stable(rows, tmp_path):
    document = copy("doc.md", tmp_path)
    values = tables.read_values(RUN, rows)
    tables.rewrite(document, values, rows)
    first = document.read_text()
    tables.rewrite(document, values, rows)
    assert document.read_text() == first


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short.csv", "values_header.csv",
                                  "values_unknown_row.csv", "values_absent.csv"])
def test_bad_values_file_fails(rows, name):
    with pytest.raises(tables.TableError):
        tables.read_values(CASES / name, rows)


@pytest.mark.parametrize("name", ["doc_no_marker.md", "doc_no_end.md"])
def test_document_without_markers_fails(rows, tmp_path, name):
    document = copy(name, tmp_path)
    before = document.read_text()
    with pytest.raises(tables.TableError):
        tables.rewrite(document, tables.read_values(RUN, rows), rows)
    assert document.read_text() == before


def test_pattern_that_matches_nothing_fails(rows, tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("<!-- results: begin rows=lock_* -->\n<!-- results: end -->\n")
    with pytest.raises(tables.TableError):
        tables.rewrite(document, tables.read_values(RUN, rows), rows)


def test_command_line_fails_on_missing_file(tmp_path):
    document = copy("doc.md", tmp_path)
    assert tables.main([str(CASES / "values_absent.csv"), "--config", str(CASES / "config.toml"),
                        "--docs", str(document)]) == 1
    assert tables.main([str(RUN), "--config", str(CASES / "config.toml"), "--docs", str(document)]) == 0


def test_run_outside_the_signoff_folder_is_named_by_its_folder(tmp_path):
    values = tmp_path / "sweeps" / "qvco" / "tt_temp" / "spec" / "values.csv"
    assert tables.run_name(values).endswith("sweeps/qvco/tt_temp")
    assert tables.run_name(RUN) == "signoff run qpll"
    assert tables.run_name(SIM) == "signoff sim qvco"


def test_configured_netlists_read_as_rtl_and_layouts_as_extracted(rows, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nproportional_gain,tt,19.0,MHz/V,configured\n"
                    "supply_power,tt,22.0,mW,layout\n")
    values = tables.read_values(path, rows, commit="abc1234")
    assert sorted((value.row, value.source) for value in values) == [("proportional_gain", "RTL"),
                                                                    ("supply_power", "extracted")]


def test_benches_that_simulate_a_drawn_cell_say_so():
    rows = tables.read_config(CASES / "drawn.toml")
    assert rows["supply_power"].drawn == ("core",)
    assert rows["proportional_gain"].drawn == ()
    sources = {(value.row, value.source) for value in tables.read_values(RUN, rows) + tables.read_values(SIM, rows)}
    assert sources == {("supply_power", "schematic, core extracted"), ("random_jitter", "model, core extracted"),
                       ("zero_to_pole", "schematic, core extracted"), ("proportional_gain", "extracted")}


def test_flow_figures_read_as_the_routed_layout_of_the_logic():
    row = tables.Row("logic_setup_slack", "flow.setup_slack_ns", "worst setup slack", "ns", "at least 0 ns", 0, None)
    assert tables.source_of(row, "configured") == "routed layout of the logic"
    model = tables.Row("random_jitter", "model.random_jitter_ps", "jitter", "ps", "at most 1.5 ps", None, 1.5)
    assert tables.source_of(model, "configured") == "model"
