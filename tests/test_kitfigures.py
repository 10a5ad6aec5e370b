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
# the case's entry (2, 2) of the arc from A, with capacitances inside the ranges of pin A
LISTED = {"cell_rise": 0.15, "cell_fall": 0.25, "rise_transition": 0.35, "fall_transition": 0.45,
          "rise_power": 0.0055, "fall_power": 0.0065, "rise_capacitance": 0.0022, "fall_capacitance": 0.0024}
RANGES = {"rise_capacitance": (0.0021, 0.0023), "fall_capacitance": (0.0023, 0.0025)}
# the case's leakage of the buffer with A high and low, in W
LEAKAGE = (96.5e-12, 104.5e-12)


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
    """Stand in for the characteriser's table run with given figures, one set per arc in order, and record the
    leakage that it is given with the arc's input high and low."""
    def install(*figures):
        calls = []

        def table_entry(cell, variant, corner, template, i, j, folder, leakage_of):
            leakage = tuple(leakage_of(dict(variant.side, **{variant.related: level})) for level in (1, 0))
            calls.append((cell.name, variant.key(), variant.side, i, j, Path(folder), leakage))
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
    assert calls == [("sg13g2_case_buf", "A", {}, 2, 2, tmp_path / "tt" / "sg13g2_case_buf" / "A",
                      pytest.approx(LEAKAGE, rel=1e-12))]


def mux_figures(offset, rise_power, fall_power, rise_capacitance, fall_capacitance):
    figures = {name: LISTED[name] + offset for name in kitfigures.TIMING}
    return dict(figures, rise_power=rise_power, fall_power=fall_power, rise_capacitance=rise_capacitance,
                fall_capacitance=fall_capacitance)


def test_each_mux_arc_is_simulated_and_compared(tmp_path, simulate):
    arc_a1 = mux_figures(0.10, 0.0125, 0.0135, 0.0031, 0.0032)
    calls = simulate(mux_figures(0.05, 0.0105, 0.0115, 0.0027, 0.0028), dict(arc_a1, cell_rise=0.25 * 1.02))
    compared, faults = kitfigures.check(MUX, CORNER, TEMPLATE, committed(tmp_path), tmp_path)
    assert compared == ["A0", "A1"]
    assert [call[2] for call in calls] == [{"A1": 0, "S0": 0}, {"A0": 0, "S0": 1}]
    assert len(faults) == 1 and faults[0].startswith("sg13g2_case_mux arc A1 at tt: cell_rise")


def test_mux_leakage_is_that_of_each_arc_state(tmp_path, simulate):
    calls = simulate(mux_figures(0.05, 0.0105, 0.0115, 0.0027, 0.0028),
                     mux_figures(0.10, 0.0125, 0.0135, 0.0031, 0.0032))
    compared, faults = kitfigures.check(MUX, CORNER, TEMPLATE, committed(tmp_path), tmp_path)
    assert compared == ["A0", "A1"] and faults == []
    # A0&!A1&!S0 and !A0&!A1&!S0, then !A0&A1&S0 and !A0&!A1&S0
    assert [call[6] for call in calls] == [pytest.approx((241.5e-12, 201.5e-12), rel=1e-12),
                                           pytest.approx((231.5e-12, 211.5e-12), rel=1e-12)]


def test_mux_energy_and_capacitance_are_those_of_each_arc(tmp_path, simulate):
    simulate(mux_figures(0.05, 0.0125, 0.0115, 0.0027, 0.0028), mux_figures(0.10, 0.0125, 0.0135, 0.0027, 0.0032))
    compared, faults = kitfigures.check(MUX, CORNER, TEMPLATE, committed(tmp_path), tmp_path)
    assert len(faults) == 2
    assert faults[0].startswith("sg13g2_case_mux arc A0 at tt: rise_power is 0.0125 pJ simulated, 0.0105 pJ committed")
    assert faults[1].startswith("sg13g2_case_mux arc A1 at tt: rise_capacitance of A1 is 0.0027 pF simulated")


def test_every_comparison_is_printed(tmp_path, simulate):
    simulate(LISTED)
    lines = []
    kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path), tmp_path, log=lines.append)
    assert len(lines) == 8
    assert lines[0] == ("kit figures: sg13g2_case_buf arc A at tt, slew 0.174 ns, load 0.039 pF: "
                        "cell_rise 0.15000 ns simulated, 0.15000 ns committed, +0.00%")
    assert lines[4] == ("kit figures: sg13g2_case_buf arc A at tt, slew 0.174 ns, load 0.039 pF: "
                        "rise_power 0.0055 pJ simulated, 0.0055 pJ committed, +0.00%")
    assert lines[7] == ("kit figures: sg13g2_case_buf arc A at tt, slew 0.174 ns, load 0.039 pF: "
                        "fall_capacitance of A 0.0024 pF simulated, 0.0023 to 0.0025 pF committed, inside the range")


