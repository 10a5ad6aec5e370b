"""Fault bench tests: the fault models, the vector sequence, detection, judgement and failing runs."""

import dataclasses
import json
import re
from pathlib import Path

import pytest

from etlay import faults
from etlay.benches import testmode
from etlay.characterize import kit
from etlay.faults import Fault, FaultError, Reading
from etlay.faults import __main__ as bench
from etlay.faults import report

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "dlyt_extracted.spice"
VDD = 1.08
HIGH, LOW = 1.08, 0.0


def read():
    return testmode.read_netlist(NETLIST, "etl_dlyt2_1")


def device(name):
    return next(device for device in read().devices() if device.name == name)


# fault models

@pytest.mark.parametrize("kind, ohms", [("open", 10e6), ("open", 1e9), ("on", 1.0), ("on", 10e3)])
def test_both_ends_of_each_range_are_faults(kind, ohms):
    assert Fault(device("X3"), kind, ohms).ohms == ohms


@pytest.mark.parametrize("kind, ohms, message", [
    ("open", 9.99e6, "needs at least"),
    ("on", 10.01e3, "needs at most"),
    ("on", 0.0, "cannot have"),
    ("open", -1e9, "cannot have"),
    ("open", float("nan"), "cannot have"),
    ("short", 1.0, "neither open nor on"),
])
def test_resistance_outside_the_fault_model_fails(kind, ohms, message):
    with pytest.raises(FaultError, match=message):
        Fault(device("X3"), kind, ohms)


def test_every_transistor_gets_four_faults():
    found = faults.faults(read())
    assert len(found) == 8 * 4
    assert [fault.label() for fault in found[:4]] == [
        "open_X0_10 Mohm", "open_X0_1 Gohm", "on_X0_1 ohm", "on_X0_10 kohm"]


def test_open_is_in_series_with_the_first_terminal_where_no_drain_is_named():
    text = faults.faulty_text(read(), "faulty", Fault(device("X3"), "open", 1e9))
    assert "Rfault X fault_open 1e+09" in text
    assert "X3 fault_open n1 VSS VSS sg13_lv_nmos" in text


def test_stuck_on_is_across_the_channel():
    cell = read()
    text = faults.faulty_text(cell, "faulty", Fault(device("X1"), "on", 1.0))
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("X1 "))
    assert lines[index] == cell.lines[device("X1").index]
    assert lines[index + 1] == "Rfault VDD ps1 1"
    assert text.count("Rfault") == 1
    assert lines[0] == ".subckt faulty A T D X VDD VSS" and lines[-1] == ".ends faulty"


def test_netlist_with_no_transistor_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt etl_dlyt2_1 A T D X VDD VSS\nCw0 A VSS 1e-16\n.ends etl_dlyt2_1\n")
    with pytest.raises(testmode.ModeBenchError, match="no transistor"):
        testmode.read_netlist(path, "etl_dlyt2_1")
    empty = testmode.Netlist("etl_dlyt2_1", ("A", "T", "D", "X", "VDD", "VSS"), ("Cw0 A VSS 1e-16",))
    with pytest.raises(FaultError, match="has no transistor"):
        faults.judge(empty, {}, {}, VDD)


# drains from the schematic

MATCH_NETLIST = CASES / "faults_match.spice"
MATCH_CDL = CASES / "faults_match.cdl"
COMMITTED_CDL = CASES.parent.parent / "cells" / "etl_dlyt2_1" / "etl_dlyt2_1.cdl"


def matched(netlist=MATCH_NETLIST, cdl=MATCH_CDL):
    cell = testmode.read_netlist(netlist, "etl_dlyt2_1")
    return faults.oriented(cell, faults.schematic_devices(cdl, "etl_dlyt2_1"))


