"""Verilog model tests."""

import json
import subprocess
from pathlib import Path

import pytest

from etlay import liberty, netlist, verilog
from etlay.netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases" / "ports.cdl"
LIBERTY = Path(__file__).resolve().parent / "cases" / "specify.lib"
# module ports of the cells with more than A and X
SIGNAL_PORTS = {"etl_dlyt2_1": "A, T, D, X", "etl_pdly2_1": "A, S0, S1, X"}

TESTBENCH = """\
module testbench;
  reg A; wire X;
  {cell} dut (.A(A), .X(X));
  initial begin A = 0; #1 $display("A=%b X=%b", A, X); A = 1; #1 $display("A=%b X=%b", A, X); end
endmodule
"""


@pytest.fixture
def model(cdl, cell_name):
    return verilog.model(cell_name, *netlist.subckt(cdl, cell_name), "test")


def test_module_has_signal_ports(model, cell_name):
    ports = SIGNAL_PORTS.get(cell_name, "A, X")
    assert "module %s (%s);" % (cell_name, ports) in model.splitlines()


def test_output_buffers_input(model):
    assert "  buf (X, A);" in model.splitlines()


def test_no_supply_ports(model):
    assert "VDD" not in model and "VSS" not in model


def test_cell_without_x_fails():
    with pytest.raises(NetlistError, match="etl_case_no_x lacks port X"):
        verilog.model("etl_case_no_x", *netlist.subckt(CASES, "etl_case_no_x"), "test")


def test_specify_delays_are_the_stated_entry():
    # entry (1, 1): rise 1.11 and fall 2.11 in the case tables
    lines = verilog.paths(liberty.read(LIBERTY), "etl_case_cell")
    assert lines == ["(A => X) = (1.110, 2.110);"]


def test_late_digit_leaves_the_model_unchanged():
    assert verilog.number(0.199667) == verilog.number(0.199667 * 1.0001) == "0.200"


def test_when_that_is_not_a_product_fails():
    with pytest.raises(liberty.LibertyError, match="not a product of pins"):
        verilog.condition("A|T")


def test_conditional_arcs_give_conditional_paths():
    lines = verilog.paths(liberty.read(LIBERTY), "etl_case_test_mode")
    assert lines == ["if (!T) (A => X) = (1.500, 2.500);", "if (T) (A => X) = (3.500, 4.500);"]


def test_cell_missing_from_liberty_fails():
    with pytest.raises(liberty.LibertyError, match="lacks etl_case_absent"):
        verilog.paths(liberty.read(LIBERTY), "etl_case_absent")


def write_result(path, pulses):
    path.write_text(json.dumps({"cell": "etl_case_cell", "output": "X",
                                "arcs": [{"related": "A", "when": ""}], "pulses": pulses}))
    return path


def test_pulse_limits_become_pathpulse(tmp_path):
    path = write_result(tmp_path / "result.json", [{"arc": "A", "related": "A", "reject_ns": 0.1327, "error_ns": 0.2044}])
    assert verilog.pulse_limits(path, "etl_case_cell") == ["specparam PATHPULSE$A$X = (0.132, 0.205);"]


# a figure more than a thousandth of a picosecond off a whole one is rounded outward, a nearer one is taken
# as the whole one
@pytest.mark.parametrize("reject,error,written", [(0.133998, 0.204002, "(0.133, 0.205)"),
                                                  (0.134, 0.204, "(0.134, 0.204)"),
                                                  (0.1339995, 0.2040005, "(0.134, 0.204)"),
                                                  (0.134002, 0.203998, "(0.134, 0.204)")])
def test_pulse_limits_round_outward_to_the_picosecond(tmp_path, reject, error, written):
    path = write_result(tmp_path / "result.json", [{"arc": "A", "related": "A", "reject_ns": reject, "error_ns": error}])
    assert verilog.pulse_limits(path, "etl_case_cell") == ["specparam PATHPULSE$A$X = %s;" % written]


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_limits_take_the_least_reject_and_greatest_error_over_arcs(tmp_path, order):
    pulses = [{"arc": "A_nS0", "related": "A", "reject_ns": 0.2, "error_ns": 0.25},
              {"arc": "A_S0", "related": "A", "reject_ns": 0.15, "error_ns": 0.3}]
    path = write_result(tmp_path / "result.json", pulses[::order])
    assert verilog.pulse_limits(path, "etl_case_cell") == ["specparam PATHPULSE$A$X = (0.150, 0.300);"]


def test_result_without_pulses_fails(tmp_path):
    path = write_result(tmp_path / "result.json", [])
    with pytest.raises(NetlistError, match="holds no pulse limits"):
        verilog.pulse_limits(path, "etl_case_cell")


def test_garbled_result_fails(tmp_path):
    path = tmp_path / "result.json"
    path.write_text("{ not json")
    with pytest.raises(NetlistError, match="cannot be read"):
        verilog.pulse_limits(path, "etl_case_cell")


def test_model_carries_the_specify_block(model):
    text = verilog.model("etl_case_cell", ["A", "X", "VDD", "VSS"], {"A": "I", "X": "O"}, "test",
                         ["(A => X) = (1.11, 2.11);"])
    assert "  specify\n    (A => X) = (1.11, 2.11);\n  endspecify" in text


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
