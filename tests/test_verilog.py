"""Verilog model tests."""

import subprocess
from pathlib import Path

import pytest

from etlay import netlist, verilog
from etlay.netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases" / "ports.cdl"

TESTBENCH = """\
module testbench;
  reg A; wire X;
  {cell} dut (.A(A), .X(X));
  initial begin A = 0; #1 $display("A=%b X=%b", A, X); A = 1; #1 $display("A=%b X=%b", A, X); end
endmodule
"""


def without_command(text):
    return [line for line in text.splitlines() if not line.startswith("// Command:")]


@pytest.fixture
def model(cdl, cell_name):
    return verilog.model(cell_name, *netlist.subckt(cdl, cell_name), "test")


def test_module_has_signal_ports(model, cell_name):
    assert "module %s (A, X);" % cell_name in model.splitlines()


def test_output_buffers_input(model):
    assert "  buf (X, A);" in model.splitlines()


def test_no_supply_ports(model):
    assert "VDD" not in model and "VSS" not in model


def test_cell_without_x_fails():
    with pytest.raises(NetlistError, match="etl_case_no_x lacks port X"):
        verilog.model("etl_case_no_x", *netlist.subckt(CASES, "etl_case_no_x"), "test")


def test_committed_model_is_current(root, cdl, cell_name, tmp_path):
    output = tmp_path / (cell_name + ".v")
    assert verilog.main([str(cdl), "-o", str(output)]) == 0
    committed = root / "cells" / cell_name / (cell_name + ".v")
    assert without_command(committed.read_text()) == without_command(output.read_text())


def test_simulated_x_follows_a(model, cell_name, tmp_path):
    # Compile the model ahead of the testbench, so the testbench inherits its timescale.
    (tmp_path / "model.v").write_text(model)
    (tmp_path / "testbench.v").write_text(TESTBENCH.format(cell=cell_name))
    print("test_verilog: compiling with iverilog in %s" % tmp_path)
    subprocess.run(["iverilog", "-o", "testbench.vvp", "model.v", "testbench.v"],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "testbench.vvp"], cwd=tmp_path, check=True,
                         capture_output=True, text=True)
    assert run.stdout.split() == ["A=0", "X=0", "A=1", "X=1"]
