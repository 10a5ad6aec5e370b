"""Timed check of a programmable delay cell."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from etlay import liberty, netlist, verilog
from etlay.characterize import decks, kit, spice
from etlay.characterize.kit import CharacterizeError

PORTS = ("A", "S0", "S1", "X", "VDD", "VSS")
CODES = (0, 1, 2, 3)
EDGES = ("rise", "fall")
NAMES = ("delay_rise", "delay_fall")
ICARUS_SECONDS = 60
# testbench times in ns within each code's span, far longer than any path delay
CODE_NS = 40
RISE_NS = 10
FALL_NS = 20

TESTBENCH = """\
`timescale 1ns/1ps
module testbench;
  reg A = 0, S0 = 0, S1 = 0;
  wire X;
  integer code;
  {cell} dut (.A(A), .S0(S0), .S1(S1), .X(X));
  always @(X) $display("change X=%b at=%0.3f", X, $realtime);
  initial begin
    for (code = 0; code < {count}; code = code + 1) begin
      {{S1, S0}} = code;
      #{rise} A = 1;
      $display("edge code=%0d A=1 at=%0.3f", code, $realtime);
      #{high} A = 0;
      $display("edge code=%0d A=0 at=%0.3f", code, $realtime);
      #{rest};
    end
    $display("done");
    $finish;
  end
endmodule
"""
EDGE_LINE = re.compile(r"^edge code=(\d+) A=([01]) at=(\d+\.\d+)$")
CHANGE_LINE = re.compile(r"^change X=([01xzXZ]) at=(\d+\.\d+)$")


class TimedError(Exception):
    pass


def ports(path, name):
    """Return the port order of the extracted subcircuit, checking that every port of the cell is there."""
    try:
        order, _ = netlist.subckt(path, name, directions_needed=False)
    except netlist.NetlistError as error:
        raise TimedError(str(error))
    missing = [port for port in PORTS if port not in order]
    if missing:
        raise TimedError("subcircuit %s in %s lacks port %s" % (name, path, " ".join(missing)))
    return order


class Cell:
    """The fields of a cell that decks.header reads."""

    def __init__(self, name, path):
        self.name = name
        self.netlist = Path(path)
        self.ports = ports(path, name)


def levels(code):
    """Return the levels of S0 and S1 for a select code."""
    return {"S0": code & 1, "S1": (code >> 1) & 1}


def deck(cell, code, corner, template, models, slew, load):
    """Return a deck that holds the code on S1:S0 and walks A up and down once, with its end in ns."""
    vdd = corner.vdd
    rise, fall = template.ramp(slew, "rise"), template.ramp(slew, "fall")
    half = max(rise, fall) + decks.window(load)
    first = decks.START_NS + half
    end = decks.measured_until(half)
    largest_step = decks.step(max(rise, fall), load)
    state = levels(code)
    lines = decks.header("%s code %d (S1=%d S0=%d) at %s: input slew %g ns, load %g pF"
                         % (cell.name, code, state["S1"], state["S0"], corner.name, slew, load),
                         cell, corner, models)
    for pin, level in sorted(state.items()):
        lines.append("Vsel_%s %s 0 %g" % (pin, pin, vdd if level else 0))
    lines.append("Vin A 0 pwl(0 0 %.6gn 0 %.6gn %g %.6gn %g %.6gn 0)"
                 % (decks.START_NS, decks.START_NS + rise, vdd, first, vdd, first + fall))
    lines.append("Cload X 0 %gp" % load)
    lines.append(".control")
    lines.append("tran %.6gn %.6gn 0 %.6gn" % (largest_step / 2, end + 2 * largest_step, largest_step))
    for edge in EDGES:
        lines.append("meas tran delay_%s trig v(A) val=%g %s=1 targ v(X) val=%g %s=1"
                     % (edge, vdd / 2, edge, vdd / 2, edge))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", end


def spice_delays(cell, corner, template, folder, log=print):
    """Return the 50% A to X delay in ns of each code and edge from ngspice."""
    i, j = verilog.SPECIFY_ENTRY
    slew, load = template.slews[i], template.loads[j]
    models = kit.models()
    jobs = []
    for code in CODES:
        text, end = deck(cell, code, corner, template, models, slew, load)
        jobs.append(spice.Job(Path(folder) / ("code%d" % code), text, NAMES, end))
    log("timed: ngspice, %s at %s, input slew %g ns, load %g pF, %d runs in %s"
        % (cell.name, corner.name, slew, load, len(jobs), folder))
    outcomes = spice.run_all(jobs, kit.spiceinit(), min(len(jobs), spice.workers()))
    found = {}
    for code, (values, _) in zip(CODES, outcomes):
        found[code] = {edge: values["delay_" + edge] * 1e9 for edge in EDGES}
    return found


def read_changes(text):
    """Return the delay in ns of each code and edge from the testbench's output."""
    edges, changes = [], []
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("edge"):
            match = EDGE_LINE.match(line)
            if not match:
                raise TimedError("Icarus output line %r cannot be read" % line)
            edges.append((int(match.group(1)), "rise" if match.group(2) == "1" else "fall", float(match.group(3))))
        elif line.startswith("change"):
            match = CHANGE_LINE.match(line)
            if not match:
                raise TimedError("Icarus output line %r cannot be read" % line)
            changes.append((match.group(1).lower(), float(match.group(2))))
        elif line == "done":
            finished = True
    if not finished:
        raise TimedError("the testbench did not run to its end")

    # take the X changes between each A edge and the next
    found = {}
    for index, (code, edge, start) in enumerate(edges):
        finish = edges[index + 1][2] if index + 1 < len(edges) else float("inf")
        inside = [(value, time) for value, time in changes if start <= time < finish]
        expected = "1" if edge == "rise" else "0"
        if not inside:
            raise TimedError("X never changed after the %s edge of A at code %d" % (edge, code))
        if len(inside) > 1 or inside[0][0] != expected:
            raise TimedError("X went %s after the %s edge of A at code %d, not once to %s"
                             % (" then ".join(value for value, _ in inside), edge, code, expected))
        found.setdefault(code, {})[edge] = inside[0][1] - start
    missing = ["code %d %s" % (code, edge) for code in CODES for edge in EDGES if edge not in found.get(code, {})]
    if missing:
        raise TimedError("the testbench gave no A edge for %s" % ", ".join(missing))
    return found


def icarus(command, folder, seconds):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise TimedError("%s is not on PATH" % command[0])
    except subprocess.TimeoutExpired:
        raise TimedError("%s ran for more than %d s" % (command[0], seconds))
    (Path(folder) / (command[0] + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TimedError("%s exited with %d in %s: %s"
                         % (command[0], result.returncode, folder, (result.stderr or result.stdout).strip()))
    return result.stdout


def verilog_delays(name, model, folder, seconds=ICARUS_SECONDS, log=print):
    """Return the delay in ns of each code and edge from the Verilog model under Icarus Verilog."""
    model = Path(model)
    if not model.is_file():
        raise TimedError("the Verilog model %s does not exist" % model)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "testbench.v").write_text(TESTBENCH.format(
        cell=name, count=len(CODES), rise=RISE_NS, high=FALL_NS - RISE_NS, rest=CODE_NS - FALL_NS))
    log("timed: Icarus Verilog, %s from %s in %s" % (name, model, folder))

    # Compile the model ahead of the testbench, and with -gspecify, without which its delays are ignored.
    icarus(["iverilog", "-gspecify", "-o", "run.vvp", str(model.resolve()), "testbench.v"], folder, seconds)
    return read_changes(icarus(["vvp", "-n", "run.vvp"], folder, seconds))


def rising(delays):
    """List every step at which the ngspice delay does not rise with the code."""
    faults = []
    for edge in EDGES:
        for code in CODES[1:]:
            if delays[code][edge] <= delays[code - 1][edge]:
                faults.append("the %s delay of code %d (%.4f ns) is not above that of code %d (%.4f ns)"
                              % (edge, code, delays[code][edge], code - 1, delays[code - 1][edge]))
    return faults


def element(delays, edge):
    """Return the delay element of an edge: the mean step from the shortest tap to the longest."""
    return (delays[CODES[-1]][edge] - delays[CODES[0]][edge]) / (len(CODES) - 1)


def compare(spice_found, verilog_found):
    """Return a row (code, edge, ngspice, Verilog, difference, limit) for each code and edge, and the faults.

    An edge whose longest tap is not slower than its shortest gives no delay element, so its rows are
    not held to a limit and only the order of its delays is reported.
    """
    faults = rising(spice_found)
    rows = []
    for code in CODES:
        for edge in EDGES:
            ours, model = spice_found[code][edge], verilog_found[code][edge]
            limit = element(spice_found, edge) / 2
            rows.append((code, edge, ours, model, model - ours, limit))
            if limit > 0 and abs(model - ours) > limit:
                faults.append("code %d %s: the Verilog delay %.3f ns is %+.4f ns off the ngspice delay %.4f ns, "
                              "more than half a delay element (%.4f ns)"
                              % (code, edge, model, model - ours, ours, limit))
    return rows, faults


def failed(name, reasons):
    sys.stdout.flush()
    for reason in reasons:
        print("timed: error: %s" % reason, file=sys.stderr)
    sys.stderr.flush()
    print("%s timed check failed" % name)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.timed", description=__doc__.split("\n")[0])
    parser.add_argument("cell", nargs="?", default="etl_pdly2_1")
    parser.add_argument("--netlist", help="the extracted netlist (default: build/extracted/CELL.spice)")
    parser.add_argument("--verilog", help="the Verilog model (default: cells/CELL/CELL.v)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default=str(kit.LIMITS))
    parser.add_argument("--out", default="build/timed")
    args = parser.parse_args(argv)
    name = args.cell
    netlist_path = Path(args.netlist or Path("build/extracted") / (name + ".spice"))
    model = Path(args.verilog or Path("cells") / name / (name + ".v"))
    folder = Path(args.out) / name
    try:
        if not model.is_file():
            raise TimedError("the Verilog model %s does not exist" % model)
        cell = Cell(name, netlist_path)
        corner = kit.corner(args.corner, args.limits)
        template = kit.template(liberty.read(kit.kit_liberty(corner)))
        spice_found = spice_delays(cell, corner, template, folder / corner.name)
        verilog_found = verilog_delays(name, model, folder / "verilog")
        rows, faults = compare(spice_found, verilog_found)
    except (TimedError, CharacterizeError, liberty.LibertyError, netlist.NetlistError, OSError) as error:
        return failed(name, [str(error)])

    # table of both delays
    print("timed: code  edge  ngspice ns  Verilog ns  difference  limit")
    for code, edge, ours, theirs, difference, limit in rows:
        print("timed: %4d  %-4s  %10.4f  %10.3f  %+10.4f  %.4f" % (code, edge, ours, theirs, difference, limit))
    for edge in EDGES:
        print("timed: delay element %s %.4f ns" % (edge, element(spice_found, edge)))
    if faults:
        return failed(name, faults)
    print("%s timed check passed" % name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
