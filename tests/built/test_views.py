"""Built Verilog models against the typical Liberty and the cell."""

import json
import re
import subprocess
from pathlib import Path

import pytest

from etlay import cells, liberty, netlist, verilog

ROOT = Path(__file__).resolve().parents[2]
CELLS = sorted(cells.CELLS)

TESTBENCH = """\
`timescale 1ns/1ps
module testbench;
  reg A = 0; wire X; integer edges = 0; real rose = 0;
  {cell} dut (.A(A), .X(X){ties});
  always @(X) if ($realtime > 1) edges = edges + 1;
  always @(posedge X) if (rose == 0) rose = $realtime;
  initial begin
    #2 A = 1; #{width} A = 0;
    #3 $display("edges=%0d rise=%0.3f", edges, rose - 2);
    $finish;
  end
endmodule
"""
PATH = re.compile(r"(?:if \(([^)]*)\) )?\(A => X\) = \(([^,]+), ([^)]+)\);")


@pytest.fixture(params=CELLS)
def cell(request):
    return request.param


def committed_specify(cell):
    """The model's A to X paths as (condition, rise, fall), condition empty for an unconditional path."""
    text = (ROOT / "cells" / cell / (cell + ".v")).read_text()
    return PATH.findall(text)


def levels(condition):
    """The input levels that a specify condition such as !S1 && S0 names."""
    found = {}
    for literal in [item.strip() for item in condition.split("&&")] if condition else []:
        if not re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", literal):
            pytest.fail("the test reads no path under %r" % condition)
        found[literal.lstrip("!")] = 0 if literal.startswith("!") else 1
    return found


def normal_path(cell):
    """Rise and fall of the path that holds with every other input low."""
    found = [(rise, fall) for condition, rise, fall in committed_specify(cell)
             if not any(levels(condition).values())]
    assert len(found) == 1, "%s has %d paths for normal operation" % (cell, len(found))
    return found[0]


def test_specify_is_the_typical_entry_to_the_picosecond(cell):
    timings = liberty.read(ROOT / "lib" / "etlay_typ_1p20V_25C.lib").one("cell", cell).one("pin", "X").all("timing")
    i, j = verilog.SPECIFY_ENTRY
    expected = []
    for timing in timings:
        rise, fall = timing.one("cell_rise").table()[i][j], timing.one("cell_fall").table()[i][j]
        when = timing.get("when", "")
        expected.append((verilog.condition(when) if when else "", verilog.number(rise), verilog.number(fall)))
        assert rise != fall
    assert committed_specify(cell) == expected


def ties(cell, held=None):
    """Port bindings that hold every input but A at its level in held, else low."""
    held = held or {}
    ports, directions = netlist.subckt(ROOT / "cells" / cell / (cell + ".cdl"), cell)
    return "".join(", .%s(1'b%d)" % (port, held.get(port, 0)) for port in ports
                   if directions[port] == "I" and port != "A")


def simulate(cell, width, tmp_path, held=None):
    (tmp_path / "testbench.v").write_text(TESTBENCH.format(cell=cell, width=width, ties=ties(cell, held)))
    model = ROOT / "cells" / cell / (cell + ".v")
    subprocess.run(["iverilog", "-gspecify", "-o", "run.vvp", str(model), "testbench.v"],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "run.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    print("views: pulse of %s ns through %s gives %s" % (width, cell, run.stdout.strip()))
    return [word for word in run.stdout.split() if word.startswith(("edges=", "rise="))]


def test_wide_pulse_passes(cell, tmp_path):
    assert simulate(cell, 1.0, tmp_path)[0] == "edges=2"


def test_each_condition_gives_its_path_delay(cell, tmp_path):
    paths = committed_specify(cell)
    for condition, rise, fall in paths:
        # keep the pulse wider than the path, which the model's inertial delay would otherwise swallow
        width = 1.0 + max(float(rise), float(fall))
        assert simulate(cell, width, tmp_path, levels(condition))[1] == "rise=%s" % rise


def short_pulse(cell):
    """Return a width past the reject limit, which the cell passes, but shorter than the delay."""
    pulses = json.loads((ROOT / "build" / "char" / "tt" / cell / "result.json").read_text())["pulses"]
    reject = min(item["reject_ns"] for item in pulses)
    shortest_delay = min(float(value) for value in normal_path(cell))
    return reject, round((reject + shortest_delay) / 2, 3), shortest_delay


def test_short_pulse_lies_between_limit_and_delay(cell):
    reject, width, shortest_delay = short_pulse(cell)
    assert reject < width < shortest_delay


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: Icarus Verilog 13 ignores PATHPULSE$ and rejects every pulse "
                          "narrower than the path delay")
def test_pulse_the_cell_passes_reaches_x(cell, tmp_path):
    _, width, _ = short_pulse(cell)
    edges = simulate(cell, width, tmp_path)[0]
    assert edges == "edges=2"