# energy within 1%

@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
@pytest.mark.parametrize("factor", [1.0102, 0.9898])
def test_energy_just_past_the_limit_fails(tmp_path, simulate, name, factor):
    simulate(scaled(factor, name))
    compared, faults = kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path), tmp_path)
    assert compared == ["A"]
    assert len(faults) == 1 and faults[0].startswith("sg13g2_case_buf arc A at tt: %s is" % name)
    assert "pJ simulated" in faults[0]


@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
@pytest.mark.parametrize("factor", [1.0098, 0.9902])
def test_energy_just_under_the_limit_passes(tmp_path, simulate, name, factor):
    simulate(scaled(factor, name))
    compared, faults = kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path), tmp_path)
    assert compared == ["A"] and faults == []


def test_missing_internal_power_fails(tmp_path, simulate):
    calls = simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace("internal_power ()", "internal_power_other ()", 1))
    with pytest.raises(CharacterizeError, match="sg13g2_case_buf arc A .* 0 internal_power groups match"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)
    assert calls == []


def test_internal_power_of_another_pin_fails(tmp_path, simulate):
    calls = simulate(LISTED, LISTED)
    library = committed(tmp_path, lambda text: text.replace('internal_power () {\n        related_pin : "A1"',
                                                            'internal_power () {\n        related_pin : "S0"'))
    with pytest.raises(CharacterizeError, match="sg13g2_case_mux arc A1 .* 0 internal_power groups match"):
        kitfigures.check(MUX, CORNER, TEMPLATE, library, tmp_path)
    assert len(calls) == 1


def test_conditional_internal_power_is_another_arc(tmp_path, simulate):
    simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace('related_pin : "A";\n        rise_power',
                                                            'related_pin : "A"; when : "A";\n        rise_power'))
    with pytest.raises(CharacterizeError, match="0 internal_power groups match"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)


def test_missing_energy_table_fails(tmp_path, simulate):
    simulate(LISTED)
    library = committed(tmp_path, lambda text: re.sub(r"\n *fall_power [^\n]*", "", text, count=1))
    with pytest.raises(CharacterizeError, match="0 fall_power groups"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)


def test_incomplete_energy_table_fails(tmp_path, simulate):
    simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace('"0.0053, 0.0054, 0.0055"', '"0.0053, 0.0054"', 1))
    with pytest.raises(CharacterizeError, match="rise_power is not a full 3 by 3 table"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)


def test_zero_committed_energy_fails(tmp_path, simulate):
    simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace('"0.0063, 0.0064, 0.0065"', '"0.0063, 0.0064, 0"', 1))
    with pytest.raises(CharacterizeError, match="the committed fall_power is 0 pJ"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)


@pytest.mark.parametrize("name", ["rise_power", "fall_power", "rise_capacitance", "fall_capacitance"])
def test_simulated_figure_not_a_number_fails(tmp_path, simulate, name):
    simulate(dict(LISTED, **{name: float("nan")}))
    compared, faults = kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path), tmp_path)
    assert len(faults) == 1 and faults[0].startswith("sg13g2_case_buf arc A at tt: %s" % name)
    assert "inside" not in faults[0]


def test_simulated_energy_missing_fails(tmp_path, simulate):
    simulate({name: value for name, value in LISTED.items() if name != "fall_power"})
    with pytest.raises(CharacterizeError, match="the simulated figures have no fall_power"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path), tmp_path)


# capacitance within the committed range, widened by 1%

def reversed_ranges(text):
    return text.replace("(0.0021, 0.0023)", "(0.0023, 0.0021)").replace("(0.0023, 0.0025)", "(0.0025, 0.0023)")


@pytest.mark.parametrize("edit", [None, reversed_ranges])
@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("end, factor, place", [(0, 0.989, "1.10% below"), (1, 1.011, "1.10% above")])
def test_capacitance_outside_its_range_fails(tmp_path, simulate, edit, name, end, factor, place):
    simulate(dict(LISTED, **{name: RANGES[name][end] * factor}))
    compared, faults = kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path, edit), tmp_path)
    assert compared == ["A"]
    assert len(faults) == 1 and faults[0].startswith("sg13g2_case_buf arc A at tt: %s of A is" % name)
    assert faults[0].endswith("%g to %g pF committed, %s the range" % (RANGES[name] + (place,)))


