"""Sizing study tests: the swept netlists, the front of rate against delay, and reading the results."""

import csv

import pytest

from etlay.cells import dly
from etlay.studies import dly2, report


def sizing(stack=3, nmos=0.5, pmos=0.8):
    return dly.Sizing(stack, 0.13, nmos, pmos, 0.74, 1.12)


def test_stack_nodes_are_distinct_from_the_inner_node():
    text = dly2.netlist(sizing(stack=3), "case")
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    nmos = [words for words in lines if "sg13_lv_nmos" in words and words[2] == "A"]
    assert [(words[1], words[3]) for words in nmos] == [("n1", "sn1"), ("sn1", "sn2"), ("sn2", "VSS")]
    pmos = [words for words in lines if "sg13_lv_pmos" in words and words[2] == "A"]
    assert [(words[1], words[3]) for words in pmos] == [("n1", "sp1"), ("sp1", "sp2"), ("sp2", "VDD")]


def test_a_single_device_stage_has_no_inner_stack_node():
    text = dly2.netlist(sizing(stack=1), "case")
    assert "sn1" not in text and "sp1" not in text


def test_netlist_devices_are_as_extracted():
    text = dly2.netlist(sizing(), "case")
    assert text.count("pre_layout=0") == 8


def test_sweep_holds_the_first_drawn_sizing_once():
    found = dly2.sizings()
    first = dly.Sizing(2, 0.13, 0.30, 0.50, 0.74, 1.12)
    assert found.count(first) == 1
    assert len(found) == len(set(found))
    assert all(item.pmos_width <= 1.12 for item in found)


def row(delay, rate, stack=2, corner="tt"):
    return {"cell": "case", "corner": corner, "stack": stack, "length": 0.13, "nmos_width": 0.3,
            "pmos_width": 0.5, "output_nmos": 0.74, "output_pmos": 1.12, "delay_ns": delay, "toggle_mhz": rate}


def test_front_keeps_what_nothing_beats_in_either_order():
    rows = [row(0.20, 3000), row(0.21, 3500), row(0.19, 3600), row(0.18, 3400)]
    expected = [(0.19, 3600), (0.21, 3500)]
    assert [(r["delay_ns"], r["toggle_mhz"]) for r in report.front(rows)] == expected
    assert [(r["delay_ns"], r["toggle_mhz"]) for r in report.front(rows[::-1])] == expected


def test_front_keeps_equal_rows():
    rows = [row(0.2, 3000), row(0.2, 3000)]
    assert len(report.front(rows)) == 2


def write(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


FIELDS = {"cell": "dly2_s0", "stack": 2, "length": 0.13, "nmos_width": 0.3, "pmos_width": 0.5, "output_nmos": 0.74,
          "output_pmos": 1.12, "output_length": 0.13, "corner": "tt", "area_um2": 7.2576, "delay_rise_ns": 0.2,
          "delay_fall_ns": 0.21, "slew_rise_ns": 0.1, "slew_fall_ns": 0.09, "input_ff": 2.7, "toggle_mhz": 3600}


def test_read_takes_the_mean_delay(tmp_path):
    path = tmp_path / "results.csv"
    write(path, [FIELDS])
    (found,) = report.read(path)
    assert found["delay_ns"] == pytest.approx(0.205)


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="do not exist"):
        report.read(tmp_path / "none.csv")


def test_read_of_a_garbled_row_fails(tmp_path):
    path = tmp_path / "results.csv"
    write(path, [dict(FIELDS, toggle_mhz="fast")])
    with pytest.raises(report.ReportError, match="cannot be read"):
        report.read(path)


def test_read_of_an_empty_file_fails(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("cell,corner\n")
    with pytest.raises(report.ReportError, match="no rows"):
        report.read(path)
