"""Penalty bench tests: the percentages, the Liberty point and bad input."""

import re
from pathlib import Path

import gdstk
import pytest

from etlay import liberty, primitives
from etlay.benches import penalty
from etlay.benches.penalty import PenaltyError

CASES = Path(__file__).resolve().parent / "cases"


def case_text(*replacements):
    """The case Liberty's text with each (old, new) replaced once."""
    text = (CASES / "penalty.lib").read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def library(old=None, new=None):
    return liberty.parse(case_text(*([(old, new)] if old is not None else [])))


def test_penalties_are_percent_of_the_base_delay():
    assert penalty.penalties([[(0.11, 0.24)]], [[(0.1, 0.2)]]) == [[(pytest.approx(10.0), pytest.approx(20.0))]]


def test_slower_test_cell_gives_positive_and_faster_negative_penalty():
    found = penalty.penalties([[(0.12, 0.09)]], [[(0.1, 0.1)]])
    assert found[0][0][0] == pytest.approx(20.0)
    assert found[0][0][1] == pytest.approx(-10.0)


@pytest.mark.parametrize("test,base", [
    ([[(0.1, 0.1)]], [[(0.1, 0.1), (0.2, 0.2)]]),
    ([[(0.1, 0.1)], [(0.1, 0.1)]], [[(0.1, 0.1)]]),
    ([], []),
    ([[]], [[]]),
])
def test_unequal_or_empty_runs_fail(test, base):
    with pytest.raises(PenaltyError, match="were run at"):
        penalty.penalties(test, base)


def test_delay_that_is_not_positive_fails():
    with pytest.raises(PenaltyError, match="not positive"):
        penalty.penalties([[(0.0, 0.1)]], [[(0.1, 0.1)]])


# two tables whose worst penalties sit at other entries and on other edges
FIRST = [[(1.0, 2.0), (3.0, 4.0)], [(5.0, 13.0), (6.0, 7.0)]]
SECOND = [[(1.0, 2.0), (13.0, 4.0)], [(5.0, 11.0), (6.0, 7.0)]]


def test_worst_is_found_at_its_entry_and_edge():
    assert penalty.worst(FIRST) == (13.0, "fall", 1, 0)
    assert penalty.worst(SECOND) == (13.0, "rise", 0, 1)


def test_worst_of_one_edge():
    assert penalty.worst(FIRST, ("rise",)) == (6.0, "rise", 1, 1)
    assert penalty.worst(SECOND, ("fall",)) == (11.0, "fall", 1, 0)


def test_worst_takes_the_greatest_even_when_every_penalty_is_negative():
    assert penalty.worst([[(-3.0, -2.0)], [(-1.5, -4.0)]]) == (-1.5, "rise", 1, 0)


def test_worst_of_nothing_fails():
    with pytest.raises(PenaltyError, match="no penalty"):
        penalty.worst([])


def test_liberty_point_reads_the_normal_arc_by_edge():
    assert penalty.liberty_penalty(library(), "etl_dlyt2_1", "etl_dly2_1", 0.0966, 0.0234) == (
        pytest.approx(5.0), pytest.approx(10.0))
    assert penalty.liberty_penalty(library(), "etl_dlyt2_1", "etl_dly2_1", 0.0186, 0.001) == (
        pytest.approx(0.0), pytest.approx(0.0))


def test_liberty_point_in_either_order_of_the_edges():
    swapped = library('values ("0.1, 0.1", "0.1, 0.21"); }\n        cell_fall (t) { index_1 ("0.0186, 0.0966"); '
                      'index_2 ("0.001, 0.0234"); values ("0.1, 0.1", "0.1, 0.22");',
                      'values ("0.1, 0.1", "0.1, 0.22"); }\n        cell_fall (t) { index_1 ("0.0186, 0.0966"); '
                      'index_2 ("0.001, 0.0234"); values ("0.1, 0.1", "0.1, 0.21");')
    assert penalty.liberty_penalty(swapped, "etl_dlyt2_1", "etl_dly2_1", 0.0966, 0.0234) == (
        pytest.approx(10.0), pytest.approx(5.0))


