# Crossed-corner page tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def read(deck):
    return (CASES / f"{deck}.log").read_text()


def figure(label):
    return next((figure, reader) for figure, reader in crossings.FIGURES if figure.label.startswith(label))


def test_last_printed_value_wins():
    assert crossings.last("buf_i_peak_v")(read("cml_dev")) == [pytest.approx(0.5647339)]
    assert crossings.last("ref_edge_ps")(read("cml_dev")) == []


def test_supplies_add_up():
    assert crossings.total("div_power_mw", "dummy_power_mw")(read("cml_dev")) == [pytest.approx(2.909512)]
    assert crossings.total("div_power_mw", "absent_mw")(read("cml_dev")) == []


def test_failed_divisions_are_counted():
    assert crossings.division_failures(read("cml_dev")) == [2.0]
    assert crossings.division_failures("") == []


def test_band_margins_from_both_edges():
    low, high = figure("margin of 3.75 GHz")[1](read("qvco_dev"))
    assert low == pytest.approx(100 * (3.75 - 3.36819) / 3.75)
    assert high == pytest.approx(100 * (3.97498 - 3.75) / 3.75)


def test_phase_range_is_read_in_order():
    assert figure("I-to-Q")[1](read("qvco_dev")) == [pytest.approx(89.8516), pytest.approx(89.9919)]


@pytest.mark.parametrize("values", [[0.49, 0.6], [0.6, 0.49]])
def test_one_value_outside_fails_in_either_order(values):
    swing = figure("output, differential peak")[0]
    assert swing.judge(values) == "not met"
    assert swing.judge([0.5, 0.6]) == "met"


def test_upper_and_two_sided_budgets():
    dnl = figure("DNL")[0]
    assert dnl.judge([-0.4, 0.45]) == "met"
    assert dnl.judge([-0.6, 0.1]) == "not met"
    assert dnl.judge([-0.1, 0.6]) == "not met"
    assert figure("failed division")[0].judge([1.0]) == "not met"


def test_missing_figure_is_not_a_pass():
    assert figure("worst edge")[0].judge([]) == "no figure"
    assert figure("unit current")[0].judge([20.0]) == "shown"


def test_page_without_markers_fails(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("# Crossings\n")
    with pytest.raises(crossings.CrossingError):
        crossings.rewrite(page, ["| a |"])


def test_run_without_source_record_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.commit_of_run(tmp_path)


def test_integral_range_just_below_its_budget_is_not_met():
    range_figure, reader = figure("integral range")
    assert reader(read("qvco_dev")) == [pytest.approx(4.49862)]
    assert range_figure.judge(reader(read("qvco_dev"))) == "not met"
    assert figure("proportional gain")[1](read("qvco_dev")) == [pytest.approx(12.3)]
