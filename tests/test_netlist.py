"""Netlist reader tests."""

import subprocess
import sys
from pathlib import Path

import pytest

from etlay import netlist
from etlay.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ports.cdl"
# inputs between A and X of the cells with the test path
TEST_PORTS = {"etl_dlyt2_1": ["T", "D"], "etl_pdly2_1": ["S0", "S1"]}


def test_ports_in_subckt_order_across_continuation():
    ports, _ = netlist.subckt(CASES, "etl_case_cell")
    assert ports == ["A", "X", "VDD", "VSS"]


def test_directions_from_pininfo():
    _, directions = netlist.subckt(CASES, "etl_case_cell")
    assert directions == {"A": "I", "X": "O", "VDD": "B", "VSS": "B"}


def test_kit_port_order_is_kept():
    ports, directions = netlist.subckt(CASES, "etl_case_kit_order")
    assert ports == ["X", "A", "VDD", "VSS"]
    assert directions["A"] == "I" and directions["X"] == "O"


def test_signal_port_without_pininfo_fails():
    with pytest.raises(NetlistError, match="port X of etl_case_no_pininfo .* has no direction"):
        netlist.subckt(CASES, "etl_case_no_pininfo")


def test_supplies_without_pininfo_are_inout():
    _, directions = netlist.subckt(CASES, "etl_case_no_pininfo", directions_needed=False)
    assert directions == {"A": "I", "VDD": "B", "VSS": "B"}


def test_garbled_direction_fails():
    with pytest.raises(NetlistError, match="port X of etl_case_bad_direction .* direction '0'"):
        netlist.subckt(CASES, "etl_case_bad_direction")


def test_committed_cdl_ports(cdl, cell_name):
    ports = TEST_PORTS.get(cell_name, [])
    directions = {"A": "I", "X": "O", "VDD": "B", "VSS": "B"}
    directions.update({port: "I" for port in ports})
    assert netlist.subckt(cdl, cell_name) == (["A"] + ports + ["X", "VDD", "VSS"], directions)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.subckt(tmp_path / "absent.cdl", "etl_case_cell")


def test_missing_subckt_fails():
    with pytest.raises(NetlistError, match="no .subckt line for etl_case_absent"):
        netlist.subckt(CASES, "etl_case_absent")


def test_subckt_without_ports_fails():
    with pytest.raises(NetlistError, match="etl_case_empty .* has no ports"):
        netlist.subckt(CASES, "etl_case_empty")


def test_schematic_devices_with_continued_lines():
    found = netlist.devices(CASES, "etl_case_cell")
    assert found == [("MN1", "sg13_lv_nmos", "X", "A", "VSS", "0.74u", "0.13u"),
                     ("MP1", "sg13_lv_pmos", "X", "A", "VDD", "1.12u", "0.13u")]


def test_schematic_of_a_missing_cell_fails():
    with pytest.raises(NetlistError, match="no devices"):
        netlist.devices(CASES, "nokit_cell")


def test_fault_report_does_not_import_the_datasheet():
    print("test_netlist: importing etlay.faults.report alone")
    code = "import sys, etlay.faults.report; sys.exit(int('etlay.datasheet' in sys.modules))"
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0
