"""Block instance check tests."""

import re
from collections import Counter
from pathlib import Path

import pytest

from etlay import block
from etlay.block import BlockError

CASES = Path(__file__).resolve().parent / "cases"
VERILOG = CASES / "block.v"
FINAL = CASES / "block_final.v"
SUPPLIES = CASES / "block_supplies.txt"


def edited(path, tmp_path, old, new, count=1):
    """Copy a case with a piece of its text replaced, once or count times."""
    text = path.read_text()
    assert text.count(old) >= count, "case %s lacks %r" % (path.name, old)
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, count))
    return copy


def test_matching_netlist_passes():
    messages, counts = block.check(VERILOG, FINAL, SUPPLIES)
    assert messages == []
    assert counts == [("etl_dly2_1", 4, 4, 4)]


def test_main_prints_counts(capsys):
    assert block.main([str(VERILOG), str(FINAL), str(SUPPLIES)]) == 0
    assert "etl_dly2_1: 4 in the Verilog, 4 in the final netlist, 4 with VDD and VSS" in capsys.readouterr().out


def test_missing_instance_fails(tmp_path, capsys):
    final = edited(FINAL, tmp_path, " etl_dly2_1 pad1_1 (.A(\\mid[1] ),\n    .X(\\padded[1] ));\n", "")
    assert block.main([str(VERILOG), str(final), str(SUPPLIES)]) == 1
    assert "etl_dly2_1 pad1_1 is missing from the final netlist" in capsys.readouterr().err


def test_extra_instance_fails(tmp_path, capsys):
    final = edited(FINAL, tmp_path, "endmodule", " etl_dly2_1 hold_0 (.A(net3),\n    .X(net4));\nendmodule")
    assert block.main([str(VERILOG), str(final), str(SUPPLIES)]) == 1
    assert "etl_dly2_1 hold_0 of the final netlist is not in the block Verilog" in capsys.readouterr().err


def test_swapped_instance_fails(tmp_path, capsys):
    final = edited(FINAL, tmp_path, "etl_dly2_1 pad0_1", "sg13g2_dlygate4sd2_1 pad0_1")
    assert block.main([str(VERILOG), str(final), str(SUPPLIES)]) == 1
    assert "etl_dly2_1 pad0_1 is sg13g2_dlygate4sd2_1 in the final netlist" in capsys.readouterr().err


@pytest.mark.parametrize("nets", ["- VSS", "VDD -", "VSS VDD"])
def test_unconnected_supply_fails(tmp_path, nets):
    listing = edited(SUPPLIES, tmp_path, "pad1_0 etl_dly2_1 VDD VSS", "pad1_0 etl_dly2_1 " + nets)
    messages, counts = block.check(VERILOG, FINAL, listing)
    assert messages == ["etl_dly2_1 pad1_0 has VDD on %s and VSS on %s, not on VDD and VSS" % tuple(nets.split())]
    assert counts == [("etl_dly2_1", 4, 4, 3)]


