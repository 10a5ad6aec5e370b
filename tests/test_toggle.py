"""Toggle bench tests: the swing verdict, the search and its bracket, ports, Liberty estimate, committed kit
figures and failures."""

import os
import re
import stat
from pathlib import Path

import pytest

from etlay import liberty
from etlay.benches import kit_toggle, toggle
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


def test_levels_take_the_least_high_and_the_greatest_low_in_either_order():
    found = values(VDD, 0.0)
    first, last = toggle.PERIODS - toggle.JUDGED, toggle.PERIODS - 1
    found["high_%d" % first], found["low_%d" % last] = 1.1, 0.05
    assert toggle.levels(found) == (1.1, 0.05)
    found = values(VDD, 0.0)
    found["high_%d" % last], found["low_%d" % first] = 1.1, 0.05
    assert toggle.levels(found) == (1.1, 0.05)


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


def test_bracket_of_a_cell_and_of_a_chain():
    assert toggle.bracket(1000.0, 1) == pytest.approx((1000.0 * toggle.BRACKET[0], 1000.0 * toggle.BRACKET[1]))
    assert toggle.bracket(1000.0, toggle.CHAIN) == pytest.approx(
        (1000.0 * toggle.CHAIN_BRACKET[0], 1000.0 * toggle.CHAIN_BRACKET[1]))


# the search's rounds without ngspice: a stand-in rate decides each verdict

CASE = toggle.Part("etl_case", Path("case.spice"), ("A", "X", "VDD", "VSS"), "A", "X")


def drive(item, limit):
    """Run a search's rounds against a rate limit; return the frequencies of each round."""
    rounds = []
    while True:
        frequencies = item.next_round()
        if not frequencies:
            return rounds
        rounds.append(frequencies)
        item.record([(frequency, frequency <= limit) for frequency in frequencies])


def test_rounds_start_at_both_ends_and_halve_the_bracket():
    item = toggle.Search(CASE, 100.0, 200.0)
    rounds = drive(item, 150.0)
    assert rounds[0] == [100.0, 200.0]
    assert rounds[1] == pytest.approx([200.0 ** 0.5 * 10.0])
    assert len(rounds) == 1 + toggle.ROUNDS
    assert item.runs == 2 + toggle.ROUNDS * toggle.POINTS
    assert item.passed <= 150.0 < item.failed
    assert item.failed / item.passed == pytest.approx(2.0 ** (1 / (toggle.POINTS + 1) ** toggle.ROUNDS))


def test_bracket_below_the_rate_widens_upward_by_its_span():
    item = toggle.Search(CASE, 100.0, 200.0)
    rounds = drive(item, 300.0)
    assert rounds[1] == pytest.approx([400.0])
    assert item.widenings == 1
    assert item.passed <= 300.0 < item.failed


def test_bracket_above_the_rate_widens_downward_by_its_span():
    item = toggle.Search(CASE, 100.0, 200.0)
    rounds = drive(item, 70.0)
    assert rounds[1] == pytest.approx([50.0])
    assert item.widenings == 1
    assert item.passed <= 70.0 < item.failed


def test_widening_up_to_the_bound_passes_and_one_more_fails():
    # the last widening reaches 200 * 2**WIDENINGS
    top = 200.0 * 2 ** toggle.WIDENINGS
    item = toggle.Search(CASE, 100.0, 200.0)
    drive(item, top * 0.99)
    assert item.widenings == toggle.WIDENINGS
    with pytest.raises(toggle.ToggleError, match="passes at the top of its bracket, .* after %d widenings"
                       % toggle.WIDENINGS):
        drive(toggle.Search(CASE, 100.0, 200.0), top * 1.01)


def test_widening_down_to_the_bound_passes_and_one_more_fails():
    bottom = 100.0 / 2 ** toggle.WIDENINGS
    item = toggle.Search(CASE, 100.0, 200.0)
    drive(item, bottom * 1.01)
    assert item.widenings == toggle.WIDENINGS
    with pytest.raises(toggle.ToggleError, match="fails at the bottom of its bracket, .* after %d widenings"
                       % toggle.WIDENINGS):
        drive(toggle.Search(CASE, 100.0, 200.0), bottom * 0.99)


