"""Test-mode bench tests: netlist reading, fault insertion, level judgement and figures."""

import re
from pathlib import Path

import pytest

from etlay.benches import testmode
from etlay.benches.testmode import Outcome, ModeBenchError
from etlay.characterize import kit

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "dlyt_extracted.spice"
VDD = 1.08


def read():
    return testmode.read_netlist(NETLIST, "etl_dlyt2_1")


# netlist

def test_devices_split_into_test_and_path():
    cell = read()
    assert [device.name for device in cell.test_devices()] == ["X0", "X7"]
    assert [device.name for device in cell.path_devices()] == ["X1", "X2", "X3", "X4", "X5", "X6"]


def test_open_puts_a_resistor_in_series_with_the_first_terminal():
    cell = read()
    device = cell.path_devices()[2]
    text = cell.text("faulty", device, 1e9)
    assert ".subckt faulty A T D X VDD VSS" in text
    assert "Rfault X fault_open 1e+09" in text
    assert "X3 fault_open n1 VSS VSS sg13_lv_nmos" in text
    assert text.count("fault_open") == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ModeBenchError, match="does not exist"):
        testmode.read_netlist(tmp_path / "none.spice", "etl_dlyt2_1")


def test_netlist_without_the_subcircuit_fails():
    with pytest.raises(ModeBenchError, match="has no .subckt line for etl_other"):
        testmode.read_netlist(NETLIST, "etl_other")


def test_netlist_with_no_transistor_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt etl_dlyt2_1 A T D X VDD VSS\nCw0 A VSS 1e-16\n.ends etl_dlyt2_1\n")
    with pytest.raises(ModeBenchError, match="no transistor with its gate on T"):
        testmode.read_netlist(path, "etl_dlyt2_1")


def test_netlist_without_port_d_fails(tmp_path):
    path = tmp_path / "ports.spice"
    path.write_text(NETLIST.read_text().replace("A T D X VDD VSS", "A T X VDD VSS", 1))
    with pytest.raises(ModeBenchError, match="has no port D"):
        testmode.read_netlist(path, "etl_dlyt2_1")


# level judgement just past each threshold, in both directions

@pytest.mark.parametrize("good,faulty,found", [
    (0.701, 0.299, True), (0.699, 0.299, False), (0.701, 0.301, False),
    (0.299, 0.701, True), (0.301, 0.701, False), (0.299, 0.699, False),
])
def test_detection_just_past_each_threshold(good, faulty, found):
    assert testmode.detected(good * VDD, faulty * VDD, VDD) is found


@pytest.mark.parametrize("vector,high", [((0, 0), True), ((0, 1), True), ((1, 0), False), ((1, 1), False)])
def test_good_capture_output_is_the_inverse_of_a(vector, high):
    assert testmode.good_high(vector) is high


@pytest.mark.parametrize("level,high,found", [(1.0, True, 1.0), (0.08, False, 1.0), (0.5, True, 0.5)])
def test_levels_are_counted_from_the_faulty_rail(level, high, found):
    assert testmode.oriented(level, high, VDD) == pytest.approx(found)


# detection time

def wave(points):
    return [(time, level) for time, level in points]


def test_detection_time_counts_from_the_test_edge():
    found = testmode.detect_time(wave([(0.0, 1.08), (1.0, 1.08), (1.5, 0.6), (2.0, 0.2), (101.0, 0.0)]),
                                 True, VDD)
    assert found == pytest.approx(1.0 - testmode.EDGE_NS / 2)


def test_detection_time_takes_the_last_entry():
    found = testmode.detect_time(wave([(1.0, 1.08), (2.0, 0.2), (3.0, 0.9), (5.0, 0.1), (101.0, 0.1)]),
                                 True, VDD)
    assert found == pytest.approx(4.0 - testmode.EDGE_NS / 2)


def test_detection_time_of_a_low_good_output():
    found = testmode.detect_time(wave([(1.0, 0.0), (4.0, 0.9), (101.0, 1.0)]), False, VDD)
    assert found == pytest.approx(3.0 - testmode.EDGE_NS / 2)


def test_output_that_ends_on_the_good_side_fails():
    with pytest.raises(ModeBenchError, match="does not end past"):
        testmode.detect_time(wave([(1.0, 1.08), (2.0, 0.2), (101.0, 0.9)]), True, VDD)