@pytest.mark.parametrize("which", [0, 1, 2])
def test_missing_file_fails(tmp_path, which, capsys):
    paths = [str(VERILOG), str(FINAL), str(SUPPLIES)]
    paths[which] = str(tmp_path / "absent")
    assert block.main(paths) == 1
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("endmodule", "", "ends inside module"),
    (" input clk;", " input clk;\n pad0_0 is etl_dly2_1;", "statement .* cannot be read"),
    ("module case_block", "modle case_block", "statement 1 cannot be read"),
    ("endmodule", "endmodule\nmodule other ();\nendmodule", "holds 2 modules"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        block.netlist_instances(edited(FINAL, tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("instance pad0_1 etl_dly2_1 VDD VSS", "instance pad0_1 etl_dly2_1 VDD", "line 18 cannot be read"),
    ("instance pad0_1 etl_dly2_1", "cell pad0_1", "line 18 cannot be read"),
    (r"pin pad1_1 X padded\[1\] 1", r"pin pad1_1 X padded\[1\]", "line 26 cannot be read"),
    (r"pin pad1_1 X padded\[1\] 1", "pin pad1_1 X - 1", "line 26 cannot be read"),
    (r"pin pad1_1 X padded\[1\] 1", r"pin pad1_1 X padded\[1\] one", "line 26 cannot be read"),
    (r"pin pad1_1 X padded\[1\] 1", r"pin pad1_1 A mid\[1\] 1", "lists pin A of pad1_1 twice"),
    ("instance pad1_1 etl_dly2_1 VDD VSS\n", "", "pin of pad1_1 before its instance line"),
    ("cell output4 sg13g2_buf_1", "cell output4", "line 14 cannot be read"),
    ("cell output4", "cell pad0_0", "lists instance pad0_0 twice"),
    ("end 4 8 11", "", "lacks its end line"),
    ("end 4 8 11", "end four 8 11", "end line cannot be read"),
    ("end 4 8 11", "end 4", "end line cannot be read"),
    ("end 4 8 11", "end 5 8 11", "counts 5 8 11 but lists 4 instances, 8 pins and 11 cells"),
    ("end 4 8 11", "end 4 7 11", "counts 4 7 11 but lists"),
    ("end 4 8 11", "end 4 8 12", "counts 4 8 12 but lists"),
    ("supplies of build/block/6_final.odb", "", "lacks its header line"),
    ("net VSS GROUND", "", "no GROUND net VSS"),
])
def test_garbled_listing_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        block.supplies(edited(SUPPLIES, tmp_path, old, new))


def test_empty_listing_fails(tmp_path):
    listing = tmp_path / "supplies.txt"
    listing.write_text("supplies of 6_final.odb\nnet VDD POWER\nnet VSS GROUND\nend 0 0 0\n")
    with pytest.raises(BlockError, match="lists no Etlay instance"):
        block.supplies(listing)


def test_verilog_without_etlay_instance_fails(tmp_path):
    verilog = tmp_path / "block.v"
    verilog.write_text("module empty (input a, output b);\n  assign b = a;\nendmodule\n")
    with pytest.raises(BlockError, match="instantiates no Etlay cell"):
        block.rtl_instances(verilog)


def test_commented_instance_is_not_counted(tmp_path):
    verilog = edited(VERILOG, tmp_path, "  etl_dly2_1 pad0_0", "  // etl_dly2_1 pad0_0")
    assert "pad0_0" not in block.rtl_instances(verilog)


def failures(verilog, final, listing, capsys, *options):
    """Run the check, which must fail, and return its error output."""
    assert block.main([str(verilog), str(final), str(listing)] + list(options)) == 1
    return capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    (" etl_dly2_1 pad1_1 (.A(\\mid[1] ),\n    .X(\\padded[1] ));",
     " etl_dly2_1 pad1_1 ();",
     r"etl_dly2_1 pad1_1 binds ports \(\) in the final netlist and \(A X\) in the block Verilog"),
    (".D(\\padded[1] ),",
     ".D(\\mid[1] ),",
     r"etl_dly2_1 pad1_1 pin X on padded\[1\] has no other connection in the final netlist"),
    (" etl_dly2_1 pad1_1 (.A(\\mid[1] ),\n    .X(\\padded[1] ));",
     " etl_dly2_1 pad1_1 (%$#garbage!!));",
     r"statement \d+ cannot be read: 'etl_dly2_1 pad1_1 \(%\$#garbage!!\)\)'"),
    (" etl_dly2_1 pad1_1 (.A(\\mid[1] ),\n    .X(\\padded[1] ));",
     " etl_dly2_1 pad1_1 (\\mid[1] , \\padded[1] );",
     r"statement \d+ cannot be read: 'etl_dly2_1 pad1_1"),
    (" etl_dly2_1 pad1_1 (.A(\\mid[1] ),\n    .X(\\padded[1] ));",
     " etl_dly2_1 pad1_1 (.A(\\mid[1] ),\n    .X({\\padded[1] }));",
     r"statement \d+ cannot be read: 'etl_dly2_1 pad1_1"),
    (" wire net1;", " wire net1", r"statement \d+ cannot be read: 'wire net1 wire net2'"),
    (" wire net1;", " wire net1 $$$ ### ;", r"statement \d+ cannot be read: 'wire net1 \$\$\$ ###'"),
    (" input [1:0] data_in;", " input [1:] data_in;", r"statement \d+ cannot be read: 'input \[1:\] data_in'"),
    ("module case_block (clk,", "module case_block (clk clock,", "statement 1 cannot be read"),
])
def test_disconnected_or_garbled_pad_fails(tmp_path, capsys, old, new, message):
    final = edited(FINAL, tmp_path, old, new)
    assert re.search(message, failures(VERILOG, final, SUPPLIES, capsys))


