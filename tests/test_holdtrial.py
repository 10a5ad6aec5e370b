"""Hold-fix trial reader tests."""

import shutil
from pathlib import Path

import pytest

from etlay import holdtrial

CASES = Path(__file__).resolve().parent / "cases" / "holdtrial"
CTS = "logs/4_1_cts.log"
GRT = "logs/5_1_grt.log"
FINAL = "6_final.v"
# the master of the final netlist's hold buffers in each case, whose netlists are otherwise one
HOLD_MASTER = {"chosen": "etl_hold_1", "other": "sg13g2_dlygate4sd3_1", "dontuse": "sg13g2_dlygate4sd3_1"}

FOUND = "[INFO RSZ-0046] Found 2 endpoints with hold violations.\n"
CLEAN = "[INFO RSZ-0033] No hold violations found.\n"


def trial(case, tmp_path):
    """Lay a case out as a trial folder, so that a test can edit it.

    The logs of a case are committed as .txt files because the repository ignores *.log, and the cases
    share one final netlist.
    """
    folder = tmp_path / case
    (folder / "logs").mkdir(parents=True)
    for path in (CTS, GRT):
        shutil.copy(CASES / case / Path(path).with_suffix(".txt").name, folder / path)

    # Give the shared final netlist the hold buffers of the case.
    text = (CASES / FINAL).read_text()
    for index in (1, 2, 3):
        old = "etl_hold_1 hold%d (" % index
        assert old in text, "%s lacks %r" % (FINAL, old)
        text = text.replace(old, "%s hold%d (" % (HOLD_MASTER[case], index))
    (folder / FINAL).write_text(text)
    return folder


def edit(folder, path, old, new):
    """Replace the first occurrence of a piece of a file's text."""
    file = folder / path
    text = file.read_text()
    assert old in text, "%s lacks %r" % (path, old)
    file.write_text(text.replace(old, new, 1))


def run(folder, cell, capsys):
    print("test_holdtrial: reading %s for %s" % (folder.name, cell))
    code = holdtrial.main([str(folder), "--cell", cell])
    output = capsys.readouterr()
    return code, output.out, output.err


def repaired(folder, stage, count, chosen):
    """Make a stage insert count hold buffers of cell chosen, or find no violation where count is None."""
    path = CTS if stage == "cts" else GRT
    text = (folder / path).read_text()
    outcome = CLEAN if count is None else "%s[INFO RSZ-0032] Inserted %d hold buffers.\n" % (FOUND, count)
    for old in (CLEAN, FOUND + "Iteration"):
        if old in text:
            start = text.index(old)
            end = text.index(holdtrial.AFTER)
            text = text[:start] + outcome + text[end:]
            break
    else:
        raise AssertionError("%s holds no repair outcome" % path)
    old = [line for line in text.splitlines() if line.endswith(" is the buffer chosen for hold fixing")]
    (folder / path).write_text(text.replace(old[0], "%s is the buffer chosen for hold fixing" % chosen))


# verdicts

def test_chosen_cell_passes(tmp_path, capsys):
    code, out, err = run(trial("chosen", tmp_path), "etl_hold_1", capsys)
    assert code == 0, err
    for line in ("listed = yes", "footprint = DLY4", "hold_candidate = yes", "chosen = etl_hold_1", "inserted = 3",
                 "final_hold_masters = etl_hold_1 3", "worst_hold_slack_before = 0.3429",
                 "worst_hold_slack_after = 0.5591", "hold_margin = 0.5"):
        assert line + "\n" in out
    assert "holdtrial: CHOSEN, hold repair inserted 3 etl_hold_1" in out


def test_other_choice_is_reported(tmp_path, capsys):
    code, out, err = run(trial("other", tmp_path), "etl_dly2_1", capsys)
    assert code == 0, err
    assert "footprint = DLY2\n" in out
    assert "chosen = sg13g2_dlygate4sd3_1\n" in out
    assert "final_hold_masters = sg13g2_dlygate4sd3_1 3\n" in out
    assert "holdtrial: NOT CHOSEN, etl_dly2_1 was a hold candidate, but hold repair chose sg13g2_dlygate4sd3_1" in out


def test_table_has_a_row_per_stage(tmp_path, capsys):
    code, out, err = run(trial("other", tmp_path), "etl_dly2_1", capsys)
    rows = [line.split() for line in out.splitlines() if line.startswith(("cts ", "grt "))]
    assert rows == [["cts", "yes", "4", "sg13g2_dlygate4sd3_1", "2", "3", "0.3429", "0.5099"],
                    ["grt", "yes", "4", "sg13g2_dlygate4sd3_1", "0", "0", "0.5572", "0.5572"]]


