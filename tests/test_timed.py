"""Timed check tests: the limit, the order of the taps and bad input."""

from pathlib import Path

import pytest

from etlay import timed
from etlay.timed import TimedError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "etlay.limits.toml"

# ngspice delays in ns whose element is 0.14 ns on both edges, so the limit is 0.07 ns
SPICE = {0: {"rise": 0.34, "fall": 0.36}, 1: {"rise": 0.48, "fall": 0.50},
         2: {"rise": 0.62, "fall": 0.64}, 3: {"rise": 0.76, "fall": 0.78}}

NETLIST = """\
* etl_pdly2_1 case netlist
.subckt etl_pdly2_1 {ports}
.ends etl_pdly2_1
"""

MODEL = """\
`timescale 1ns/1ps
module etl_pdly2_1 (A, S0, S1, X);
  input A;
  input S0;
  input S1;
  output X;

  buf (X, A);

  specify
    if (!S1 && !S0) (A => X) = (0.341, 0.352);
    if (!S1 && S0) (A => X) = (0.483, 0.494);
    if (S1 && !S0) (A => X) = (0.625, 0.636);
    if (S1 && S0) (A => X) = (0.767, 0.778);
  endspecify
endmodule
"""


def shifted(code, edge, offset):
    """The ngspice delays with one code and edge moved by offset ns."""
    found = {key: dict(value) for key, value in SPICE.items()}
    found[code][edge] += offset
    return found


def icarus_text(skip=(), replace=None):
    """Testbench output with the model 0.1 ns late on every code and edge, less the lines in skip."""
    lines = ["change X=0 at=0.100"]
    for code in timed.CODES:
        start = code * timed.CODE_NS
        for level, edge_ns in (("1", timed.RISE_NS), ("0", timed.FALL_NS)):
            lines.append("edge code=%d A=%s at=%.3f" % (code, level, start + edge_ns))
            lines.append("change X=%s at=%.3f" % (level, start + edge_ns + 0.1))
    lines += ["done", "testbench.v:18: $finish called at 160000 (1ps)"]
    lines = [line for line in lines if line not in skip]
    if replace:
        lines = [replace[1] if line == replace[0] else line for line in lines]
    return "\n".join(lines) + "\n"


def case_files(tmp_path, ports="A S0 S1 X VDD VSS"):
    netlist = tmp_path / "etl_pdly2_1.spice"
    netlist.write_text(NETLIST.format(ports=ports))
    model = tmp_path / "etl_pdly2_1.v"
    model.write_text(MODEL)
    return netlist, model


def run_main(tmp_path, netlist, model):
    return timed.main(["etl_pdly2_1", "--netlist", str(netlist), "--verilog", str(model),
                       "--limits", str(LIMITS), "--out", str(tmp_path / "timed")])


# comparison

def test_equal_delays_pass():
    rows, faults = timed.compare(SPICE, SPICE)
    assert faults == []
    assert len(rows) == 8
    assert all(row[5] == pytest.approx(0.07) for row in rows)


@pytest.mark.parametrize("offset", [0.0695, -0.0695])
@pytest.mark.parametrize("code,edge", [(0, "rise"), (1, "fall"), (2, "rise"), (3, "fall")])
def test_verilog_just_inside_half_an_element_passes(code, edge, offset):
    verilog = {key: dict(value) for key, value in SPICE.items()}
    verilog[code][edge] += offset
    assert timed.compare(SPICE, verilog)[1] == []


@pytest.mark.parametrize("offset", [0.0705, -0.0705])
@pytest.mark.parametrize("code,edge", [(0, "rise"), (1, "fall"), (2, "rise"), (3, "fall")])
def test_verilog_just_past_half_an_element_fails(code, edge, offset):
    verilog = {key: dict(value) for key, value in SPICE.items()}
    verilog[code][edge] += offset
    faults = timed.compare(SPICE, verilog)[1]
    assert len(faults) == 1
    assert faults[0].startswith("code %d %s:" % (code, edge))


