"""Liberty drift between two builds: bounds, the worst entry and broken input."""

from pathlib import Path

import pytest

from etlay import liberty
from etlay.characterize import drift

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "drift.lib"
CELL = "etl_case_cell"


def changed(tmp_path, old, new, name="new.lib"):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def run(tmp_path, old, new, capsys):
    code = drift.main([str(CASE), str(changed(tmp_path, old, new)), CELL])
    output = capsys.readouterr()
    print(output.out + output.err)
    return code, output.out, output.err


def test_equal_libraries_pass(capsys):
    assert drift.main([str(CASE), str(CASE), CELL]) == 0
    assert "0 past 1% or 1 ps" in capsys.readouterr().out


@pytest.mark.parametrize("new,code", [('"0.2018, 0.900"', 0), ('"0.2022, 0.900"', 1),
                                      ('"0.1982, 0.900"', 0), ('"0.1978, 0.900"', 1)])
def test_delay_just_under_and_past_one_percent(tmp_path, capsys, new, code):
    assert run(tmp_path, '"0.200, 0.900"', new, capsys)[0] == code


@pytest.mark.parametrize("new,code", [('"0.0309, 1.200"', 0), ('"0.0311, 1.200"', 1)])
def test_fast_slew_just_under_and_past_one_picosecond(tmp_path, capsys, new, code):
    # 1% of 30 ps is 0.3 ps, so the 1 ps floor decides
    assert run(tmp_path, '"0.030, 1.200"', new, capsys)[0] == code


@pytest.mark.parametrize("new,code", [('"0.003027, 0.0031"', 0), ('"0.003033, 0.0031"', 1)])
def test_energy_has_no_floor(tmp_path, capsys, new, code):
    assert run(tmp_path, '"0.0030, 0.0031"', new, capsys)[0] == code


def test_capacitance_and_leakage_are_compared(tmp_path, capsys):
    code, out, _ = run(tmp_path, "value : 60.0;", "value : 60.7;", capsys)
    assert code == 1 and "leakage when A" in out
    code, out, _ = run(tmp_path, "capacitance : 0.001;", "capacitance : 0.00102;", capsys)
    assert code == 1 and "pin T capacitance" in out


@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_in_either_order(order):
    small = drift.Entry("time", CELL, "cell_rise", 0.2, 0.2016, 0.0186, 0.001)
    large = drift.Entry("time", CELL, "cell_rise", 0.4, 0.4036, 2.5074, 0.001)
    assert drift.worst([small, large][::order], "time") is large
    assert drift.worst([small, large][::order], "energy") is None


def test_worst_entry_names_its_slew_and_load(tmp_path, capsys):
    code, out, _ = run(tmp_path, '"0.400, 1.100"', '"0.420, 1.100"', capsys)
    assert code == 1
    assert "worst etl_case_cell pin X timing A when !T cell_rise, input slew 2.5074 ns, load 0.001 pF" in out


def test_missing_cell_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, "cell (etl_case_cell)", "cell (etl_other_cell)", capsys)
    assert code == 1 and "holds 0 cell" in err


def test_missing_table_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, "cell_fall (DELAY_2x2)", "cell_fell (DELAY_2x2)", capsys)
    assert code == 1 and "1 cell_fall tables in one build and 0 in the other" in err


def test_missing_arc_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, 'when : "!T";', 'when : "T";', capsys)
    assert code == 1 and "timing groups" in err


def test_garbled_number_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, '"0.250, 0.950"', '"0.250, x0.950"', capsys)
    assert code == 1 and "error" in err


def test_missing_file_fails(tmp_path, capsys):
    assert drift.main([str(CASE), str(tmp_path / "none.lib"), CELL]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_entries_of_the_case():
    found = drift.entries(liberty.read(CASE), liberty.read(CASE), [CELL])
    kinds = {kind: sum(1 for entry in found if entry.kind == kind) for kind in drift.KINDS}
    assert kinds == {"time": 16, "energy": 12, "capacitance": 6, "leakage": 3}