def test_dont_use_cell_fails(tmp_path, capsys):
    code, out, err = run(trial("dontuse", tmp_path), "etl_dly2_1", capsys)
    assert code == 1
    assert "listed = no\n" in out
    assert "etl_dly2_1 is not in the buffer list of report_buffers in stage cts" in err
    assert out.rstrip().endswith("holdtrial: FAIL")


@pytest.mark.parametrize("path", [CTS, GRT])
def test_cell_outside_the_hold_candidates_fails(tmp_path, capsys, path):
    folder = trial("other", tmp_path)
    edit(folder, path, "[DEBUG RSZ-resizer] etl_dly2_1 added to hold buffer\n", "")
    code, out, err = run(folder, "etl_dly2_1", capsys)
    assert code == 1
    stage = "cts" if path == CTS else "grt"
    assert "etl_dly2_1 (footprint DLY2) is not among the hold candidates of stage %s" % stage in err


def test_chosen_cell_swapped_in_the_final_netlist_fails(tmp_path, capsys):
    folder = trial("chosen", tmp_path)
    edit(folder, FINAL, "etl_hold_1 hold3", "sg13g2_dlygate4sd3_1 hold3")
    code, out, err = run(folder, "etl_hold_1", capsys)
    assert code == 1
    assert "final_hold_masters = etl_hold_1 2 sg13g2_dlygate4sd3_1 1\n" in out
    assert ("holdtrial: error: the hold buffers of the final netlist are etl_hold_1 sg13g2_dlygate4sd3_1, "
            "and hold repair chose etl_hold_1") in err
    assert out.rstrip().endswith("holdtrial: FAIL")


def test_every_chosen_cell_swapped_fails(tmp_path, capsys):
    folder = trial("chosen", tmp_path)
    for index in (1, 2, 3):
        edit(folder, FINAL, "etl_hold_1 hold%d" % index, "sg13g2_dlygate4sd3_1 hold%d" % index)
    code, out, err = run(folder, "etl_hold_1", capsys)
    assert code == 1
    assert "the hold buffers of the final netlist are sg13g2_dlygate4sd3_1, and hold repair chose etl_hold_1" in err


# hold repair

def test_no_hold_repair_fails(tmp_path, capsys):
    folder = trial("other", tmp_path)
    repaired(folder, "cts", None, "sg13g2_dlygate4sd3_1")
    code, out, err = run(folder, "etl_dly2_1", capsys)
    assert code == 1
    assert "inserted = 0\n" in out
    assert "no hold repair ran: no stage inserted a hold buffer at a hold margin of 0.5 ns" in err


def test_one_hold_buffer_counts_as_repair(tmp_path, capsys):
    folder = trial("other", tmp_path)
    repaired(folder, "cts", 1, "sg13g2_dlygate4sd3_1")
    code, out, err = run(folder, "etl_dly2_1", capsys)
    assert "inserted = 1\n" in out
    assert "no hold repair ran" not in err
    assert code == 1
    assert "holdtrial: error: the final netlist holds 3 hold buffers, and the stages inserted 1" in err


def test_violations_without_a_buffer_are_no_repair(tmp_path, capsys):
    folder = trial("other", tmp_path)
    edit(folder, CTS, "[INFO RSZ-0032] Inserted 3 hold buffers.\n",
         "[WARNING RSZ-0066] Unable to repair all hold violations.\n")
    code, out, err = run(folder, "etl_dly2_1", capsys)
    assert code == 1
    assert "violating_endpoints = 2\n" in out
    assert "no hold repair ran" in err


@pytest.mark.parametrize("first, second", [("etl_hold_1", "sg13g2_dlygate4sd3_1"),
                                           ("sg13g2_dlygate4sd3_1", "etl_hold_1")])
def test_stages_that_choose_different_cells_are_not_chosen(tmp_path, capsys, first, second):
    folder = trial("chosen", tmp_path)
    repaired(folder, "cts", 2, first)
    repaired(folder, "grt", 1, second)
    swapped = (1, 2) if first != "etl_hold_1" else (3,)
    for index in swapped:
        edit(folder, FINAL, "etl_hold_1 hold%d" % index, "sg13g2_dlygate4sd3_1 hold%d" % index)
    code, out, err = run(folder, "etl_hold_1", capsys)
    assert code == 0, err
    assert "chosen = etl_hold_1 sg13g2_dlygate4sd3_1\n" in out
    assert "inserted = 3\n" in out
    assert ("holdtrial: NOT CHOSEN, etl_hold_1 was a hold candidate, but hold repair chose "
            "etl_hold_1 sg13g2_dlygate4sd3_1") in out


