"""Committed kit figures check tests."""

import re
from pathlib import Path

import pytest

from etlay.characterize import cells, kit, kitfigures, run
from etlay.characterize.kit import CharacterizeError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "kit_figures.lib"
CORNER = kit.Corner("tt", "tt", 1.2, 25)
SLOW = kit.Corner("ss", "ss", 1.08, 125)
TEMPLATE = kit.Template("delay_3x3", (0.0186, 0.0966, 0.174), (0.001, 0.0234, 0.039), {}, "power_3x3")
# the case's entry (2, 2) of the arc from A
LISTED = {"cell_rise": 0.15, "cell_fall": 0.25, "rise_transition": 0.35, "fall_transition": 0.45}


def case_cell(name="sg13g2_case_buf", arcs=None):
    return cells.Cell(name, Path("build/extracted/%s.spice" % name), ["X", "A", "VDD", "VSS"], ["A"], "X", "A", "",
                      1.0, arcs or [cells.Arc("A", "positive_unate")])


MUX = case_cell("sg13g2_case_mux", [cells.Arc("A0", "positive_unate", side={"A1": 0, "S0": 0}),
                                    cells.Arc("A1", "positive_unate", side={"A0": 0, "S0": 1})])


def committed(tmp_path, edit=None, corner=CORNER):
    """Write the case, edited, as the committed Liberty of a corner and read it."""
    text = CASE.read_text()
    if edit:
        text = edit(text)
    (tmp_path / kitfigures.path(corner, ".")).write_text(text)
    return kitfigures.read(corner, tmp_path)


@pytest.fixture
def simulate(monkeypatch):
    """Stand in for the characteriser's table run with given figures, one set per arc in order."""
    def install(*figures):
        calls = []

        def table_entry(cell, variant, corner, template, i, j, folder):
            calls.append((cell.name, variant.key(), variant.side, i, j, Path(folder)))
            return dict(figures[len(calls) - 1])
        monkeypatch.setattr(run, "table_entry", table_entry)
        return calls
    return install


def scaled(factor, name="cell_rise"):
    return dict(LISTED, **{name: LISTED[name] * factor})


# the 1% limit

@pytest.mark.parametrize("factor", [1.0102, 0.9898])
def test_figure_just_past_the_limit_fails(tmp_path, simulate, factor):
    simulate(scaled(factor, "fall_transition"))
    compared, faults = kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path), tmp_path)
    assert compared == ["A"]
    assert len(faults) == 1 and "fall_transition is" in faults[0]


@pytest.mark.parametrize("factor", [1.0098, 0.9902])
def test_figure_just_under_the_limit_passes(tmp_path, simulate, factor):
    calls = simulate(scaled(factor, "cell_fall"))
    compared, faults = kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path), tmp_path)
    assert compared == ["A"] and faults == []
    assert calls == [("sg13g2_case_buf", "A", {}, 2, 2, tmp_path / "tt" / "sg13g2_case_buf" / "A")]


def test_each_mux_arc_is_simulated_and_compared(tmp_path, simulate):
    arc_a1 = {name: value + 0.10 for name, value in LISTED.items()}
    calls = simulate({name: value + 0.05 for name, value in LISTED.items()}, dict(arc_a1, cell_rise=0.25 * 1.02))
    compared, faults = kitfigures.check(MUX, CORNER, TEMPLATE, committed(tmp_path), tmp_path)
    assert compared == ["A0", "A1"]
    assert [call[2] for call in calls] == [{"A1": 0, "S0": 0}, {"A0": 0, "S0": 1}]
    assert len(faults) == 1 and faults[0].startswith("sg13g2_case_mux arc A1 at tt: cell_rise")


def test_every_comparison_is_printed(tmp_path, simulate):
    simulate(LISTED)
    lines = []
    kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path), tmp_path, log=lines.append)
    assert len(lines) == 4
    assert lines[0] == ("kit figures: sg13g2_case_buf arc A at tt, slew 0.174 ns, load 0.039 pF: "
                        "cell_rise 0.15000 ns simulated, 0.15000 ns committed, +0.00%")


# committed Liberty that cannot be compared

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="does not exist"):
        kitfigures.read(CORNER, tmp_path)


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="expected"):
        committed(tmp_path, lambda text: text[:len(text) // 2])


def test_liberty_of_another_corner_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="holds library kit_typ_1p20V_25C, not kit_slow_1p08V_125C"):
        committed(tmp_path, corner=SLOW)


def test_missing_cell_fails(tmp_path, simulate):
    calls = simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace("sg13g2_case_buf", "sg13g2_case_other"))
    with pytest.raises(CharacterizeError, match=r"sg13g2_case_buf arc A .* 0 cell \(sg13g2_case_buf\) groups"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)
    assert calls == []


def test_missing_arc_fails(tmp_path, simulate):
    calls = simulate(LISTED, LISTED)
    library = committed(tmp_path, lambda text: text.replace('related_pin : "A1"', 'related_pin : "S0"'))
    with pytest.raises(CharacterizeError, match="sg13g2_case_mux arc A1 .* 0 timing groups match"):
        kitfigures.check(MUX, CORNER, TEMPLATE, library, tmp_path)
    assert len(calls) == 1


def test_conditional_arc_is_another_arc(tmp_path, simulate):
    simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace('related_pin : "A";', 'related_pin : "A"; when : "S0";'))
    with pytest.raises(CharacterizeError, match="0 timing groups match"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)


def test_missing_table_fails(tmp_path, simulate):
    simulate(LISTED)
    library = committed(tmp_path, lambda text: re.sub(r"\n *fall_transition [^\n]*", "", text, count=1))
    with pytest.raises(CharacterizeError, match="0 fall_transition groups"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)


def test_incomplete_table_fails(tmp_path, simulate):
    simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace('"0.11, 0.13, 0.15"', '"0.11, 0.13"', 1))
    with pytest.raises(CharacterizeError, match="cell_rise is not a full 3 by 3 table"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)


def test_table_of_other_indices_fails(tmp_path, simulate):
    simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace('index_2 ("0.001, 0.0234, 0.039")',
                                                            'index_2 ("0.001, 0.0234, 0.065")', 1))
    with pytest.raises(CharacterizeError, match="cell_rise has input slew 0.174 ns and load 0.065 pF"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)


def test_zero_committed_figure_fails(tmp_path, simulate):
    simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace('"0.11, 0.13, 0.15"', '"0.11, 0.13, 0"', 1))
    with pytest.raises(CharacterizeError, match="the committed cell_rise is 0 ns"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)


def test_simulated_figure_missing_fails(tmp_path, simulate):
    simulate({name: value for name, value in LISTED.items() if name != "rise_transition"})
    with pytest.raises(CharacterizeError, match="the simulated figures have no rise_transition"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path), tmp_path)


def test_arc_with_free_side_pin_fails(tmp_path, simulate):
    calls = simulate(LISTED)
    cell = case_cell("sg13g2_case_mux", [cells.Arc("A0", "positive_unate", side={"A1": [0, 1], "S0": 0})])
    with pytest.raises(CharacterizeError, match="arc A0 has 2 side states"):
        kitfigures.check(cell, CORNER, TEMPLATE, committed(tmp_path), tmp_path)
    assert calls == []


def test_cells_are_those_of_the_makefile():
    found = re.search(r"^KIT_CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.M)
    assert found and tuple(found.group(1).split()) == kitfigures.CELLS
