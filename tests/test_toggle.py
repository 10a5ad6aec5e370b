"""Toggle bench tests: the swing verdict, the search and its bracket, ports, Liberty estimate and failures."""

import os
import stat
from pathlib import Path

import pytest

from etlay import liberty
from etlay.benches import toggle
from etlay.characterize import kit
from etlay.characterize.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNER = kit.Corner("tt", "tt", 1.2, 25)
VDD = 1.2


def values(high, low):
    found = {}
    for index in range(toggle.PERIODS - toggle.JUDGED, toggle.PERIODS):
        found["high_%d" % index] = high
        found["low_%d" % index] = low
    return found


# the swing verdict, a case at and just past each level

def test_swing_at_both_levels_passes():
    assert toggle.swings(values(0.9 * VDD, 0.1 * VDD), VDD)


def test_swing_just_short_of_the_high_level_fails():
    assert not toggle.swings(values(0.9 * VDD - 1e-4, 0.0), VDD)


def test_swing_just_short_of_the_low_level_fails():
    assert not toggle.swings(values(VDD, 0.1 * VDD + 1e-4), VDD)


def test_one_short_period_among_the_judged_fails():
    found = values(VDD, 0.0)
    found["low_%d" % (toggle.PERIODS - 1)] = 0.5 * VDD
    assert not toggle.swings(found, VDD)


def test_every_judged_period_is_measured():
    names = toggle.measure_names()
    assert len(names) == 2 * toggle.JUDGED
    assert "high_%d" % (toggle.PERIODS - toggle.JUDGED) in names
    assert "low_%d" % (toggle.PERIODS - 1) in names
    assert "high_%d" % (toggle.PERIODS - toggle.JUDGED - 1) not in names


# the search's pieces

def test_ladder_is_even_in_log_and_leaves_out_the_ends():
    assert toggle.ladder(100.0, 100.0 * 3 ** 5, 4) == pytest.approx([300.0, 900.0, 2700.0, 8100.0])


def test_split_picks_highest_pass_and_lowest_fail_in_either_order():
    assert toggle.split([100, 200, 300, 400], [True, True, False, False], "case") == (200, 300)
    assert toggle.split([400, 300, 200, 100], [False, False, True, True], "case") == (200, 300)


def test_split_of_a_round_that_passes_above_a_failure_fails():
    with pytest.raises(toggle.ToggleError, match="not monotonic"):
        toggle.split([100, 200, 300], [True, False, True], "case")


def test_split_with_all_passing_or_all_failing():
    assert toggle.split([100, 200], [True, True], "case") == (200, None)
    assert toggle.split([100, 200], [False, False], "case") == (None, 100)


# ports and netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(toggle.ToggleError, match="does not exist"):
        toggle.part("etl_case", tmp_path / "none.spice", "A", "X")


def test_netlist_without_the_output_port_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt etl_case A Y VDD VSS\n.ends etl_case\n")
    with pytest.raises(toggle.ToggleError, match="no port X"):
        toggle.part("etl_case", path, "A", "X")


def test_netlist_with_an_input_the_bench_does_not_drive_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt etl_case A S0 X VDD VSS\n.ends etl_case\n")
    with pytest.raises(toggle.ToggleError, match="ports S0 that the toggle bench does not drive"):
        toggle.part("etl_case", path, "A", "X")