@pytest.mark.parametrize("slew,load,message", [
    (0.0966, 0.0365, "holds no entry at slew 0.0966 ns and load 0.0365 pF"),
    (2.5074, 0.0234, "does not hold one row at an input slew of 2.5074 ns"),
])
def test_liberty_point_off_the_tables_fails(slew, load, message):
    with pytest.raises(PenaltyError, match=message):
        penalty.liberty_penalty(library(), "etl_dlyt2_1", "etl_dly2_1", slew, load)


def test_swapped_edges_disagree():
    assert penalty.disagreements((10.0, 5.0), (5.0, 10.0)) == [
        "rise +10.00% in the bench against +5.00% in the Liberty tables",
        "fall +5.00% in the bench against +10.00% in the Liberty tables"]


@pytest.mark.parametrize("offset,found", [(1.01, 1), (0.99, 0), (-1.01, 1)])
def test_disagreement_just_past_one_point(offset, found):
    assert len(penalty.disagreements((5.0 + offset, 10.0), (5.0, 10.0))) == found


def test_test_cell_without_a_normal_arc_fails():
    with pytest.raises(PenaltyError, match="when"):
        penalty.liberty_penalty(library('when : "!T";', 'when : "D";'), "etl_dlyt2_1", "etl_dly2_1", 0.0186, 0.001)


def test_missing_base_cell_fails():
    with pytest.raises(PenaltyError, match="etl_dly4_1"):
        penalty.liberty_penalty(library(), "etl_dlyt2_1", "etl_dly4_1", 0.0186, 0.001)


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
def fake_ngspice(fake_path):
    """Put an ngspice on PATH that prints values, changed where the deck's title matches a pattern."""
    def install(values, changes=(), sleep=None):
        lines = ["title=$(head -n 1 deck.sp)"]
        if sleep is not None:
            lines.append("sleep %g" % sleep)
        lines += ["%s='%s'" % item for item in values.items()]
        lines.append('case "$title" in')
        for pattern, changed in changes:
            lines.append("  %s) %s ;;" % (pattern, " ".join("%s='%s'" % item for item in changed.items())))
        lines.append("esac")
        lines += ["echo \"%s = $%s\"" % (name, name) for name in values]
        fake_path("\n".join(lines) + "\n")
    return install


def entry(cell, slew, load):
    """A case pattern for the decks of one cell at one table entry."""
    return '"* %s "*"input slew %s ns, load %s pF"*' % (cell, slew, load)


def with_normal_arc(rise, fall):
    """The case Liberty with the !T arc of etl_dlyt2_1 given new rise and fall values."""
    return case_text(('values ("0.1, 0.1", "0.1, 0.21")', "values (%s)" % rise),
                     ('values ("0.1, 0.1", "0.1, 0.22")', "values (%s)" % fall))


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


def test_bench_prints_its_figures(tmp_path, capsys, fake_ngspice):
    fake_ngspice(GOOD)
    code, out = bench(tmp_path, capsys, (CASES / "penalty.lib").read_text())
    assert code == 0, out.err
    assert "penalty: 147 runs" in out.out
    assert "delay_penalty_pct = 0.000" in out.out
    assert "delay_penalty_slew_ns = 0.0186" in out.out and "delay_penalty_load_pf = 0.001" in out.out
    assert "area_penalty_pct = 100.000" in out.out


# the worst at one entry and edge, a smaller penalty at another, and the same the other way round
WORST_CASES = {
    "fall at the Verilog entry": (
        [(entry("etl_dlyt2_1", 0.0966, 0.0234), {"delay_fall": "1.44e-10"}),
         (entry("etl_dlyt2_1", 0.0186, 0.0234), {"delay_rise": "1.1e-10"})],
        with_normal_arc('"0.1, 0.11", "0.1, 0.2"', '"0.1, 0.1", "0.1, 0.24"'),
        ("falling", 0.0966, 0.0234, 10.0, 20.0)),
    "rise at the fastest slew": (
        [(entry("etl_dlyt2_1", 0.0966, 0.0234), {"delay_fall": "1.32e-10"}),
         (entry("etl_dlyt2_1", 0.0186, 0.0234), {"delay_rise": "1.2e-10"})],
        with_normal_arc('"0.1, 0.12", "0.1, 0.2"', '"0.1, 0.1", "0.1, 0.22"'),
        ("rising", 0.0186, 0.0234, 20.0, 10.0)),
}


