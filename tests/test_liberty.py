"""Liberty reader tests."""

from pathlib import Path

import pytest

from etlay import liberty
from etlay.liberty import LibertyError

CASE = Path(__file__).resolve().parent / "cases" / "specify.lib"


@pytest.fixture(scope="module")
def library():
    return liberty.read(CASE)


def test_reads_cells_and_tables(library):
    cell = library.one("cell", "etl_case_cell")
    timing = cell.one("pin", "X").one("timing")
    assert timing.one("cell_rise").table()[1] == [1.10, 1.11, 1.12]
    assert timing.one("cell_fall").table()[2][0] == 2.20
    assert cell.number("area") == 7.2576


def test_reads_template_indices(library):
    template = library.one("lu_table_template", "TIMING_DELAY_3x3")
    assert template.vector("index_2") == [0.001, 0.01, 0.1]


def test_missing_group_fails(library):
    with pytest.raises(LibertyError, match="holds 0 cell"):
        library.one("cell", "etl_case_absent")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        liberty.read(tmp_path / "absent.lib")


def test_unclosed_group_fails():
    with pytest.raises(LibertyError, match="expected"):
        liberty.parse("library (x) { cell (y) { area : 1;")


def test_garbled_number_fails():
    group = liberty.parse("library (x) { cell (y) { area : wide; } }").one("cell", "y")
    with pytest.raises(LibertyError, match="not a number"):
        group.number("area")


def test_two_libraries_fail():
    with pytest.raises(LibertyError, match="2 library groups"):
        liberty.parse("library (a) { } library (b) { }")
