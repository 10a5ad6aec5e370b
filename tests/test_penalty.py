"""Penalty bench tests: the percentages, the Liberty point and bad input."""

import os
from pathlib import Path

import gdstk
import pytest

from etlay import liberty, primitives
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


def test_liberty_point_reads_the_normal_arc_by_edge():
    assert penalty.liberty_penalty(library(), "etl_dlyt2_1", "etl_dly2_1") == (pytest.approx(5.0), pytest.approx(10.0))


def test_liberty_point_in_either_order_of_the_edges():
    swapped = library('values ("0.1, 0.1", "0.1, 0.21"); }\n        cell_fall (t) { index_1 ("0.0186, 0.0966"); '
                      'index_2 ("0.001, 0.0234"); values ("0.1, 0.1", "0.1, 0.22");',
                      'values ("0.1, 0.1", "0.1, 0.22"); }\n        cell_fall (t) { index_1 ("0.0186, 0.0966"); '
                      'index_2 ("0.001, 0.0234"); values ("0.1, 0.1", "0.1, 0.21");')
    assert penalty.liberty_penalty(swapped, "etl_dlyt2_1", "etl_dly2_1") == (pytest.approx(10.0), pytest.approx(5.0))


def test_swapped_edges_disagree():
    assert penalty.disagreements((10.0, 5.0), (5.0, 10.0)) == [
        "rise +10.00% in the bench against +5.00% in the Liberty tables",
        "fall +5.00% in the bench against +10.00% in the Liberty tables"]


@pytest.mark.parametrize("offset,found", [(1.01, 1), (0.99, 0), (-1.01, 1)])
def test_disagreement_just_past_one_point(offset, found):
    assert len(penalty.disagreements((5.0 + offset, 10.0), (5.0, 10.0))) == found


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


# the bench's own runs, with a fake ngspice

GOOD = {"delay_rise": 1e-10, "delay_fall": 1.2e-10, "transition_rise": 5e-11, "transition_fall": 5e-11,
        "charge_supply_first": -1e-15, "charge_supply_second": -1e-15, "charge_input_first": -3e-15,
        "charge_input_second": 3e-15, "settled_first": 1.2, "settled_second": 0.0}


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def install(values):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + "".join("echo '%s = %s'\n" % item for item in values.items()))
        script.chmod(0o755)
        monkeypatch.setenv("PATH", "%s%s%s" % (folder, os.pathsep, os.environ["PATH"]))
    return install


def bench(tmp_path, capsys, lib_text=None):
    extracted, layouts, lib = tmp_path / "extracted", tmp_path / "gds", tmp_path / "lib"
    for folder in (extracted, layouts, lib):
        folder.mkdir(exist_ok=True)
    (extracted / "etl_dly2_1.spice").write_text(".subckt etl_dly2_1 A X VDD VSS\n.ends etl_dly2_1\n")
    for name, sites in (("etl_dlyt2_1", 8), ("etl_dly2_1", 4)):
        drawing = gdstk.Library()
        cell = drawing.new_cell(name)
        layer, datatype = primitives.layer("prBoundary", "boundary")
        cell.add(gdstk.rectangle((0, 0), (sites * 0.48, 3.78), layer=layer, datatype=datatype))
        drawing.write_gds(str(layouts / (name + ".gds")))
    if lib_text is not None:
        (lib / "etlay_typ_1p20V_25C.lib").write_text(lib_text)
    code = penalty.main(["etl_dlyt2_1", "--corner", "tt", "--netlist", str(CASES / "dlyt_extracted.spice"),
                         "--extracted", str(extracted), "--layouts", str(layouts), "--lib-dir", str(lib),
                         "--out", str(tmp_path / "out")])
    return code, capsys.readouterr()


def equal_lib():
    """The case Liberty with the normal arc equal to the base cell's at the checked entry."""
    return (CASES / "penalty.lib").read_text().replace('"0.1, 0.21"', '"0.1, 0.2"').replace('"0.1, 0.22"', '"0.1, 0.2"')


def test_bench_prints_its_figures(tmp_path, capsys, fake_ngspice):
    fake_ngspice(GOOD)
    code, out = bench(tmp_path, capsys, equal_lib())
    assert code == 0, out.err
    assert "delay_penalty_pct = 0.000" in out.out
    assert "area_penalty_pct = 100.000" in out.out


def test_missing_result_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice({key: value for key, value in GOOD.items() if key != "delay_fall"})
    code, out = bench(tmp_path, capsys, equal_lib())
    assert code == 1 and "delay_fall is missing" in out.err


def test_unparsed_result_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice(dict(GOOD, delay_fall="failed"))
    code, out = bench(tmp_path, capsys, equal_lib())
    assert code == 1 and "delay_fall is 'failed', not a number" in out.err


def test_unsettled_output_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice(dict(GOOD, settled_first=0.6))
    code, out = bench(tmp_path, capsys, equal_lib())
    assert code == 1 and "had not settled" in out.err


def test_liberty_that_disagrees_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice(GOOD)
    code, out = bench(tmp_path, capsys, (CASES / "penalty.lib").read_text())
    assert code == 1 and "the penalty disagrees" in out.err


def test_missing_liberty_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice(GOOD)
    code, out = bench(tmp_path, capsys)
    assert code == 1 and "does not exist" in out.err