def edited(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    edited_path = tmp_path / path.name
    edited_path.write_text(text.replace(old, new))
    return edited_path


def test_each_transistor_matches_its_schematic_device_by_nets_then_width():
    cell, found = matched()
    assert {name: item.name for name, item in found.items()} == {"X0": "MN2", "X1": "MN1", "X2": "MP", "X3": "MT"}
    assert [(item.name, item.drain, item.source) for item in cell.devices()] == [
        ("X0", "X", "VSS"), ("X1", "X", "VSS"), ("X2", "X", "VDD"), ("X3", "X", "D")]


def test_open_goes_on_the_second_terminal_where_the_drain_is_written_second():
    cell, _ = matched()
    swapped = next(item for item in cell.devices() if item.name == "X2")
    text = faults.faulty_text(cell, "faulty", Fault(swapped, "open", 1e9))
    assert "Rfault X fault_open 1e+09" in text
    assert "X2 VDD A fault_open VDD sg13_lv_pmos" in text
    assert text.count("fault_open") == 2


def test_open_stays_on_the_first_terminal_where_the_drain_is_written_first():
    cell, _ = matched()
    text = faults.faulty_text(cell, "faulty", Fault(cell.devices()[1], "open", 10e6))
    assert "Rfault X fault_open 1e+07" in text
    assert "X1 fault_open A VSS VSS sg13_lv_nmos" in text


def test_committed_cell_takes_five_drains_from_the_second_terminal():
    cell, found = matched(NETLIST, COMMITTED_CDL)
    assert {name: item.name for name, item in found.items()} == {
        "X0": "MT_n1", "X1": "MP1B", "X2": "MN1B", "X3": "MN2",
        "X4": "MP1A", "X5": "MP2", "X6": "MN1A", "X7": "MT_X"}
    second = [item.name for item in cell.devices() if cell.lines[item.index].split()[1] != item.drain]
    assert second == ["X1", "X2", "X4", "X6", "X7"]
    text = faults.faulty_text(cell, "faulty", Fault(next(item for item in cell.devices() if item.name == "X6"),
                                                    "open", 10e6))
    assert "Rfault n1 fault_open 1e+07" in text
    assert "X6 ns1 A fault_open VSS sg13_lv_nmos" in text


def test_unmatched_transistor_fails(tmp_path):
    netlist = edited(tmp_path, MATCH_NETLIST, "X3 D T X VSS", "X3 D T X VDD")
    with pytest.raises(FaultError, match="X3 .* matches no device of the schematic"):
        matched(netlist)


def test_ambiguous_transistor_fails(tmp_path):
    netlist = edited(tmp_path, MATCH_NETLIST, "w=0.74u", "w=0.35u")
    cdl = edited(tmp_path, MATCH_CDL, "w=0.74u", "w=0.35u")
    with pytest.raises(FaultError, match="X0 .* matches MN1, MN2 of the schematic alike"):
        matched(netlist, cdl)


def test_width_of_no_candidate_fails(tmp_path):
    netlist = edited(tmp_path, MATCH_NETLIST, "w=0.74u", "w=0.5u")
    with pytest.raises(FaultError, match="X0 .* matches MN1, MN2 of the schematic by its nets, and none"):
        matched(netlist)


def test_missing_or_garbled_schematic_fails(tmp_path):
    with pytest.raises(FaultError, match="does not exist"):
        faults.schematic_devices(tmp_path / "absent.cdl", "etl_dlyt2_1")
    with pytest.raises(FaultError, match="has no .subckt line for etl_other"):
        faults.schematic_devices(MATCH_CDL, "etl_other")
    with pytest.raises(FaultError, match="cannot read the transistor line"):
        faults.schematic_devices(edited(tmp_path, MATCH_CDL, "w=0.15u ", ""), "etl_dlyt2_1")
    with pytest.raises(FaultError, match="cannot read the width"):
        faults.schematic_devices(edited(tmp_path, MATCH_CDL, "w=0.15u", "w=wide"), "etl_dlyt2_1")


def test_drain_off_the_channel_or_not_named_fails():
    cell = dataclasses.replace(read(), drains=tuple((item.name, "VDD") for item in read().devices()))
    with pytest.raises(testmode.ModeBenchError, match="X0 of etl_dlyt2_1 has no channel terminal on its drain"):
        cell.devices()
    with pytest.raises(testmode.ModeBenchError, match="X1 of etl_dlyt2_1 has no drain net named"):
        dataclasses.replace(read(), drains=(("X0", "n1"),)).devices()
    with pytest.raises(testmode.ModeBenchError, match="X3 of etl_dlyt2_1 has no channel terminal on VDD"):
        read().text("faulty", dataclasses.replace(device("X3"), drain="VDD"))


# vector sequence

def test_each_vector_follows_both_prior_states():
    periods = faults.sequence()
    assert len(periods) == 2 * 2 * len(faults.VECTORS) == 32
    judged = [key for _, key in periods if key is not None]
    assert sorted(judged) == sorted((vector, prior) for vector in faults.VECTORS for prior in faults.PRIORS)
    for (before, _), (state, key) in zip(periods[::2], periods[1::2]):
        vector, prior = key
        assert state == vector
        assert before == (prior, 0, vector[2])


def test_sources_change_only_at_period_boundaries():
    text = faults.pwl([0, 0, 1, 1, 0], 1.2)
    assert text == "pwl(0n 0 200n 0 200.1n 1.2 400n 1.2 400.1n 0)"


def kit_stand_ins(folder):
    paths = []
    for name, ports in ((faults.CAPTURE, "Y A VDD VSS"), (faults.D_DRIVER, "X A VDD VSS")):
        path = Path(folder) / (name + ".spice")
        path.write_text(".subckt %s %s\n.ends %s\n" % (name, ports, name))
        paths.append(path)
    return paths


def test_deck_strobes_every_vector_period_before_its_end(tmp_path):
    corner = kit.corner("tt")
    text = faults.deck(read(), corner, ["* models"], kit_stand_ins(tmp_path), Fault(device("X5"), "on", 1.0))
    lines = text.splitlines()
    assert lines[0] == "* fault bench: etl_dlyt2_1 at tt, stuck-on 1 ohm of X5"
    assert "Xdut a t d x vdd_dut VSS etl_dlyt2_1_dut" in lines
    assert "Vdut vdd_dut 0 1.2" in lines
    assert sum(1 for line in lines if line.startswith("Xother")) == faults.D_CELLS - 1
    assert "tran 5n 3200n" in lines
    assert "meas tran cap_1 find v(y) at=199n" in lines
    assert "meas tran idd_31 find i(Vdut) at=3199n" in lines
    assert len([line for line in lines if line.startswith("meas tran")]) == len(faults.measure_names()) == 48
    assert "Rfault X VDD 1" in lines


# detection

@pytest.mark.parametrize("good, faulty, found", [
    (0.7001 * VDD, 0.2999 * VDD, True),
    (0.6999 * VDD, 0.2999 * VDD, False),
    (0.7001 * VDD, 0.3001 * VDD, False),
    (0.2999 * VDD, 0.7001 * VDD, True),
    (0.3001 * VDD, 0.7001 * VDD, False),
    (0.2999 * VDD, 0.6999 * VDD, False),
])
def test_logic_detection_just_past_each_threshold(good, faulty, found):
    assert faults.logic_detected(good, faulty, VDD) is found
    assert (faults.logic_margin(good, faulty, VDD) >= 0) is found


@pytest.mark.parametrize("good, faulty, found", [
    (0.01e-6, 1.0101e-6, True),
    (0.011e-6, 1.0101e-6, False),
    (0.001e-6, 0.9999e-6, False),
    (1.0101e-6, 0.01e-6, True),
    (1.0101e-6, 0.011e-6, False),
    (0.9999e-6, 0.001e-6, False),
    (30e-6, 0.29e-6, True),
    (30e-6, 0.31e-6, False),
    (-30e-6, 0.29e-6, True),
])
def test_current_detection_just_past_each_threshold_in_both_directions(good, faulty, found):
    assert bool(faults.current_change(good, faulty)) is found


def test_application_names_each_way_it_shows_and_a_fall_is_none():
    good, faulty = Reading(HIGH, 30e-6, 0.05), Reading(LOW, 0.1e-6, 0.05)
    assert faults.way(good, faulty, VDD) == "logic"
    assert faults.way(good, Reading(HIGH, 0.1e-6, 0.05), VDD) == ""
    assert faults.way(Reading(HIGH, 1e-10, 0.05), Reading(HIGH, 2e-6, 0.05), VDD) == "current rise"
    assert faults.way(Reading(HIGH, 1e-10, 0.05), Reading(LOW, 2e-6, 0.05), VDD) == "logic and current rise"
    assert faults.way(good, Reading(LOW, 30e-6, 0.05), VDD) == "logic"
    assert faults.way(good, Reading(HIGH, 30e-6, 0.05), VDD) == ""


@pytest.mark.parametrize("good, faulty", [(0.7 * VDD, 0.2 * VDD), (0.8 * VDD, 0.3 * VDD),
                                          (0.3 * VDD, 0.8 * VDD), (0.2 * VDD, 0.7 * VDD)])
def test_level_on_a_threshold_is_not_past_it(good, faulty):
    assert not faults.logic_detected(good, faulty, VDD)


def test_current_exactly_100_times_the_other_is_not_over_it():
    low = 0.05e-6
    assert faults.current_change(low, faults.CURRENT_RATIO * low) == ""
    assert faults.current_change(faults.CURRENT_RATIO * low, low) == ""
    assert faults.current_change(low, faults.CURRENT_RATIO * low * 1.001) == "rise"
    assert faults.current_change(faults.CURRENT_RATIO * low * 1.001, low) == "fall"


# judgement

def current_readings(good_a, faulty_a):
    """Good and faulty readings of one open of X1 with equal levels and the given supply currents."""
    cell = cell_of(("X1", "A"))
    good = {key: Reading(HIGH, good_a, 0.05) for key in good_readings()}
    faulty = {fault.label(): {key: Reading(HIGH, faulty_a, 0.05) for key in good} for fault in faults.faults(cell)}
    return cell, good, faulty


@pytest.mark.parametrize("good_a, faulty_a, detected, change", [
    (30e-6, 30e-6 / (faults.CURRENT_RATIO * 1.001), False, "fall"),
    (30e-6 / (faults.CURRENT_RATIO * 1.001), 30e-6, True, "rise"),
])
def test_fall_just_past_the_ratio_detects_nothing_and_a_rise_does(good_a, faulty_a, detected, change):
    cell, good, faulty = current_readings(good_a, faulty_a)
    item = verdict(faults.judge(cell, good, faulty, VDD), "X1", "open")
    assert item.detected is detected
    assert [application.current for application in item.applications] == [change, change]
    assert [application.by for application in item.applications] == ["current rise" if detected else ""] * 2


def test_open_test_nmos_seen_only_as_a_fall_lowers_the_stuck_open_share():
    cell = cell_of(("X1", "A"), ("X0", "T"))
    good = {key: Reading(reading.capture_v, 30e-6, 0.05) for key, reading in good_readings().items()}
    faulty = {}
    for fault in faults.faults(cell):
        faulty[fault.label()] = {key: Reading(reading.capture_v, 0.1e-6, 0.05) for key, reading in good.items()}
        if fault.device.name == "X1" and fault.kind == "open":
            faulty[fault.label()][((0, 1, 0), 0)] = Reading(LOW, 0.1e-6, 0.05)
            faulty[fault.label()][((0, 1, 0), 1)] = Reading(LOW, 0.1e-6, 0.05)
    found = faults.figures(faults.judge(cell, good, faulty, VDD))
    assert found["stuck_open_pct"] == pytest.approx(50.0)
    assert found["stuck_open_delay_path_pct"] == pytest.approx(100.0)


def cell_of(*names):
    return testmode.Netlist("etl_dlyt2_1", ("A", "T", "D", "X", "VDD", "VSS"),
                            tuple("%s n1 %s VSS VSS sg13_lv_nmos w=0.15u l=0.5u" % (name, gate)
                                  for name, gate in names))


def good_readings():
    return {(vector, prior): Reading(HIGH if vector[0] == 0 else LOW, 1e-10, 0.05)
            for vector in faults.VECTORS for prior in faults.PRIORS}


def faulty_readings(cell, shown):
    """Faulty readings equal to the good ones, but for shown: {(device, kind, ohms, vector, prior): level}."""
    good = good_readings()
    found = {}
    for fault in faults.faults(cell):
        found[fault.label()] = dict(good)
        for (name, kind, ohms, vector, prior), level in shown.items():
            if (name, kind, ohms) == (fault.device.name, fault.kind, fault.ohms):
                found[fault.label()][(vector, prior)] = Reading(level, 1e-10, 0.05)
    return found


def verdict(verdicts, name, kind):
    return next(item for item in verdicts if item.device.name == name and item.kind == kind)


def shows(name, kind, vector, level, priors=faults.PRIORS):
    return {(name, kind, ohms, vector, prior): level for ohms in faults.RESISTANCES[kind] for prior in priors}


def test_fault_shown_by_one_vector_after_both_priors_at_both_ends_is_detected():
    cell = cell_of(("X1", "A"))
    found = faults.judge(cell, good_readings(), faulty_readings(cell, shows("X1", "open", (0, 1, 0), LOW)), VDD)
    item = verdict(found, "X1", "open")
    assert item.detected and item.vector == (0, 1, 0)
    assert [application.by for application in item.applications] == ["logic", "logic"]
    assert not verdict(found, "X1", "on").detected


def test_fault_shown_after_one_prior_state_only_is_missed():
    cell = cell_of(("X1", "A"))
    shown = shows("X1", "open", (0, 1, 0), LOW, priors=(1,))
    item = verdict(faults.judge(cell, good_readings(), faulty_readings(cell, shown), VDD), "X1", "open")
    assert not item.detected
    assert item.vector == (0, 1, 0)
    assert [application.prior for application in item.applications] == [0, 0]


def test_fault_shown_at_one_end_of_its_range_only_is_missed():
    cell = cell_of(("X1", "A"))
    shown = {("X1", "on", 1.0, (1, 0, 0), prior): HIGH for prior in faults.PRIORS}
    item = verdict(faults.judge(cell, good_readings(), faulty_readings(cell, shown), VDD), "X1", "on")
    assert not item.detected
    assert [application.by for application in item.applications] == ["logic", ""]


def test_two_vectors_from_different_resistances_do_not_add_up():
    cell = cell_of(("X1", "A"))
    shown = {("X1", "on", 1.0, (1, 0, 0), prior): HIGH for prior in faults.PRIORS}
    shown.update({("X1", "on", 10e3, (1, 1, 0), prior): HIGH for prior in faults.PRIORS})
    assert not verdict(faults.judge(cell, good_readings(), faulty_readings(cell, shown), VDD), "X1", "on").detected


@pytest.mark.parametrize("first, second, best", [
    (0.05, 0.10, (0, 1, 0)),
    (0.10, 0.05, (0, 1, 1)),
])
def test_best_vector_has_the_largest_least_margin_in_either_order(first, second, best):
    cell = cell_of(("X1", "A"))
    shown = shows("X1", "open", (0, 1, 0), first)
    shown.update(shows("X1", "open", (0, 1, 1), second))
    item = verdict(faults.judge(cell, good_readings(), faulty_readings(cell, shown), VDD), "X1", "open")
    assert item.detected and item.vector == best


@pytest.mark.parametrize("first, second, weaker", [
    (0.05, 0.10, 1),
    (0.10, 0.05, 0),
])
def test_each_resistance_reports_the_weaker_prior_in_either_order(first, second, weaker):
    cell = cell_of(("X1", "A"))
    shown = {("X1", "open", ohms, (0, 1, 0), 0): first for ohms in faults.RESISTANCES["open"]}
    shown.update({("X1", "open", ohms, (0, 1, 0), 1): second for ohms in faults.RESISTANCES["open"]})
    item = verdict(faults.judge(cell, good_readings(), faulty_readings(cell, shown), VDD), "X1", "open")
    assert [application.prior for application in item.applications] == [weaker, weaker]


def test_missing_transient_or_reading_fails():
    cell = cell_of(("X1", "A"))
    faulty = faulty_readings(cell, {})
    del faulty["open_X1_1 Gohm"]
    with pytest.raises(FaultError, match="no transient of open_X1_1 Gohm"):
        faults.judge(cell, good_readings(), faulty, VDD)
    good = good_readings()
    del good[((1, 1, 1), 0)]
    with pytest.raises(FaultError, match="no reading of vector"):
        faults.judge(cell, good, faulty_readings(cell, {}), VDD)


def test_shares_leave_the_test_nmos_out_of_the_delay_path():
    cell = cell_of(("X1", "A"), ("X2", "A"), ("X0", "T"))
    shown = shows("X1", "open", (0, 1, 0), LOW)
    shown.update(shows("X0", "open", (0, 1, 0), LOW))
    found = faults.figures(faults.judge(cell, good_readings(), faulty_readings(cell, shown), VDD))
    assert found["stuck_open_pct"] == pytest.approx(200 / 3)
    assert found["stuck_open_delay_path_pct"] == pytest.approx(50.0)
    assert found["stuck_on_pct"] == 0.0


def test_share_of_no_fault_fails():
    with pytest.raises(FaultError, match="no stuck-open fault"):
        faults.share([], "open")


# readings of a run

def test_readings_turn_the_source_current_into_the_drawn_current():
    values = {name: 0.5 for name in faults.measure_names()}
    values["idd_1"] = -3e-5
    found = faults.readings(values)
    assert found[((0, 0, 0), 0)] == Reading(0.5, 3e-5, 0.5)


def test_readings_without_a_strobe_fail():
    values = {name: 0.5 for name in faults.measure_names()}
    del values["d_31"]
    with pytest.raises(FaultError, match="no 'd_31'"):
        faults.readings(values)


def run_bench(tmp_path, capsys, cdl=COMMITTED_CDL):
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    (extracted / "etl_dlyt2_1.spice").write_text(NETLIST.read_text())
    kit_stand_ins(extracted)
    code = bench.main(["etl_dlyt2_1", "--corner", "ss", "--extracted", str(extracted), "--cdl", str(cdl),
                       "--out", str(tmp_path / "out"), "--limits", str(kit.LIMITS)])
    return code, capsys.readouterr()


def echo(values):
    return "".join("echo '%s = %s'\n" % (name, value) for name, value in values.items())


def test_missing_result_fails(tmp_path, capsys, fake_path):
    values = {name: "0.5" for name in faults.measure_names()[:-1]}
    fake_path(echo(values))
    code, out = run_bench(tmp_path, capsys)
    assert code == 1
    assert "d_31 is missing" in out.err
    assert "stuck_open_pct" not in out.out


def test_unparsed_result_fails(tmp_path, capsys, fake_path):
    values = {name: "0.5" for name in faults.measure_names()}
    values["idd_17"] = "failed"
    fake_path(echo(values))
    code, out = run_bench(tmp_path, capsys)
    assert code == 1
    assert "idd_17 is 'failed', not a number" in out.err


def test_crashed_run_fails(tmp_path, capsys, fake_path):
    fake_path("echo 'Error: no such model'\nexit 1\n")
    code, out = run_bench(tmp_path, capsys)
    assert code == 1
    assert "ngspice exited with 1" in out.err


def test_bench_judges_a_run_and_prints_its_figures(tmp_path, capsys, fake_path):
    # Every reading equal, so no fault shows and each share is zero.
    values = {name: "0.5" for name in faults.measure_names()}
    fake_path(echo(values))
    code, out = run_bench(tmp_path, capsys)
    assert code == 0, out.err
    assert "stuck_open_pct = 0.0000" in out.out
    assert "faults_runs = 33" in out.out
    assert "0 of 16 faults detected, 16 missed" in out.out
    assert "faults: X6 is MN1A, drain n1 on its second channel terminal" in out.out
    assert re.search(r"^faults: 33 runs, \d+\.\d core-seconds \(\d+\.\d s of the runs' wall time added up\)$",
                     out.out, re.M)
    assert re.search(r"^faults_core_seconds = \d+\.\d$", out.out, re.M)
    data = json.loads((tmp_path / "out" / "faults.json").read_text())
    assert data["corner"] == "ss" and len(data["faults"]) == 16
    assert next(row for row in data["faults"] if row["device"] == "X6")["terminals"] == ["n1", "A", "ns1"]


def test_bench_with_a_transistor_the_schematic_lacks_fails(tmp_path, capsys, fake_path):
    fake_path(echo({name: "0.5" for name in faults.measure_names()}))
    cdl = edited(tmp_path, COMMITTED_CDL, "MP2 X n1 VDD VDD", "MP2 X A VDD VDD")
    code, out = run_bench(tmp_path, capsys, cdl=cdl)
    assert code == 1
    assert "X5 (sg13_lv_pmos X n1 VDD VDD w=1.12u) matches no device of the schematic" in out.err
    assert "stuck_open_pct" not in out.out



# report

CDL = CASES.parent.parent / "cells" / "etl_dlyt2_1" / "etl_dlyt2_1.cdl"


def results(tmp_path, shown):
    cell = read()
    verdicts = faults.judge(cell, good_readings(), faulty_readings(cell, shown), VDD)
    for corner in report.CORNERS:
        data = faults.record(verdicts, faults.figures(verdicts), kit.corner(corner), 33, 90.0)
        faults.write_record(tmp_path / corner / "faults.json", data)
    return str(tmp_path / "{corner}" / "faults.json")


def test_report_names_each_transistor_by_its_schematic_device(tmp_path):
    rows = report.load(results(tmp_path, {}).format(corner="tt"))["faults"]
    names = report.schematic_names(CDL, "etl_dlyt2_1", rows)
    assert names == {"X0": "MT_n1", "X1": "MP1B", "X2": "MN1B", "X3": "MN2", "X4": "MP1A", "X5": "MP2",
                     "X6": "MN1A", "X7": "MT_X"}


def test_report_fails_on_a_transistor_the_schematic_lacks(tmp_path):
    rows = report.load(results(tmp_path, {}).format(corner="tt"))["faults"]
    rows[0]["width"] = "0.2u"
    with pytest.raises(report.ReportError, match="matches 0 devices"):
        report.schematic_names(CDL, "etl_dlyt2_1", rows)


def test_report_lists_every_miss_and_nothing_else(tmp_path, capsys):
    shown = {}
    for cell_device in read().devices():
        for kind in faults.RESISTANCES:
            if (cell_device.name, kind) != ("X2", "on"):
                shown.update(shows(cell_device.name, kind, (0, 1, 0), LOW))
    path = results(tmp_path, shown)
    assert report.main(["etl_dlyt2_1", "--results", path, "--cdl", str(CDL), "--misses"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["faults: etl_dlyt2_1, 2 faults missed at tt and ss",
                   "faults: missed at tt: stuck-on of MN1B (X2), best vector A=0 T=0 D=0",
                   "faults: missed at ss: stuck-on of MN1B (X2), best vector A=0 T=0 D=0"]


def test_report_is_written_and_checked_against_the_committed_one(tmp_path, capsys):
    path = results(tmp_path, {})
    out = tmp_path / "faults.rst"
    arguments = ["etl_dlyt2_1", "--results", path, "--cdl", str(CDL), "-o", str(out)]
    assert report.main(arguments + ["--run", "a test run"]) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by python -m etlay.faults.report")
    assert "Figures of: a test run" in text
    assert text.count("missed") > 32
    assert report.main(arguments + ["--check"]) == 0
    out.write_text(text.replace("stuck-open faults detected, every transistor (%)  0.0",
                                "stuck-open faults detected, every transistor (%)  5.0"))
    assert report.main(arguments + ["--check"]) == 1
    assert "differs from a fresh one" in capsys.readouterr().err


def test_report_fails_on_missing_or_garbled_results(tmp_path, capsys):
    path = results(tmp_path, {})
    (tmp_path / "ss" / "faults.json").unlink()
    assert report.main(["etl_dlyt2_1", "--results", path, "--cdl", str(CDL), "--misses"]) == 1
    assert "ss/faults.json do not exist" in capsys.readouterr().err
    (tmp_path / "ss" / "faults.json").write_text('{"corner": "ss", "faults": []}\n')
    assert report.main(["etl_dlyt2_1", "--results", path, "--cdl", str(CDL), "--misses"]) == 1
    assert "cannot be read" in capsys.readouterr().err
    data = json.loads((tmp_path / "tt" / "faults.json").read_text())
    data["faults"][0]["applications"][0]["current"] = "drop"
    (tmp_path / "ss" / "faults.json").write_text(json.dumps(data))
    assert report.main(["etl_dlyt2_1", "--results", path, "--cdl", str(CDL), "--misses"]) == 1
    assert "current change 'drop'" in capsys.readouterr().err
    del data["faults"][0]["applications"][0]["current"]
    (tmp_path / "ss" / "faults.json").write_text(json.dumps(data))
    assert report.main(["etl_dlyt2_1", "--results", path, "--cdl", str(CDL), "--misses"]) == 1
    assert "cannot be read" in capsys.readouterr().err
    (tmp_path / "ss" / "faults.json").write_text("{garbled\n")
    assert report.main(["etl_dlyt2_1", "--results", path, "--cdl", str(CDL), "--misses"]) == 1
    assert "cannot be read" in capsys.readouterr().err
