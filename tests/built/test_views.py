"""Built Verilog models against the typical Liberty and the cell."""

import json
import re
import subprocess
from pathlib import Path

import pytest

from etlay import liberty, verilog

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["etl_dly2_1", "etl_hold_1"]

TESTBENCH = """\
`timescale 1ns/1ps
module testbench;
  reg A = 0; wire X; integer edges = 0;
  {cell} dut (.A(A), .X(X));
  always @(X) if ($realtime > 1) edges = edges + 1;
  initial begin
    #2 A = 1; #{width} A = 0;
    #3 $display("edges=%0d", edges);
    $finish;
  end
endmodule
"""


@pytest.fixture(params=CELLS)
def cell(request):
    return request.param


def committed_specify(cell):
    text = (ROOT / "cells" / cell / (cell + ".v")).read_text()
    return re.findall(r"\(A => X\) = \(([^,]+), ([^)]+)\);", text)


def test_specify_is_the_typical_entry_to_the_picosecond(cell):
    table = liberty.read(ROOT / "lib" / "etlay_typ_1p20V_25C.lib").one("cell", cell).one("pin", "X").one("timing")
    i, j = verilog.SPECIFY_ENTRY
    rise, fall = table.one("cell_rise").table()[i][j], table.one("cell_fall").table()[i][j]
    assert committed_specify(cell) == [(verilog.number(rise), verilog.number(fall))]
    assert rise != fall


def simulate(cell, width, tmp_path):
    (tmp_path / "testbench.v").write_text(TESTBENCH.format(cell=cell, width=width))
    model = ROOT / "cells" / cell / (cell + ".v")
    subprocess.run(["iverilog", "-gspecify", "-o", "run.vvp", str(model), "testbench.v"],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "run.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    print("views: pulse of %s ns through %s gives %s" % (width, cell, run.stdout.strip()))
    return [word for word in run.stdout.split() if word.startswith("edges=")]


def test_wide_pulse_passes(cell, tmp_path):
    assert simulate(cell, 1.0, tmp_path) == ["edges=2"]


def short_pulse(cell):
    """Return a width past the reject limit, which the cell passes, but shorter than the delay."""
    pulses = json.loads((ROOT / "build" / "char" / "tt" / cell / "result.json").read_text())["pulses"][0]
    shortest_delay = min(float(value) for value in committed_specify(cell)[0])
    return pulses["reject_ns"], round((pulses["reject_ns"] + shortest_delay) / 2, 3), shortest_delay


def test_short_pulse_lies_between_limit_and_delay(cell):
    reject, width, shortest_delay = short_pulse(cell)
    assert reject < width < shortest_delay


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: Icarus Verilog 13 ignores PATHPULSE$ and rejects every pulse "
                          "narrower than the path delay")
def test_pulse_the_cell_passes_reaches_x(cell, tmp_path):
    _, width, _ = short_pulse(cell)
    edges = simulate(cell, width, tmp_path)
    assert edges == ["edges=2"]