@pytest.mark.parametrize("order", [1, -1])
def test_record_keeps_the_highest_pass_and_the_lowest_failure_in_either_order(order):
    item = toggle.Search(CASE, 100.0, 200.0)
    item.record([(100.0, True), (120.0, True), (180.0, False), (200.0, False)][::order])
    assert (item.passed, item.failed) == (120.0, 180.0)
    item.record([(150.0, True)])
    assert (item.passed, item.failed, item.runs, item.rounds) == (150.0, 180.0, 5, 1)


def test_a_pass_above_an_earlier_failure_fails():
    item = toggle.Search(CASE, 100.0, 200.0)
    item.record([(100.0, True), (200.0, False)])
    item.record([(141.0, False)])
    with pytest.raises(toggle.ToggleError, match="not monotonic"):
        item.record([(150.0, True)])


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
    assert "tran 0.0025n 10n 0 0.005n" in text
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
if mode == "reversed":
    full = not full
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
def stand_in_path(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(STAND_IN)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(tools) + os.pathsep + os.environ["PATH"])

    def limit(frequency, mode=""):
        monkeypatch.setenv("LIMIT_MHZ", str(frequency))
        monkeypatch.setenv("STAND_IN_MODE", mode)
    return limit


@pytest.fixture
def stand_in(tmp_path, stand_in_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt etl_case A X VDD VSS\n.ends etl_case\n")
    cell = toggle.part("etl_case", path, "A", "X")

    def run(limit, estimate, mode="", chains=(1,)):
        stand_in_path(limit, mode)
        return toggle.search([cell], cell, cell, CORNER, [], {"etl_case": estimate}, tmp_path / "runs", "", 2,
                             chains)
    return run


def test_search_narrows_to_the_limit(stand_in):
    (found,) = stand_in(1200.0, 800.0)
    assert found.passed <= 1200.0 < found.failed
    assert found.widenings == 0
    span = toggle.BRACKET[1] / toggle.BRACKET[0]
    assert found.failed / found.passed == pytest.approx(span ** (1 / (toggle.POINTS + 1) ** toggle.ROUNDS), rel=1e-6)
    assert found.runs == 2 + toggle.ROUNDS * toggle.POINTS


def test_search_of_a_cell_and_its_chain(stand_in):
    alone, chain = stand_in(1000.0, 800.0, chains=(1, 8))
    assert (alone.chain, chain.chain) == (1, 8)
    assert chain.label() == "etl_case_chain8"
    assert (chain.low, chain.high) == pytest.approx(toggle.bracket(800.0, 8))
    assert alone.passed <= 1000.0 < alone.failed
    assert chain.passed <= 1000.0 < chain.failed


def test_search_widens_up_and_down(stand_in):
    # the bracket of 800 MHz reaches from 1080 to 1440 MHz
    (up,) = stand_in(1600.0, 800.0)
    assert up.widenings == 1 and up.passed <= 1600.0 < up.failed
    (down,) = stand_in(1000.0, 800.0)
    assert down.widenings == 1 and down.passed <= 1000.0 < down.failed


def test_search_that_passes_at_the_top_of_its_bracket_fails(stand_in):
    with pytest.raises(toggle.ToggleError, match="passes at the top"):
        stand_in(1e6, 800.0)


def test_search_that_fails_at_the_bottom_of_its_bracket_fails(stand_in):
    with pytest.raises(toggle.ToggleError, match="fails at the bottom"):
        stand_in(1.0, 800.0)


def test_search_that_passes_only_above_a_failure_fails(stand_in):
    with pytest.raises(toggle.ToggleError, match="not monotonic"):
        stand_in(1200.0, 800.0, "reversed")


def test_search_with_a_garbled_result_fails(stand_in):
    with pytest.raises(SimulationError, match="not a number"):
        stand_in(1200.0, 800.0, "garbled")


def test_search_with_a_missing_result_fails(stand_in):
    with pytest.raises(SimulationError, match="high_15 is missing"):
        stand_in(1200.0, 800.0, "missing")


# the committed kit figures and their check points

LIMITS = ROOT / "signoff" / "etlay.limits.toml"


def figures_text(skip=None, change=None, title=True, high=1.2, low=0.0):
    """A committed file of every corner, gate and chain, less the row skip, with one field changed."""
    lines = ["%s (case); do not edit." % toggle.MADE_BY] if title else []
    lines.append(",".join(toggle.COLUMNS))
    for corner in kit.corners(LIMITS):
        for gate in toggle.KIT_GATES:
            for chain in (1, toggle.CHAIN):
                row = [corner, gate, str(chain), "1000.00", "1005.00", "%g" % high, "%g" % low]
                if (corner, gate, chain) == skip:
                    continue
                if change and (corner, gate, chain) == change[0]:
                    row[toggle.COLUMNS.index(change[1])] = change[2]
                lines.append(",".join(row))
    return "\n".join(lines) + "\n"


def read_case(tmp_path, text):
    path = tmp_path / "kit_toggle.csv"
    path.write_text(text)
    return toggle.kit_figures(path, kit.corners(LIMITS), toggle.KIT_GATES)


def test_committed_figures_are_read(tmp_path):
    found = read_case(tmp_path, figures_text())
    assert len(found) == len(kit.corners(LIMITS)) * len(toggle.KIT_GATES) * 2
    assert found[("ss", "sg13g2_buf_1", 8)] == toggle.KitFigure(1000.0, 1005.0, 1.2, 0.0)


def test_missing_committed_figures_fail(tmp_path):
    with pytest.raises(toggle.ToggleError, match="do not exist"):
        toggle.kit_figures(tmp_path / "none.csv", kit.corners(LIMITS), toggle.KIT_GATES)


@pytest.mark.parametrize("skip", [("ss", "sg13g2_dlygate4sd3_1", 1), ("tt", "sg13g2_buf_1", 8)])
def test_committed_figures_without_a_gate_or_chain_fail(tmp_path, skip):
    with pytest.raises(toggle.ToggleError, match="lacks %s %s chain %d" % skip):
        read_case(tmp_path, figures_text(skip=skip))


def test_committed_figures_without_a_corner_fail(tmp_path):
    text = "".join(line + "\n" for line in figures_text().splitlines() if not line.startswith("ss,"))
    with pytest.raises(toggle.ToggleError, match="lacks ss sg13g2_dlygate4sd1_1 chain 1"):
        read_case(tmp_path, text)


@pytest.mark.parametrize("column, text", [("rate_mhz", "1.0.0"), ("high_v", "nan"), ("low_v", ""),
                                          ("failed_mhz", "1_005")])
def test_committed_figures_with_an_unparsed_number_fail(tmp_path, column, text):
    with pytest.raises(toggle.ToggleError, match="cannot read"):
        read_case(tmp_path, figures_text(change=(("tt", "sg13g2_buf_1", 1), column, text)))


@pytest.mark.parametrize("text", ["4", "8.0", "x"])
def test_committed_figures_with_another_chain_fail(tmp_path, text):
    with pytest.raises(toggle.ToggleError, match="chain length"):
        read_case(tmp_path, figures_text(change=(("tt", "sg13g2_buf_1", 1), "chain", text)))


def test_committed_figures_of_an_unknown_corner_fail(tmp_path):
    with pytest.raises(toggle.ToggleError, match="names corner nokit"):
        read_case(tmp_path, figures_text(change=(("tt", "sg13g2_buf_1", 1), "corner", "nokit")))


def test_committed_figures_with_a_repeated_row_fail(tmp_path):
    text = figures_text()
    with pytest.raises(toggle.ToggleError, match="repeats tt sg13g2_buf_1 chain 8"):
        read_case(tmp_path, text + "tt,sg13g2_buf_1,8,1000.00,1005.00,1.2,0\n")


def test_committed_rate_at_or_above_its_failure_fails(tmp_path):
    with pytest.raises(toggle.ToggleError, match="below the lowest failure"):
        read_case(tmp_path, figures_text(change=(("tt", "sg13g2_buf_1", 1), "failed_mhz", "1000.00")))


@pytest.mark.parametrize("text", ["", "corner,gate,chain\n"])
def test_committed_figures_without_their_title_fail(tmp_path, text):
    with pytest.raises(toggle.ToggleError, match="does not begin"):
        read_case(tmp_path, text + figures_text(title=False))


def test_committed_figures_with_another_header_fail(tmp_path):
    text = figures_text().replace(",".join(toggle.COLUMNS), "corner,gate,chain,rate_mhz,failed_mhz,high_v")
    with pytest.raises(toggle.ToggleError, match="not the header"):
        read_case(tmp_path, text)


def test_committed_figures_with_a_short_row_fail(tmp_path):
    with pytest.raises(toggle.ToggleError, match="holds 6 fields, not 7"):
        read_case(tmp_path, figures_text() + "tt,sg13g2_buf_1,8,1000.00,1005.00,1.2\n")


FIGURE = toggle.KitFigure(1000.0, 1005.0, 1.1, -0.01)


@pytest.mark.parametrize("share, faults", [(0.0099, 0), (0.0101, 1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_check_level_within_one_percent_passes_and_past_it_fails(share, faults, sign):
    assert len(toggle.disagreements((1.1 * (1 + sign * share), -0.01), FIGURE)) == faults
    assert len(toggle.disagreements((1.1, -0.01 * (1 + sign * share)), FIGURE)) == faults


def test_check_levels_that_both_moved_name_both():
    faults = toggle.disagreements((1.0, 0.05), FIGURE)
    assert [fault.split(" level")[0] for fault in faults] == ["the least high", "the greatest low"]


# the bench, with the stand-in ngspice and netlists that only hold ports

def write_netlists(folder):
    folder.mkdir()
    for name in ("etl_dly2_1",) + toggle.KIT_GATES + (toggle.DRIVER,):
        (folder / (name + ".spice")).write_text(".subckt %s A X VDD VSS\n.ends %s\n" % (name, name))
    (folder / (toggle.LOAD + ".spice")).write_text(".subckt %s A Y VDD VSS\n.ends %s\n" % (toggle.LOAD, toggle.LOAD))
    return folder


def bench(tmp_path, stand_in_path, capsys, figures, limit=3600.0):
    stand_in_path(limit)
    path = tmp_path / "kit_toggle.csv"
    if figures is not None:
        path.write_text(figures)
    code = toggle.main(["etl_dly2_1", "--corner", "tt", "--extracted", str(write_netlists(tmp_path / "netlists")),
                        "--kit-figures", str(path), "--out", str(tmp_path / "out")])
    return code, capsys.readouterr()


def test_bench_prints_the_confirmed_committed_rates(tmp_path, stand_in_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code, out = bench(tmp_path, stand_in_path, capsys, figures_text())
    assert code == 0, out.err
    assert "sg13g2_dlygate4sd1_1_toggle_mhz = 1000.0" in out.out
    assert "sg13g2_buf_1_chain8_toggle_mhz = 1000.0" in out.out
    assert re.search(r"^toggle_mhz = 3[56]\d\d\.\d$", out.out, re.M)
    assert out.out.count("from %s, run again at that rate" % (tmp_path / "kit_toggle.csv")) == 8
    assert out.out.count(", confirmed") == 8
    # every run of the search and of the eight check points is counted
    runs = len(list((tmp_path / "out").rglob("deck.sp")))
    assert re.search(r"^toggle: %d runs, \d+\.\d core-seconds$" % runs, out.out, re.M)
    assert "toggle_runs = %d" % runs in out.out
    assert re.search(r"^toggle_core_seconds = \d+\.\d$", out.out, re.M)


def test_bench_with_a_moved_check_level_fails(tmp_path, stand_in_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code, out = bench(tmp_path, stand_in_path, capsys,
                      figures_text(change=(("tt", "sg13g2_dlygate4sd2_1", 8), "high_v", "1.22")))
    assert code == 1
    assert "sg13g2_dlygate4sd2_1_chain8: the least high level is 1.2 V against 1.22 V committed" in out.err
    assert "toggle_mhz" not in out.out


def test_bench_without_committed_figures_fails(tmp_path, stand_in_path, capsys):
    code, out = bench(tmp_path, stand_in_path, capsys, None)
    assert code == 1
    assert "do not exist (run make kit-figures)" in out.err


def test_bench_with_garbled_committed_figures_fails(tmp_path, stand_in_path, capsys):
    code, out = bench(tmp_path, stand_in_path, capsys, figures_text().replace("1005.00", "1005,00", 1))
    assert code == 1
    assert "holds 8 fields, not 7" in out.err


def test_bench_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert toggle.main(["etl_dly2_1"]) == 1
    assert "no corner" in capsys.readouterr().err


def test_bench_with_an_unknown_corner_fails(capsys):
    assert toggle.main(["etl_dly2_1", "--corner", "nokit"]) == 1
    assert "corner nokit is not in" in capsys.readouterr().err


def test_bench_with_a_missing_header_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert toggle.main(["etl_dly2_1", "--corner", "tt", "--kit-gates", ""]) == 1
    assert "SIGNOFF_HEADER names %s, which does not exist" % (tmp_path / "header.spice") in capsys.readouterr().err


# the generator of the committed kit figures

def test_generator_writes_every_gate_and_chain(tmp_path, stand_in_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    output = tmp_path / "kit" / "kit_toggle.csv"
    stand_in_path(2500.0)
    code = kit_toggle.main(["-o", str(output), "--extracted", str(write_netlists(tmp_path / "netlists")),
                            "--out", str(tmp_path / "out"), "--limits", str(limits)])
    out = capsys.readouterr()
    assert code == 0, out.err
    lines = output.read_text().splitlines()
    assert lines[0] == "%s (build/venv/bin/python -m etlay.benches.kit_toggle -o %s); do not edit." % (
        toggle.MADE_BY, output)
    found = toggle.kit_figures(output, kit.corners(limits), toggle.KIT_GATES)
    assert len(found) == 2 * len(toggle.KIT_GATES)
    for figure in found.values():
        assert figure.rate <= 2500.0 < figure.failed
        assert (figure.high, figure.low) == (1.2, 0.0)
    assert "wrote 8 rows" in out.out


def test_generator_whose_written_rate_does_not_swing_fails(tmp_path, stand_in_path, capsys, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    output = tmp_path / "kit_toggle.csv"
    stand_in_path(2500.0)
    # round every written rate 1% up, past the lowest failure, for one gate
    monkeypatch.setattr(kit_toggle, "rate_text", lambda frequency: "%.2f" % (frequency * 1.01))
    monkeypatch.setattr(toggle, "KIT_GATES", ("sg13g2_dlygate4sd2_1",))
    code = kit_toggle.main(["-o", str(output), "--extracted", str(write_netlists(tmp_path / "netlists")),
                            "--out", str(tmp_path / "out"), "--limits", str(limits)])
    assert code == 1
    assert "does not swing at the written rate" in capsys.readouterr().err
    assert not output.exists()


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


def arcs_library():
    """The penalty case with output slews of 0.05 ns added to both arcs."""
    return liberty.parse((CASES / "penalty.lib").read_text().replace(
        "cell_fall (t) {", "rise_transition (t) { index_1 (\"0.0186, 0.0966\"); index_2 (\"0.001, 0.0234\"); "
        "values (\"0.05, 0.05\", \"0.05, 0.05\"); }\n        fall_transition (t) { index_1 (\"0.0186, 0.0966\"); "
        "index_2 (\"0.001, 0.0234\"); values (\"0.05, 0.05\", \"0.05, 0.05\"); }\n        cell_fall (t) {"))


def test_slowest_arc_gives_the_estimate():
    # the test-mode arc falls in 0.4 ns, the slowest of both arcs
    assert toggle.estimate_mhz(arcs_library(), "etl_dlyt2_1", "X", 0.001) == pytest.approx(1e3 / (2 * (0.4 + 0.05)))


@pytest.mark.parametrize("ties, delay", [((("T", 0), ("D", 0)), 0.1), ((("T", 1),), 0.4), ((("D", 1),), 0.4)])
def test_tied_inputs_choose_the_arcs_of_the_estimate(ties, delay):
    assert toggle.estimate_mhz(arcs_library(), "etl_dlyt2_1", "X", 0.001, ties) == pytest.approx(
        1e3 / (2 * (delay + 0.05)))


def test_tied_inputs_that_leave_no_arc_fail():
    library = liberty.parse((CASES / "penalty.lib").read_text().replace('when : "!T";', 'when : "T";'))
    with pytest.raises(toggle.ToggleError, match="no timing group on X that holds with T=0"):
        toggle.estimate_mhz(library, "etl_dlyt2_1", "X", 0.001, (("T", 0),))
