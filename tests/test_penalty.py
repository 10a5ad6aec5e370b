"""Penalty bench tests: the percentages, the Liberty point and bad input."""

from pathlib import Path

import pytest

from etlay import liberty
from etlay.benches import penalty
from etlay.benches.penalty import PenaltyError

CASES = Path(__file__).resolve().parent / "cases"


def library(old=None, new=None):
    text = (CASES / "penalty.lib").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return liberty.parse(text)


def test_penalties_are_percent_of_the_base_delay():
    assert penalties_of([(0.11, 0.24)], [(0.1, 0.2)]) == [(pytest.approx(10.0), pytest.approx(20.0))]


def penalties_of(test, base):
    return penalty.penalties(test, base)


def test_slower_test_cell_gives_positive_and_faster_negative_penalty():
    found = penalties_of([(0.12, 0.09)], [(0.1, 0.1)])
    assert found[0][0] == pytest.approx(20.0)
    assert found[0][1] == pytest.approx(-10.0)


@pytest.mark.parametrize("test,base", [([(0.1, 0.1)], [(0.1, 0.1), (0.2, 0.2)]), ([], [])])
def test_unequal_or_empty_runs_fail(test, base):
    with pytest.raises(PenaltyError, match="were run at"):
        penalty.penalties(test, base)


def test_delay_that_is_not_positive_fails():
    with pytest.raises(PenaltyError, match="not positive"):
        penalty.penalties([(0.0, 0.1)], [(0.1, 0.1)])


def test_liberty_point_reads_the_normal_arc_and_takes_the_larger_edge():
    assert penalty.liberty_penalty(library(), "etl_dlyt2_1", "etl_dly2_1") == pytest.approx(10.0)


def test_liberty_point_in_either_order_of_the_edges():
    swapped = library('values ("0.1, 0.1", "0.1, 0.21"); }\n        cell_fall (t) { index_1 ("0.0186, 0.0966"); '
                      'index_2 ("0.001, 0.0234"); values ("0.1, 0.1", "0.1, 0.22");',
                      'values ("0.1, 0.1", "0.1, 0.22"); }\n        cell_fall (t) { index_1 ("0.0186, 0.0966"); '
                      'index_2 ("0.001, 0.0234"); values ("0.1, 0.1", "0.1, 0.21");')
    assert penalty.liberty_penalty(swapped, "etl_dlyt2_1", "etl_dly2_1") == pytest.approx(10.0)


def test_test_cell_without_a_normal_arc_fails():
    with pytest.raises(PenaltyError, match="when"):
        penalty.liberty_penalty(library('when : "!T";', 'when : "D";'), "etl_dlyt2_1", "etl_dly2_1")


def test_missing_base_cell_fails():
    with pytest.raises(PenaltyError, match="etl_dly4_1"):
        penalty.liberty_penalty(library(), "etl_dlyt2_1", "etl_dly4_1")


def test_unknown_cell_fails(capsys):
    assert penalty.main(["etl_dly2_1", "--corner", "tt"]) == 1
    assert "etl_dly2_1 is not a test-mode cell" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PenaltyError, match="does not exist"):
        penalty.describe("etl_dlyt2_1", tmp_path / "none.spice", True)


def test_test_cell_is_run_at_both_levels_of_d():
    cell = penalty.describe("etl_dlyt2_1", CASES / "dlyt_extracted.spice", True)
    assert [arc.side for arc in cell.arcs] == [{"T": 0, "D": 0}, {"T": 0, "D": 1}]
    assert all(arc.when == "!T" for arc in cell.arcs)
