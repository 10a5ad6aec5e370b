"""Hold figure tests."""

import re
from pathlib import Path

import pytest

from etlay import liberty
from etlay.benches import hold
from etlay.benches.hold import HoldError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "hold.lib"


@pytest.fixture(scope="module")
def cases():
    return liberty.read(CASE)


@pytest.mark.parametrize("name", ["etl_case_rise_slower", "etl_case_fall_slower"])
def test_lesser_edge_is_taken_in_both_orders(cases, name):
    # a pin of 0.002 pF lies a tenth of the way from 0.001 to 0.011 pF: 0.30 + 0.1 x 0.20 = 0.32 ns
    found = hold.figure(cases, name)
    assert found.delay_ns() == pytest.approx(0.32, abs=1e-9)
    assert found.per_area() == pytest.approx(32.0, abs=1e-6)


def test_load_is_the_own_input_pin(cases):
    found = hold.figure(cases, "etl_case_rise_slower")
    assert found.capacitance_pf == pytest.approx(0.002)
    assert found.rise_ns == pytest.approx(0.42, abs=1e-9)
    assert found.fall_ns == pytest.approx(0.32, abs=1e-9)


def test_arc_from_another_pin_fails(cases):
    with pytest.raises(HoldError, match="not related to A"):
        hold.figure(cases, "etl_case_other_pin")


def test_pin_just_past_the_table_fails(cases):
    with pytest.raises(HoldError, match="outside the table's loads"):
        hold.figure(cases, "etl_case_pin_past_table")


def test_pin_without_capacitance_fails(cases):
    with pytest.raises(HoldError, match="no attribute capacitance"):
        hold.figure(cases, "etl_case_no_capacitance")


def test_zero_area_fails(cases):
    with pytest.raises(HoldError, match="not positive"):
        hold.figure(cases, "etl_case_zero_area")


def test_missing_cell_fails(cases):
    with pytest.raises(HoldError, match="etl_case_absent"):
        hold.figure(cases, "etl_case_absent")


def test_missing_liberty_fails(tmp_path, capsys):
    assert hold.main(["etl_hold_1", "--corner", "tt", "--lib-dir", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_liberty_fails(tmp_path, capsys):
    (tmp_path / "etlay_typ_1p20V_25C.lib").write_text("library (broken) { cell (etl_hold_1) { area : ; }\n")
    assert hold.main(["etl_hold_1", "--corner", "tt", "--lib-dir", str(tmp_path)]) == 1
    assert "hold: error" in capsys.readouterr().err


def test_unknown_corner_fails(capsys):
    assert hold.main(["etl_hold_1", "--corner", "nokit"]) == 1
    assert "corner nokit is not in" in capsys.readouterr().err


def test_committed_figure_by_hand():
    """Read the committed typical tables by hand at the first slew and the pin's own capacitance."""
    library = liberty.read(ROOT / "lib" / "etlay_typ_1p20V_25C.lib")
    cell = library.one("cell", "etl_hold_1")
    load = cell.one("pin", "A").number("capacitance")
    timing = cell.one("pin", "X").one("timing")
    by_hand = {}
    for table in ("cell_rise", "cell_fall"):
        group = timing.one(table)
        loads = group.vector("index_2")
        first, second = group.table()[0][:2]
        assert loads[0] <= load <= loads[1], "the pin lies beyond the first two loads"
        by_hand[table] = first + (load - loads[0]) / (loads[1] - loads[0]) * (second - first)
    area = cell.number("area")
    found = hold.figure(library, "etl_hold_1")
    assert found.per_area() == pytest.approx(min(by_hand.values()) * 1e3 / area, rel=1e-9)
    assert found.per_area() > 30.0


def test_liberty_within_five_percent_of_the_run_agrees():
    found = hold.Figure("etl_case", 1.0, 0.5, 0.002, 10.0)
    assert hold.disagreements(found, 1.0 / 1.049, 0.5 / 0.951) == []


@pytest.mark.parametrize("rise, fall, edge", [(1.0 / 1.051, 0.5, "rise"), (1.0, 0.5 / 0.949, "fall")])
def test_liberty_just_past_five_percent_fails(rise, fall, edge):
    found = hold.Figure("etl_case", 1.0, 0.5, 0.002, 10.0)
    faults = hold.disagreements(found, rise, fall)
    assert len(faults) == 1 and faults[0].startswith(edge)


def test_short_delays_are_held_to_two_picoseconds():
    found = hold.Figure("etl_case", 0.0200, 0.0200, 0.002, 10.0)
    assert hold.disagreements(found, 0.0219, 0.0181) == []
    assert len(hold.disagreements(found, 0.0221, 0.0179)) == 2


def test_missing_netlist_fails(tmp_path, capsys):
    assert hold.main(["etl_hold_1", "--corner", "tt", "--netlist", str(tmp_path / "absent.spice"),
                      "--out", str(tmp_path)]) == 1
    assert "absent.spice of etl_hold_1 does not exist" in capsys.readouterr().err


def test_no_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert hold.main(["etl_hold_1"]) == 1
    assert "no corner: give --corner or set SIGNOFF_CORNER" in capsys.readouterr().err


def test_bench_prints_its_runs_and_core_seconds(tmp_path, capsys, fake_path):
    # The run repeats the committed figure, so the Liberty agrees with it.
    found = hold.figure(liberty.read(ROOT / "lib" / "etlay_typ_1p20V_25C.lib"), "etl_hold_1")
    values = {"delay_rise": found.rise_ns * 1e-9, "delay_fall": found.fall_ns * 1e-9,
              "transition_rise": 1e-10, "transition_fall": 1e-10, "charge_supply_first": 1e-15,
              "charge_supply_second": 1e-15, "charge_input_first": 0.0, "charge_input_second": 4.2e-15,
              "settled_first": 1.2, "settled_second": 0.0}
    fake_path("".join("echo '%s = %g'\n" % item for item in values.items()))
    netlist = tmp_path / "etl_hold_1.spice"
    netlist.write_text(".subckt etl_hold_1 A X VDD VSS\n.ends etl_hold_1\n")
    assert hold.main(["etl_hold_1", "--corner", "tt", "--netlist", str(netlist), "--lib-dir", str(ROOT / "lib"),
                      "--out", str(tmp_path / "out")]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^hold: 1 run, \d+\.\d core-seconds$", out, re.M)
    assert re.search(r"^hold_core_seconds = \d+\.\d$", out, re.M)
