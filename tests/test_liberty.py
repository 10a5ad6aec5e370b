"""Liberty reader tests."""

import os
import re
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


TABLES = """library (case) { cell (c) { pin (X) { timing () {
  cell_rise (t) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234, 0.039"); values ("0.1, 0.2, 0.4", "0.3, 0.5, 0.9"); }
  cell_fall (t) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.1, 0.2, 0.4", "0.3, 0.5, 0.9"); }
} } } }"""


def test_value_at_a_slew_of_the_index_is_linear_in_load():
    timing = liberty.only_timing(liberty.parse(TABLES), "c", "X")
    assert liberty.value_at(timing, "cell_rise", 0.0966, 0.0234) == pytest.approx(0.5)
    assert liberty.value_at(timing, "cell_rise", 0.0966, (0.0234 + 0.039) / 2) == pytest.approx(0.7)
    assert liberty.value_at(timing, "cell_rise", None, 0.039) == pytest.approx(0.4)


def test_value_just_past_the_loads_fails():
    timing = liberty.only_timing(liberty.parse(TABLES), "c", "X")
    with pytest.raises(liberty.LibertyError, match="outside the table's loads"):
        liberty.value_at(timing, "cell_rise", 0.0966, 0.0391)
    with pytest.raises(liberty.LibertyError, match="outside the table's loads"):
        liberty.value_at(timing, "cell_rise", 0.0966, 0.0009)


def test_value_at_a_slew_not_in_the_index_fails():
    timing = liberty.only_timing(liberty.parse(TABLES), "c", "X")
    with pytest.raises(liberty.LibertyError, match="one row at an input slew"):
        liberty.value_at(timing, "cell_rise", 0.05, 0.0234)


def test_table_whose_values_do_not_fit_its_index_fails():
    timing = liberty.only_timing(liberty.parse(TABLES), "c", "X")
    with pytest.raises(liberty.LibertyError, match="do not fit"):
        liberty.value_at(timing, "cell_fall", 0.0966, 0.01)


def test_pin_with_two_timing_groups_fails():
    text = TABLES.replace("timing () {", "timing () { } timing () {")
    with pytest.raises(liberty.LibertyError, match="2 timing groups"):
        liberty.only_timing(liberty.parse(text), "c", "X")


# the committed Etlay file and the kit's own

ROOT = Path(__file__).resolve().parent.parent


def test_reads_the_committed_typical_file():
    library = liberty.read(ROOT / "lib" / "etlay_typ_1p20V_25C.lib")
    whens = sorted(timing.get("when") for timing in library.one("cell", "etl_dlyt2_1").one("pin", "X").all("timing"))
    assert whens == ["!T", "T"]
    table = liberty.normal_timing(library, "etl_dlyt2_1", "X").one("cell_rise")
    assert len(table.vector("index_1")) == 7 and len(table.vector("index_2")) == 7
    assert [len(row) for row in table.table()] == [7] * 7


def test_reads_the_kit_typical_file():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    path = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / "sg13g2_stdcell_typ_1p20V_25C.lib")
    print("test_liberty: reading %s" % path)
    library = liberty.read(path)
    assert len(library.all("cell")) == path.read_text().count("\n  cell (")
    rows = liberty.only_timing(library, "sg13g2_dlygate4sd1_1", "X").one("cell_rise").table()
    assert [len(row) for row in rows] == [7] * 7
    when = library.one("cell", "sg13g2_a21o_1").all("leakage_power")[0].get("when")
    assert liberty.when_literals(when) == [("A1", 0), ("A2", 0), ("B1", 0)]


def test_unclosed_group_in_a_file_names_the_file(tmp_path):
    text = (ROOT / "lib" / "etlay_typ_1p20V_25C.lib").read_text().rstrip()
    assert text.endswith("}")
    path = tmp_path / "unclosed.lib"
    path.write_text(text[:-1])
    with pytest.raises(LibertyError, match=re.escape("%s: expected '}'" % path)):
        liberty.read(path)