def test_element_is_the_mean_step_of_each_edge():
    assert timed.element(SPICE, "rise") == pytest.approx(0.14)
    assert timed.element(shifted(3, "fall", 0.03), "fall") == pytest.approx(0.15)


@pytest.mark.parametrize("code,edge,offset", [
    (1, "rise", 0.15), (2, "rise", -0.15), (1, "fall", 0.14), (3, "fall", -0.14),
])
def test_delays_that_do_not_rise_with_the_code_fail(code, edge, offset):
    faults = timed.compare(shifted(code, edge, offset), SPICE)[1]
    assert any("is not above" in fault for fault in faults)


def test_swapped_selects_fail_on_order_and_on_both_middle_codes():
    swapped = {0: SPICE[0], 1: SPICE[2], 2: SPICE[1], 3: SPICE[3]}
    faults = timed.compare(swapped, SPICE)[1]
    assert any("code 2 (0.4800 ns) is not above that of code 1" in fault for fault in faults)
    assert sorted(fault.split(":")[0] for fault in faults if "half a delay element" in fault) == [
        "code 1 fall", "code 1 rise", "code 2 fall", "code 2 rise"]


# Icarus output

def test_icarus_output_gives_each_code_and_edge():
    found = timed.read_changes(icarus_text())
    assert sorted(found) == list(timed.CODES)
    assert all(found[code][edge] == pytest.approx(0.1) for code in timed.CODES for edge in timed.EDGES)


def test_missing_x_change_fails():
    with pytest.raises(TimedError, match="X never changed after the fall edge of A at code 2"):
        timed.read_changes(icarus_text(skip=["change X=0 at=100.100"]))


def test_x_change_to_the_wrong_level_fails():
    with pytest.raises(TimedError, match="not once to 1"):
        timed.read_changes(icarus_text(replace=("change X=1 at=50.100", "change X=x at=50.100")))


def test_extra_x_change_fails():
    text = icarus_text().replace("change X=1 at=50.100\n", "change X=1 at=50.100\nchange X=0 at=51.000\n")
    with pytest.raises(TimedError, match="not once"):
        timed.read_changes(text)


@pytest.mark.parametrize("old,new", [
    ("change X=1 at=50.100", "change X=1 at=5O.100"),
    ("change X=1 at=50.100", "change X=1 at="),
    ("edge code=1 A=1 at=50.000", "edge code=one A=1 at=50.000"),
])
def test_garbled_icarus_line_fails(old, new):
    with pytest.raises(TimedError, match="cannot be read"):
        timed.read_changes(icarus_text(replace=(old, new)))


def test_missing_edge_fails():
    with pytest.raises(TimedError, match="no A edge for code 3 fall"):
        timed.read_changes(icarus_text(skip=["edge code=3 A=0 at=140.000", "change X=0 at=140.100"]))


def test_missing_edge_inside_the_run_fails():
    with pytest.raises(TimedError, match="X went 0 then 1 after the fall edge of A at code 2"):
        timed.read_changes(icarus_text(skip=["edge code=3 A=1 at=130.000"]))


def test_testbench_that_stops_early_fails():
    with pytest.raises(TimedError, match="did not run to its end"):
        timed.read_changes(icarus_text(skip=["done"]))


def test_icarus_reads_back_the_model_delays(tmp_path):
    _, model = case_files(tmp_path)
    print("test_timed: Icarus Verilog on a case model in %s" % tmp_path)
    found = timed.verilog_delays("etl_pdly2_1", model, tmp_path / "verilog")
    assert found == {0: {"rise": pytest.approx(0.341), "fall": pytest.approx(0.352)},
                     1: {"rise": pytest.approx(0.483), "fall": pytest.approx(0.494)},
                     2: {"rise": pytest.approx(0.625), "fall": pytest.approx(0.636)},
                     3: {"rise": pytest.approx(0.767), "fall": pytest.approx(0.778)}}


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    _, model = case_files(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimedError, match="iverilog is not on PATH"):
        timed.verilog_delays("etl_pdly2_1", model, tmp_path / "verilog")