def test_stage_without_repair_does_not_count_its_choice(tmp_path, capsys):
    folder = trial("chosen", tmp_path)
    repaired(folder, "grt", None, "sg13g2_dlygate4sd3_1")
    code, out, err = run(folder, "etl_hold_1", capsys)
    assert code == 0, err
    assert "holdtrial: CHOSEN" in out


# missing and garbled inputs

@pytest.mark.parametrize("path", [CTS, GRT, FINAL])
def test_missing_file_fails(tmp_path, capsys, path):
    folder = trial("other", tmp_path)
    (folder / path).unlink()
    code, out, err = run(folder, "etl_dly2_1", capsys)
    assert code == 1
    assert "does not exist" in err
    assert out.rstrip().endswith("holdtrial: FAIL")


def test_missing_hook_fails(tmp_path, capsys):
    folder = trial("other", tmp_path)
    edit(folder, GRT, holdtrial.REPORT + "\n", "")
    code, out, err = run(folder, "etl_dly2_1", capsys)
    assert code == 1
    assert "so report_buffers was not printed at hold repair" in err


def test_missing_buffer_report_fails(tmp_path, capsys):
    folder = trial("other", tmp_path)
    text = (folder / CTS).read_text()
    start = text.index("*" * 80)
    end = text.index(holdtrial.BEFORE)
    (folder / CTS).write_text(text[:start] + text[end:])
    code, out, err = run(folder, "etl_dly2_1", capsys)
    assert code == 1
    assert "report_buffers was not printed after the trial hook's line" in err


FILTERED = ("etl_dly2_1", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")

GARBLED = [
    ("count one past the rows", CTS, "There are 9 buffers", "There are 10 buffers",
     "report_buffers counts 10 buffers but its table lists 9"),
    ("count one short of the rows", GRT, "There are 9 buffers", "There are 8 buffers",
     "report_buffers counts 8 buffers but its table lists 9"),
    ("row", CTS, "4063.5 6.2e-12 4.0e-10 3780 DLY4", "4063.5 6.2e-12 4.0e-10 3.78k DLY4",
     "buffer table row cannot be read"),
    ("rule", CTS, "Ht Footpt Type\n---", "Ht Footpt Type\n===",
     "is not followed by its rule"),
    ("filter lines", CTS, "".join("[DEBUG RSZ-resizer] %s added to hold buffer\n" % cell for cell in FILTERED), "",
     "printed no line of the hold buffer filter"),
    ("candidate outside the table", GRT, "sg13g2_dlygate4sd1_1 added", "sg13g2_dlygate4sd9_1 added",
     "hold candidate sg13g2_dlygate4sd9_1 is missing from the buffer table"),
    ("choice outside the candidates", CTS, "sg13g2_dlygate4sd3_1 is the buffer chosen",
     "sg13g2_buf_1 is the buffer chosen", "the chosen hold buffer sg13g2_buf_1 is not among the hold candidates"),
    ("hold buffer line", GRT, "is the buffer chosen for hold fixing", "is chosen",
     "hold buffer report cannot be read"),
    ("no hold buffer", CTS, "sg13g2_dlygate4sd3_1 is the buffer chosen", "- is the buffer chosen",
     "report_buffers names no buffer for hold fixing"),
    ("slack value", CTS, "worst slack min 0.3429", "worst slack min 0.34.29",
     "worst hold slack is '0.34.29', not a number"),
    ("slack line", GRT, holdtrial.AFTER + "\nworst slack min 0.5572\n", holdtrial.AFTER + "\n",
     "not a worst hold slack"),
    ("repair command", CTS, "repair_timing -setup_margin", "repair_design -setup_margin",
     "0 repair_timing commands"),
    ("hold margin", CTS, "-hold_margin 0.5", "-hold_margin half",
     "hold margin is 'half', not a number"),
    ("repair outcome", GRT, CLEAN, "",
     "which is no outcome"),
    ("repair lines", CTS, FOUND, "",
     "which is no outcome"),
    ("hook twice", GRT, holdtrial.AFTER + "\n", holdtrial.AFTER + "\n" + holdtrial.AFTER + "\n",
     "2 times, not once"),
    ("final netlist", FINAL, "endmodule", "",
     "ends inside module etlay_block"),
]


@pytest.mark.parametrize("label, path, old, new, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_input_fails(tmp_path, capsys, label, path, old, new, message):
    folder = trial("other", tmp_path)
    edit(folder, path, old, new)
    code, out, err = run(folder, "etl_dly2_1", capsys)
    assert code == 1
    assert message in err
    assert out.rstrip().endswith("holdtrial: FAIL")