@pytest.mark.parametrize("case", sorted(WORST_CASES))
def test_bench_finds_the_worst_wherever_it_is(tmp_path, capsys, fake_ngspice, case):
    changes, lib_text, (edge, slew, load, rise, fall) = WORST_CASES[case]
    fake_ngspice(GOOD, changes)
    code, out = bench(tmp_path, capsys, lib_text)
    assert code == 0, out.err
    assert "worst +20.00%% on the %s edge at slew %g ns and load %g pF" % (edge, slew, load) in out.out
    assert "delay_penalty_pct = 20.000" in out.out
    assert "delay_penalty_rise_pct = %.3f" % rise in out.out
    assert "delay_penalty_fall_pct = %.3f" % fall in out.out
    assert "delay_penalty_slew_ns = %g" % slew in out.out and "delay_penalty_load_pf = %g" % load in out.out
    assert "liberty_penalty_pct = 20.000" in out.out


def test_liberty_that_disagrees_at_the_other_edge_s_worst_fails(tmp_path, capsys, fake_ngspice):
    changes, _, _ = WORST_CASES["fall at the Verilog entry"]
    fake_ngspice(GOOD, changes)
    code, out = bench(tmp_path, capsys, with_normal_arc('"0.1, 0.1", "0.1, 0.2"', '"0.1, 0.1", "0.1, 0.24"'))
    assert code == 1
    assert "at slew 0.0186 ns and load 0.0234 pF the penalty disagrees: rise +10.00%" in out.err


def test_core_seconds_leave_out_waiting(tmp_path, capsys, fake_ngspice):
    fake_ngspice(GOOD, sleep=0.05)
    code, out = bench(tmp_path, capsys, (CASES / "penalty.lib").read_text())
    assert code == 0, out.err
    line = next(line for line in out.out.splitlines() if line.startswith("penalty: 147 runs"))
    core, wall = (float(word) for word in re.findall(r"([0-9.]+) (?:core-seconds|s of the runs)", line))
    print("test_penalty: %s" % line)
    assert wall >= 147 * 0.05 and core < wall / 4


@pytest.mark.parametrize("runs,tables", [("fall at the Verilog entry", "rise at the fastest slew"),
                                         ("rise at the fastest slew", "fall at the Verilog entry")])
def test_liberty_whose_worst_sits_elsewhere_fails(tmp_path, capsys, fake_ngspice, runs, tables):
    fake_ngspice(GOOD, WORST_CASES[runs][0])
    code, out = bench(tmp_path, capsys, WORST_CASES[tables][1])
    assert code == 1 and "the penalty disagrees" in out.err


def test_worst_off_the_liberty_grid_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice(GOOD, [(entry("etl_dlyt2_1", 2.5074, 0.3), {"delay_rise": "1.5e-10"})])
    code, out = bench(tmp_path, capsys, (CASES / "penalty.lib").read_text())
    assert code == 1 and "does not hold one row at an input slew of 2.5074 ns" in out.err


def test_missing_result_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice({key: value for key, value in GOOD.items() if key != "delay_fall"})
    code, out = bench(tmp_path, capsys, (CASES / "penalty.lib").read_text())
    assert code == 1 and "delay_fall is missing" in out.err


def test_unparsed_result_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice(dict(GOOD, delay_fall="failed"))
    code, out = bench(tmp_path, capsys, (CASES / "penalty.lib").read_text())
    assert code == 1 and "delay_fall is 'failed', not a number" in out.err


def test_unsettled_output_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice(dict(GOOD, settled_first=0.6))
    code, out = bench(tmp_path, capsys, (CASES / "penalty.lib").read_text())
    assert code == 1 and "had not settled" in out.err


def test_missing_liberty_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice(GOOD)
    code, out = bench(tmp_path, capsys)
    assert code == 1 and "does not exist" in out.err