def test_truncated_netlist_fails(tmp_path, capsys):
    text = FINAL.read_text()
    cut = text.index(" sg13g2_dfrbpq_1 \\data_out[0]$_DFF_P_")
    final = tmp_path / FINAL.name
    final.write_text(text[:cut] + "endmodule\n")
    errors = failures(VERILOG, final, SUPPLIES, capsys)
    assert "sg13g2_dfrbpq_1 data_out[1]$_DFF_P_ of the database is missing from the final netlist" in errors
    assert "sg13g2_buf_8 clkbuf_0_clk of the database is missing from the final netlist" in errors


@pytest.mark.parametrize("old, new, message", [
    ("cell input2 sg13g2_buf_1\n", "", "sg13g2_buf_1 input2 of the final netlist is missing from the database"),
    ("cell input2 sg13g2_buf_1", "cell input2 sg13g2_buf_2",
     "sg13g2_buf_1 input2 of the final netlist is sg13g2_buf_2 in the database"),
    ("cell input2 sg13g2_buf_1", "cell input2 sg13g2_buf_1\ncell input9 sg13g2_buf_1",
     "sg13g2_buf_1 input9 of the database is missing from the final netlist"),
])
def test_other_instances_differ(tmp_path, capsys, old, new, message):
    listing = edited(SUPPLIES, tmp_path, old, new)
    listing.write_text(listing.read_text().replace("end 4 8 11", "end 4 8 %d" % listing.read_text().count("\ncell ")))
    assert message in failures(VERILOG, FINAL, listing, capsys)


@pytest.mark.parametrize("new, message", [
    ("pin pad1_1 X - 0", "etl_dly2_1 pad1_1 pin X has no net in the database"),
    (r"pin pad1_1 X padded\[1\] 0", "etl_dly2_1 pad1_1 pin X on padded[1] has no other connection in the database"),
    (r"pin pad1_1 X mid\[1\] 2", "etl_dly2_1 pad1_1 pin X is on mid[1] in the database and on padded[1] in the final netlist"),
])
def test_unconnected_pin_in_database_fails(tmp_path, capsys, new, message):
    listing = edited(SUPPLIES, tmp_path, r"pin pad1_1 X padded\[1\] 1", new)
    assert message in failures(VERILOG, FINAL, listing, capsys)


def test_pin_missing_from_database_fails(tmp_path, capsys):
    listing = edited(SUPPLIES, tmp_path, "pin pad1_1 X padded\\[1\\] 1\n", "")
    listing.write_text(listing.read_text().replace("end 4 8 11", "end 4 7 11"))
    assert "etl_dly2_1 pad1_1 has pins (A) in the database and (A X) in the final netlist" in failures(
        VERILOG, FINAL, listing, capsys)


def test_bracketed_pad_name_passes(tmp_path, capsys):
    verilog = edited(VERILOG, tmp_path, "    pad1_1 (", "    \\pad1[1]  (")
    final = edited(FINAL, tmp_path, "etl_dly2_1 pad1_1 (", "etl_dly2_1 \\pad1[1]  (")
    listing = edited(SUPPLIES, tmp_path, "pad1_1", r"pad1\[1\]", count=3)
    assert block.main([str(verilog), str(final), str(listing), "--cells", "etl_dly2_1"]) == 0
    assert "etl_dly2_1: 4 in the Verilog, 4 in the final netlist, 4 with VDD and VSS" in capsys.readouterr().out
    assert "pad1[1]" in block.rtl_instances(verilog)
    assert "pad1[1]" in block.netlist_instances(final).instances
    assert "pad1[1]" in block.supplies(listing).instances


def test_drawn_cells_pass(capsys):
    assert block.main([str(VERILOG), str(FINAL), str(SUPPLIES), "--cells", "etl_dly2_1"]) == 0
    assert "block: PASS" in capsys.readouterr().out


def test_drawn_cell_missing_from_verilog_fails(capsys):
    errors = failures(VERILOG, FINAL, SUPPLIES, capsys, "--cells", "etl_dly2_1 etl_dly4_1")
    assert "etl_dly4_1 has no instance in the block Verilog" in errors