# ngspice decks and runs

def test_deck_drives_the_ports_by_name(tmp_path):
    netlist, _ = case_files(tmp_path, ports="VSS X S1 A VDD S0")
    cell = timed.Cell("etl_pdly2_1", netlist)
    corner = timed.kit.corner("tt", LIMITS)
    template = timed.kit.template(timed.liberty.read(timed.kit.kit_liberty(corner)))
    text, _ = timed.deck(cell, 1, corner, template, "models.lib", template.slews[1], template.loads[1])
    assert "Xdut VSS X S1 A VDD S0 etl_pdly2_1\n" in text
    assert "Vsel_S0 S0 0 %g\n" % corner.vdd in text
    assert "Vsel_S1 S1 0 0\n" in text
    assert "Cload X 0 %gp\n" % template.loads[1] in text


def test_levels_of_each_code():
    assert [timed.levels(code) for code in timed.CODES] == [
        {"S0": 0, "S1": 0}, {"S0": 1, "S1": 0}, {"S0": 0, "S1": 1}, {"S0": 1, "S1": 1}]


def test_netlist_without_a_select_port_fails(tmp_path):
    netlist, _ = case_files(tmp_path, ports="A S0 X VDD VSS")
    with pytest.raises(TimedError, match="lacks port S1"):
        timed.Cell("etl_pdly2_1", netlist)


def test_passing_run_reports_the_table(tmp_path, fake_path, capsys):
    netlist, model = case_files(tmp_path)
    # answer each code's deck with the case model's delays
    fake_path("case $(head -1 deck.sp) in\n"
              "*'code 0 '*) echo 'delay_rise = 3.41e-10'; echo 'delay_fall = 3.52e-10';;\n"
              "*'code 1 '*) echo 'delay_rise = 4.83e-10'; echo 'delay_fall = 4.94e-10';;\n"
              "*'code 2 '*) echo 'delay_rise = 6.25e-10'; echo 'delay_fall = 6.36e-10';;\n"
              "*'code 3 '*) echo 'delay_rise = 7.67e-10'; echo 'delay_fall = 7.78e-10';;\n"
              "esac\n")
    assert run_main(tmp_path, netlist, model) == 0
    output = capsys.readouterr().out
    assert "timed:    2  rise      0.6250       0.625     +0.0000  0.0710" in output
    assert output.splitlines()[-1] == "etl_pdly2_1 timed check passed"


@pytest.mark.parametrize("script,reason", [
    ("echo 'delay_rise = 3.4e-10'\n", "delay_fall is missing"),
    ("echo 'delay_rise = 3.4e-10'; echo 'delay_fall = 3.4e-1O'\n", "delay_fall is '3.4e-1O', not a number"),
    ("echo 'delay_rise = 3.4e-10'; echo 'delay_fall = 3.4e-10'; exit 1\n", "ngspice exited with 1"),
])
def test_bad_ngspice_run_fails(tmp_path, fake_path, capsys, script, reason):
    netlist, model = case_files(tmp_path)
    fake_path(script)
    assert run_main(tmp_path, netlist, model) == 1
    captured = capsys.readouterr()
    assert reason in captured.err
    assert captured.out.splitlines()[-1] == "etl_pdly2_1 timed check failed"


@pytest.mark.parametrize("missing", ["netlist", "model"])
def test_missing_input_file_fails(tmp_path, capsys, missing):
    netlist, model = case_files(tmp_path)
    (netlist if missing == "netlist" else model).unlink()
    assert run_main(tmp_path, netlist, model) == 1
    captured = capsys.readouterr()
    assert "does not exist" in captured.err
    assert captured.out.splitlines()[-1] == "etl_pdly2_1 timed check failed"