@pytest.mark.parametrize("edit", [None, reversed_ranges])
@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("end, factor", [(0, 0.991), (0, 1.0), (1, 1.0), (1, 1.009)])
def test_capacitance_inside_its_range_passes(tmp_path, simulate, edit, name, end, factor):
    simulate(dict(LISTED, **{name: RANGES[name][end] * factor}))
    compared, faults = kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path, edit), tmp_path)
    assert compared == ["A"] and faults == []


@pytest.mark.parametrize("name", ["rise_capacitance_range", "fall_capacitance_range"])
def test_missing_capacitance_range_fails(tmp_path, simulate, name):
    calls = simulate(LISTED)
    library = committed(tmp_path, lambda text: re.sub(r"\n *%s [^\n]*" % name, "", text, count=1))
    with pytest.raises(CharacterizeError, match="sg13g2_case_buf pin A .* has no %s" % name):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)
    assert calls == []


@pytest.mark.parametrize("span", ["(0.0021)", "(0.0021, 0.0022, 0.0023)", "(0, 0.0023)"])
def test_garbled_capacitance_range_fails(tmp_path, simulate, span):
    calls = simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace("(0.0021, 0.0023)", span))
    with pytest.raises(CharacterizeError, match="rise_capacitance_range is .*, not two capacitances above zero"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)
    assert calls == []


def test_simulated_capacitance_missing_fails(tmp_path, simulate):
    simulate({name: value for name, value in LISTED.items() if name != "rise_capacitance"})
    with pytest.raises(CharacterizeError, match="the simulated figures have no rise_capacitance"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, committed(tmp_path), tmp_path)


# leakage from the committed states

def test_unmatched_leakage_state_fails(tmp_path, simulate):
    calls = simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace('when : "!A";', 'when : "!B";'))
    with pytest.raises(CharacterizeError, match="sg13g2_case_buf .* 0 leakage_power groups are when !A, not one"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)
    assert calls == []


def test_partial_leakage_state_fails(tmp_path, simulate):
    calls = simulate(LISTED, LISTED)
    library = committed(tmp_path, lambda text: text.replace('when : "!A0&!A1&!S0";', 'when : "!A0&!A1";'))
    with pytest.raises(CharacterizeError, match="0 leakage_power groups are when !A0&!A1&!S0, not one"):
        kitfigures.check(MUX, CORNER, TEMPLATE, library, tmp_path)
    assert calls == []


def test_twice_listed_leakage_state_fails(tmp_path, simulate):
    calls = simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace('when : "!A";', 'when : "A";'))
    with pytest.raises(CharacterizeError, match="2 leakage_power groups are when A, not one"):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)
    assert calls == []


@pytest.mark.parametrize("when, value", [('"A|B"', "96.5"), ('"A&!A"', "96.5"), ('"A"', "high")])
def test_garbled_leakage_group_fails(tmp_path, simulate, when, value):
    calls = simulate(LISTED)
    library = committed(tmp_path, lambda text: text.replace('value : 96.5; when : "A";',
                                                            "value : %s; when : %s;" % (value, when)))
    with pytest.raises(CharacterizeError, match="sg13g2_case_buf in library kit_typ_1p20V_25C: "):
        kitfigures.check(case_cell(), CORNER, TEMPLATE, library, tmp_path)
    assert calls == []


# committed Liberty that cannot be compared

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="does not exist"):
        kitfigures.read(CORNER, tmp_path)


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="expected"):
        committed(tmp_path, lambda text: text[:len(text) // 2])


def test_liberty_without_generated_file_line_fails(tmp_path):
    with pytest.raises(CharacterizeError, match=r"begins with '/\* Written by hand \(the .*', not with '/\* Generated"):
        committed(tmp_path, lambda text: text.replace("/* Generated by make kit-figures", "/* Written by hand", 1))


def test_generated_file_line_must_be_the_first(tmp_path):
    with pytest.raises(CharacterizeError, match="not with '/\\* Generated by make kit-figures'"):
        committed(tmp_path, lambda text: "\n" + text)


def test_generated_file_line_of_another_target_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="not with '/\\* Generated by make kit-figures'"):
        committed(tmp_path, lambda text: text.replace("make kit-figures", "make lib", 1))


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