def test_drawn_cell_without_supplies_fails(tmp_path, capsys):
    listing = edited(SUPPLIES, tmp_path, "etl_dly2_1 VDD VSS", "etl_dly2_1 - VSS", count=4)
    errors = failures(VERILOG, FINAL, listing, capsys, "--cells", "etl_dly2_1")
    assert "etl_dly2_1 has no instance with VDD and VSS in the final netlist" in errors


@pytest.mark.parametrize("cells, message", [
    ("", "--cells names no cell"),
    ("etl_dly2_1 sg13g2_buf_1", "sg13g2_buf_1 of the drawn cells is not an Etlay cell"),
])
def test_bad_cell_list_fails(capsys, cells, message):
    assert message in failures(VERILOG, FINAL, SUPPLIES, capsys, "--cells", cells)


@pytest.mark.parametrize("old, new, message", [
    ("  etl_dly2_1 pad0_0 (.A(launch[0]), .X(mid[0]));",
     "  genvar i;\n  generate for (i = 0; i < 1; i = i + 1) begin : lane\n"
     "    etl_dly2_1 pad0_0 (.A(launch[i]), .X(mid[i]));\n  end endgenerate",
     "line 19 has genvar, but the check reads only Etlay instances written one by one"),
    ("  etl_dly2_1 pad0_0 (.A(launch[0]), .X(mid[0]));",
     "  generate\n  etl_dly2_1 pad0_0 (.A(launch[0]), .X(mid[0]));\n  endgenerate",
     "line 19 has generate"),
    ("etl_dly2_1 pad0_0 (.A(launch[0]), .X(mid[0]));", "etl_dly2_1 pad0_0 (launch[0], mid[0]);",
     r"etl_dly2_1 pad0_0 of line 19 binds 'launch\[0\]', not a port by name"),
    ("etl_dly2_1 pad0_0 (", "etl_dly2_1 pad0_0[1:0] (", "the etl_dly2_1 instance of line 19 cannot be read"),
    ("etl_dly2_1 pad0_0 (", "etl_dly2_1 #(1) pad0_0 (", "the etl_dly2_1 instance of line 19 cannot be read"),
    ("(.A(launch[0]), .X(mid[0]));", "(.A(launch[0]), .X(mid[0]))", "the etl_dly2_1 instance of line 19 cannot be read"),
    (".X(mid[0])", ".A(mid[0])", "etl_dly2_1 pad0_0 binds port A twice"),
])
def test_unreadable_verilog_instance_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        block.rtl_instances(edited(VERILOG, tmp_path, old, new))


def test_verilog_ports_are_read(tmp_path):
    verilog = edited(VERILOG, tmp_path, ".X(mid[0])", ".X()")
    assert block.rtl_instances(verilog)["pad0_0"].ports == {"A": "launch[0]"}
    assert block.rtl_instances(VERILOG)["pad1_1"].ports == {"A": "mid[1]", "X": "padded[1]"}


def data_pin_messages(count, driver="sg13g2_buf_4"):
    """Messages on pin D of count test-mode cells that share one net and one driver."""
    final = {"drive": block.Instance(driver, {"A": "test_data", "X": "d"})}
    for index in range(count):
        final["pad_%d" % index] = block.Instance("etl_dlyt2_1", {"A": "a%d" % index, "T": "t", "D": "d",
                                                                  "X": "x%d" % index})
    rtl = {name: item for name, item in final.items() if item.cell.startswith("etl_")}
    listing = block.Listing(nets={}, instances={name: ("etl_dlyt2_1", "VDD", "VSS") for name in rtl},
                            pins={name: {} for name in rtl}, cells={"drive": driver})
    messages, _ = block.differences(rtl, block.Netlist(final, Counter()), listing)
    return [message for message in messages if message.startswith(("pin D of", "net "))]


def test_six_cells_on_one_driver_pass():
    assert data_pin_messages(6) == []


def test_seven_cells_on_one_driver_fail():
    assert data_pin_messages(7) == ["net d holds pin D of 7 cells (pad_0 pad_1 pad_2 pad_3 pad_4 pad_5 pad_6), "
                                 "more than the 6 that one sg13g2_buf_4 may drive"]


def test_data_pin_on_another_driver_fails():
    assert data_pin_messages(2, "sg13g2_buf_1") == ["pin D of pad_0 pad_1 is on net d, which 0 sg13g2_buf_4 drive, "
                                                 "not one"]
