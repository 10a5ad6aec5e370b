"""Block instance check tests."""

from pathlib import Path

import pytest

from etlay import block
from etlay.block import BlockError

CASES = Path(__file__).resolve().parent / "cases"
VERILOG = CASES / "block.v"
FINAL = CASES / "block_final.v"
SUPPLIES = CASES / "block_supplies.txt"


def edited(path, tmp_path, old, new):
    """Copy a case with one piece of its text replaced."""
    text = path.read_text()
    assert old in text, "case %s lacks %r" % (path.name, old)
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, 1))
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
    ("instance pad0_1 etl_dly2_1 VDD VSS", "instance pad0_1 etl_dly2_1 VDD", "line 5 cannot be read"),
    ("instance pad0_1", "cell pad0_1", "line 5 cannot be read"),
    ("end 4", "", "lacks its end line"),
    ("end 4", "end four", "end line cannot be read"),
    ("end 4", "end 5", "count of 5 but lists 4"),
    ("supplies of build/block/6_final.odb", "", "lacks its header line"),
    ("net VSS GROUND", "", "no GROUND net VSS"),
])
def test_garbled_listing_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        block.supplies(edited(SUPPLIES, tmp_path, old, new))


def test_empty_listing_fails(tmp_path):
    listing = tmp_path / "supplies.txt"
    listing.write_text("supplies of 6_final.odb\nnet VDD POWER\nnet VSS GROUND\nend 0\n")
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