def test_instance_connects_by_port_name(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt sg13g2_case X A VDD VSS\n.ends sg13g2_case\n")
    cell = toggle.part("sg13g2_case", path, "A", "X")
    assert toggle.instance("dut", cell, {"A": "a", "X": "x", "VDD": "VDD", "VSS": "VSS"}) == \
        "Xdut x a VDD VSS sg13g2_case"


def test_instance_gives_an_unconnected_port_its_own_net(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt sg13g2_case Y A VDD VSS\n.ends sg13g2_case\n")
    cell = toggle.part("sg13g2_case", path, "A", "Y")
    assert toggle.instance("load0", cell, {"A": "x", "VDD": "VDD", "VSS": "VSS"}) == \
        "Xload0 load0_Y x VDD VSS sg13g2_case"


def test_deck_steps_with_the_period_and_judges_the_last_periods(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt etl_case A X VDD VSS\n.ends etl_case\n")
    cell = toggle.part("etl_case", path, "A", "X")
    text = toggle.deck(cell, cell, cell, CORNER, [".temp 25"], 0.5)
    assert "tran 0.00125n 10n 0 0.0025n" in text
    assert "meas tran high_10 max v(x) from=5n to=5.5n" in text
    assert "meas tran low_19 min v(x) from=9.5n to=10n" in text
    assert "pulse(0 1.2 0 0.01n 0.01n 0.24n 0.5n)" in text


def test_chain_deck_links_the_cells_and_judges_the_last(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt etl_case A X VDD VSS\n.ends etl_case\n")
    cell = toggle.part("etl_case", path, "A", "X")
    lines = toggle.deck(cell, cell, cell, CORNER, [], 0.5, chain=3).splitlines()
    assert [line for line in lines if line.startswith("Xdut")] == [
        "Xdut0 a c1 VDD VSS etl_case", "Xdut1 c1 c2 VDD VSS etl_case", "Xdut2 c2 x VDD VSS etl_case"]
    assert sum(1 for line in lines if line.startswith("Xload") and " x " in line) == toggle.LOADS


def test_chain_of_no_cells_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt etl_case A X VDD VSS\n.ends etl_case\n")
    cell = toggle.part("etl_case", path, "A", "X")
    with pytest.raises(toggle.ToggleError, match="chain of 0"):
        toggle.deck(cell, cell, cell, CORNER, [], 0.5, chain=0)


# the bracket estimate from Liberty, against a hand calculation

def test_estimate_from_the_case_library():
    library = liberty.read(CASES / "toggle.lib")
    # at load 0.0122 pF, half way between 0.001 and 0.0234 pF in the first row:
    # delay max(0.15, 0.17) = 0.17 ns, slew max(0.06, 0.05) = 0.06 ns
    assert toggle.estimate_mhz(library, "etl_case", "X", 0.0122) == pytest.approx(1e3 / (2 * (0.17 + 0.06)))


def test_estimate_without_a_table_fails():
    library = liberty.read(CASES / "toggle.lib")
    with pytest.raises(toggle.ToggleError):
        toggle.estimate_mhz(library, "etl_case_no_slew", "X", 0.0122)


# the search through a stand-in ngspice whose output swings up to a given frequency

STAND_IN = """#!/bin/sh
# a stand-in for ngspice: full swing up to LIMIT_MHZ, half swing above
period=$(sed -n 's/^\\* toggle bench: .* period \\([0-9.e+-]*\\) ns$/\\1/p' deck.sp)
python3 - "$period" <<'PY'
import os, sys
period = float(sys.argv[1])
mode = os.environ.get("STAND_IN_MODE", "")
full = 1e3 / period <= float(os.environ["LIMIT_MHZ"])
for index in range(10, 20):
    high, low = (1.2, 0.0) if full else (0.9, 0.3)
    if mode == "garbled" and index == 15:
        print("high_%d = 1.2.3" % index)
        continue
    if mode == "missing" and index == 15:
        continue
    print("high_%d = %g" % (index, high))
    print("low_%d = %g" % (index, low))
PY
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(STAND_IN)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(tools) + os.pathsep + os.environ["PATH"])
    path = tmp_path / "case.spice"
    path.write_text(".subckt etl_case A X VDD VSS\n.ends etl_case\n")
    cell = toggle.part("etl_case", path, "A", "X")

    def run(limit, estimate, mode="", chains=(1,)):
        monkeypatch.setenv("LIMIT_MHZ", str(limit))
        monkeypatch.setenv("STAND_IN_MODE", mode)
        return toggle.search([cell], cell, cell, CORNER, [], {"etl_case": estimate}, tmp_path / "runs", "", 2,
                             chains)
    return run


def test_search_narrows_to_the_limit(stand_in):
    (found,) = stand_in(1000.0, 800.0)
    assert found.passed <= 1000.0 < found.failed
    # four rounds of four points shrink a bracket of 16 by 5**4
    assert found.failed / found.passed == pytest.approx(16 ** (1 / 5 ** toggle.ROUNDS), rel=1e-6)
    assert found.runs == toggle.POINTS + 2 + (toggle.ROUNDS - 1) * toggle.POINTS


def test_search_of_a_cell_and_its_chain(stand_in):
    alone, chain = stand_in(1000.0, 800.0, chains=(1, 8))
    assert (alone.chain, chain.chain) == (1, 8)
    assert chain.label() == "etl_case_chain8"
    assert chain.passed <= 1000.0 < chain.failed


def test_search_that_passes_at_the_top_of_its_bracket_fails(stand_in):
    with pytest.raises(toggle.ToggleError, match="passes at the top"):
        stand_in(1e6, 800.0)


def test_search_that_fails_at_the_bottom_of_its_bracket_fails(stand_in):
    with pytest.raises(toggle.ToggleError, match="fails at the bottom"):
        stand_in(1.0, 800.0)


def test_search_with_a_garbled_result_fails(stand_in):
    with pytest.raises(SimulationError, match="not a number"):
        stand_in(1000.0, 800.0, "garbled")


def test_search_with_a_missing_result_fails(stand_in):
    with pytest.raises(SimulationError, match="high_15 is missing"):
        stand_in(1000.0, 800.0, "missing")


def test_bench_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert toggle.main(["etl_dly2_1"]) == 1
    assert "no corner" in capsys.readouterr().err


def test_bench_with_an_unknown_corner_fails(capsys):
    assert toggle.main(["etl_dly2_1", "--corner", "nokit"]) == 1
    assert "corner nokit is not in" in capsys.readouterr().err


def test_bench_with_a_missing_header_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert toggle.main(["etl_dly2_1", "--corner", "tt"]) == 1
    assert "does not exist" in capsys.readouterr().err


# tied inputs of a test-mode cell

def test_ties_are_read():
    assert toggle.ties("T=0, D=1") == (("T", 0), ("D", 1))
    assert toggle.ties("") == ()


@pytest.mark.parametrize("text", ["T=2", "T", "=0", "T=0,D=x"])
def test_garbled_tie_fails(text):
    with pytest.raises(toggle.ToggleError, match="cannot read the tied input"):
        toggle.ties(text)


def test_tied_inputs_go_to_the_rails():
    dut = toggle.part("etl_dlyt2_1", CASES / "dlyt_extracted.spice", "A", "X", (("T", 0), ("D", 1)))
    nets = dut.nets(A="a", X="x")
    assert toggle.instance("dut", dut, nets) == "Xdut a VSS VDD x VDD VSS etl_dlyt2_1"


def test_untied_input_fails():
    with pytest.raises(toggle.ToggleError, match="has ports D that the toggle bench does not drive"):
        toggle.part("etl_dlyt2_1", CASES / "dlyt_extracted.spice", "A", "X", (("T", 0),))


@pytest.mark.parametrize("ties", [(("X", 0),), (("Q", 0),), (("T", 3),)])
def test_tie_of_no_free_input_fails(ties):
    with pytest.raises(toggle.ToggleError, match="cannot tie"):
        toggle.part("etl_dlyt2_1", CASES / "dlyt_extracted.spice", "A", "X", ties)


def test_slowest_arc_gives_the_estimate():
    library = liberty.parse((CASES / "penalty.lib").read_text().replace(
        "direction : \"output\";", "direction : \"output\";").replace(
        "cell_fall (t) {", "rise_transition (t) { index_1 (\"0.0186, 0.0966\"); index_2 (\"0.001, 0.0234\"); "
        "values (\"0.05, 0.05\", \"0.05, 0.05\"); }\n        fall_transition (t) { index_1 (\"0.0186, 0.0966\"); "
        "index_2 (\"0.001, 0.0234\"); values (\"0.05, 0.05\", \"0.05, 0.05\"); }\n        cell_fall (t) {"))
    # the test-mode arc falls in 0.4 ns, the slowest of both arcs
    assert toggle.estimate_mhz(library, "etl_dlyt2_1", "X", 0.001) == pytest.approx(1e3 / (2 * (0.4 + 0.05)))