# waveform file

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ModeBenchError, match="was not written"):
        testmode.read_wave(tmp_path / "capture.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "capture.txt"
    path.write_text(" 1.0e-07  1.08\n 1.1e-07  nan?\n")
    with pytest.raises(ModeBenchError, match="cannot read the waveform line"):
        testmode.read_wave(path)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "capture.txt"
    path.write_text("\n")
    with pytest.raises(ModeBenchError, match="is empty"):
        testmode.read_wave(path)


def test_waveform_is_read_in_ns(tmp_path):
    path = tmp_path / "capture.txt"
    path.write_text(" 1.000000e-07  1.080000e+00\n 1.500000e-07  2.000000e-03\n")
    assert testmode.read_wave(path) == [(pytest.approx(100.0), 1.08), (pytest.approx(150.0), 0.002)]


# figures: the least good level, the greatest faulty level and the slowest detection, in either order

def results(good_levels, faulty_levels):
    """A cell of two delay-path devices and the outcomes of the good cell and both opens at every vector.

    The good capture output is high when A is low, and each open's faulty level is the same at every vector.
    """
    whole = read()
    dropped = {device.index for device in whole.path_devices()[2:]}
    cell = testmode.Netlist(whole.name, whole.ports,
                            tuple(line for index, line in enumerate(whole.lines) if index not in dropped))
    first, second = cell.path_devices()
    found = {}
    for vector in testmode.VECTORS:
        high = vector[0] == 0
        good = good_levels[0] if high else VDD - good_levels[1]
        found[(None, vector)] = Outcome(vector, good, 0.01 if high else 1.07, 0.03, -10.0 if high else 12.0)
    for device, level in ((first, faulty_levels[0]), (second, faulty_levels[1])):
        for vector in testmode.VECTORS:
            high = vector[0] == 0
            found[(device.name, vector)] = Outcome(vector, level if high else VDD - level, 0.5, 0.03, -10.0,
                                                   wave([(100.0, VDD if high else 0.0),
                                                         (101.0, level if high else VDD - level),
                                                         (200.0, level if high else VDD - level)]))
    return cell, found


def rows(cell, goods, faults, times):
    """Judged rows of the cell's first two opens: the first read high, the second low."""
    found = []
    for device, high, good, faulty, time in zip(cell.path_devices(), (True, False), goods, faults, times):
        found.append({"device": device, "vector": (0, 0), "high": high, "detected": True, "detect_ns": time,
                      "good_v": good if high else VDD - good, "faulty_v": faulty if high else VDD - faulty})
    return found


@pytest.mark.parametrize("goods", [(1.07, 1.05), (1.05, 1.07)])
@pytest.mark.parametrize("faults", [(0.01, 0.03), (0.03, 0.01)])
@pytest.mark.parametrize("times", [(0.5, 1.5), (1.5, 0.5)])
def test_figures_take_the_worst_in_either_order(goods, faults, times):
    cell, found = results(goods, (0.01, 0.01))
    figures = testmode.figures(cell, found, rows(cell, (1.07, 1.07), faults, times), VDD)
    assert figures["level_good_v"] == pytest.approx(1.05)
    assert figures["level_faulty_v"] == pytest.approx(0.03)
    assert figures["detect_ns"] == pytest.approx(1.5)
    assert figures["fight_ua"] == pytest.approx(10.0)
    assert figures["d_current_ua"] == pytest.approx(12.0)
    assert figures["x_good_pct"] == pytest.approx(0.01 / VDD * 100)


def test_each_open_takes_its_best_vector():
    cell, found = results((1.07, 1.07), (0.01, 0.01))
    device = cell.path_devices()[0]
    found[(device.name, (1, 1))].capture_v = VDD - 0.001
    judged = {row["device"].name: row for row in testmode.judge(cell, found, VDD)}
    assert judged[device.name]["vector"] == (1, 1)
    assert judged[device.name]["faulty_v"] == pytest.approx(VDD - 0.001)


def test_missed_open_shows_in_the_figures():
    cell, found = results((1.07, 1.07), (0.5, 0.01))
    figures = testmode.figures(cell, found, testmode.judge(cell, found, VDD), VDD)
    assert figures["level_faulty_v"] == pytest.approx(0.5)
    assert figures["detect_ns"] == testmode.PERIOD_NS
    assert figures["detect_ns"] > testmode.DETECT_LIMIT_NS


def test_good_level_just_inside_the_band_shows_in_the_figures():
    cell, found = results((0.699 * VDD, 1.07), (0.01, 0.01))
    figures = testmode.figures(cell, found, testmode.judge(cell, found, VDD), VDD)
    assert figures["level_good_v"] == pytest.approx(0.699 * VDD)
    assert figures["level_good_v"] < testmode.GOOD_SHARE * VDD


# a run that does not give its results

def bench(tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    (extracted / "etl_dlyt2_1.spice").write_text(NETLIST.read_text())
    for name, ports in ((testmode.CAPTURE, "Y A VDD VSS"), (testmode.D_DRIVER, "X A VDD VSS")):
        (extracted / (name + ".spice")).write_text(".subckt %s %s\n.ends %s\n" % (name, ports, name))
    code = testmode.main(["etl_dlyt2_1", "--corner", "ss", "--extracted", str(extracted),
                          "--out", str(tmp_path / "out"), "--limits", str(kit.LIMITS)])
    return code, capsys.readouterr()


def test_missing_result_fails(tmp_path, capsys, fake_path):
    fake_path("echo 'capture_v = 1.08'\necho 'x_v = 0.01'\necho 'd_v = 0.02'\n")
    code, out = bench(tmp_path, capsys)
    assert code == 1
    assert "d_ua is missing" in out.err


def test_unparsed_result_fails(tmp_path, capsys, fake_path):
    fake_path("echo 'capture_v = 1.08'\necho 'x_v = 0.01'\necho 'd_v = 0.02'\necho 'd_ua = failed'\n")
    code, out = bench(tmp_path, capsys)
    assert code == 1
    assert "d_ua is 'failed', not a number" in out.err


def test_run_without_waveform_fails(tmp_path, capsys, fake_path):
    fake_path("echo 'capture_v = 1.08'\necho 'x_v = 0.01'\necho 'd_v = 0.02'\necho 'd_ua = 1e-5'\n")
    code, out = bench(tmp_path, capsys)
    assert code == 1
    assert "capture.txt was not written" in out.err


def test_bench_prints_its_runs_and_core_seconds(tmp_path, capsys, fake_path):
    # Every run gives the same levels, so every open is missed.
    fake_path("echo 'capture_v = 1.08'\necho 'x_v = 0.01'\necho 'd_v = 0.02'\necho 'd_ua = 1e-5'\n"
              "printf '0 1.08\\n2e-07 1.08\\n' > capture.txt\n")
    code, out = bench(tmp_path, capsys)
    assert code == 0, out.err
    assert re.search(r"^testmode: 28 runs, \d+\.\d core-seconds$", out.out, re.M)
    assert re.search(r"^testmode_core_seconds = \d+\.\d$", out.out, re.M)
    assert "testmode_runs = 28" in out.out
