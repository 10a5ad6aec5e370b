"""etl_hold_1 sizing study tests."""

import csv
import json
from dataclasses import asdict

import pytest

from etlay.cells import hold
from etlay.studies import hold as study
from etlay.studies import report

KIT = study.KIT_GATE
DRAWN = hold.SIZING["1"]


def sizing(length=0.72, nmos=0.3, pmos=0.3):
    return hold.Sizing(length=length, nmos_width=nmos, pmos_width=pmos)


# netlist of a sizing

def test_stages_chain_from_a_to_x():
    text = study.netlist_text(sizing(0.9, 0.3, 0.45), "case")
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 8
    chain = sorted({(words[2], words[1]) for words in devices})
    assert chain == [("A", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "X")]
    for words in devices:
        rail = "VSS" if words[5] == "sg13_lv_nmos" else "VDD"
        assert words[3] == rail and words[4] == rail
        assert words[-1] == "pre_layout=0"


def test_only_the_delay_stages_take_the_swept_sizes():
    text = study.netlist_text(sizing(0.9, 0.3, 0.45), "case")
    sizes = {(words[2], words[5]): (words[6], words[7]) for words in
             (line.split() for line in text.splitlines() if line.startswith("X"))}
    assert sizes[("n1", "sg13_lv_pmos")] == ("w=0.45u", "l=0.9u")
    assert sizes[("n2", "sg13_lv_nmos")] == ("w=0.3u", "l=0.9u")
    assert sizes[("A", "sg13_lv_nmos")] == ("w=0.3u", "l=0.13u")
    assert sizes[("n3", "sg13_lv_pmos")] == ("w=1.12u", "l=0.13u")


def test_every_net_carries_its_wiring_capacitance():
    text = study.netlist_text(DRAWN, "case")
    for net in hold.NETS:
        assert "Cw_%s %s VSS %gf" % (net, net, study.WIRING[net]) in text
    assert text.startswith(".subckt case A X VDD VSS\n") and text.endswith(".ends case\n")


def test_sweep_holds_the_drawn_sizing_once():
    found = study.sizings()
    assert found.count(DRAWN) == 1
    assert len(found) == len(set(found)) == 21
    assert {(item.input_nmos, item.output_nmos, item.output_pmos) for item in found} == {(0.3, 0.74, 1.12)}


# extracted netlist

EXTRACTED = """* case, extracted
.subckt etl_hold_1 A X VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
Cw0 A n1 1e-16
Cw1 A VSS 2e-16
.ends etl_hold_1
"""


def test_wiring_sums_each_capacitor_on_both_of_its_nets(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(EXTRACTED)
    devices, wiring = study.extracted_parts(path)
    assert devices == [("nmos", 0.3, 0.13)]
    assert wiring["A"] == pytest.approx(0.3)
    assert wiring["n1"] == pytest.approx(0.1)
    assert wiring["X"] == 0


def test_an_unread_capacitor_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(EXTRACTED.replace("2e-16", "two"))
    with pytest.raises(study.CharacterizeError, match="not a capacitance"):
        study.extracted_parts(path)


def test_an_extracted_cell_of_another_sizing_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(EXTRACTED)
    with pytest.raises(study.CharacterizeError, match="not those of"):
        study.check_extracted(path, DRAWN)


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(study.CharacterizeError, match="does not exist"):
        study.extracted_parts(tmp_path / "none.spice")


# choice rule

def row(cell, corner, delay, area, chosen=None, source="schematic", fall=None):
    found = dict.fromkeys(study.FIELDS, "")
    if chosen is not None:
        found.update(asdict(chosen))
    found.update(cell=cell, source=source, corner=corner, area_um2=area, delay_rise_ns=delay,
                 delay_fall_ns=delay if fall is None else fall)
    return found


def kit(tt=0.35, ss=0.55, area=16.3296):
    return [row(KIT, "tt", tt, area, source="extracted"), row(KIT, "ss", ss, area, source="extracted")]


def test_choice_takes_the_best_worse_corner_ratio_in_either_order():
    # a is better at tt, b at its worse corner
    a, b = sizing(0.9), sizing(0.8)
    rows = kit() + [row("a", "tt", 0.60, 16.3296, a), row("a", "ss", 0.70, 16.3296, a),
                    row("b", "tt", 0.55, 16.3296, b), row("b", "ss", 0.85, 16.3296, b)]
    assert report.choose(rows).chosen == b
    assert report.choose(rows[::-1]).chosen == b


def test_choice_takes_the_lesser_of_rise_and_fall():
    a, b = sizing(0.9), sizing(0.8)
    rows = kit() + [row("a", "tt", 0.60, 16.3296, a, fall=0.40), row("a", "ss", 0.90, 16.3296, a),
                    row("b", "tt", 0.50, 16.3296, b), row("b", "ss", 0.90, 16.3296, b)]
    assert report.choose(rows).chosen == b


def test_a_sizing_one_site_larger_than_the_kit_gate_is_not_eligible():
    large, small = sizing(0.8), sizing(0.72)
    rows = kit() + [row("large", "tt", 0.68, 18.144, large), row("large", "ss", 1.00, 18.144, large),
                    row("small", "tt", 0.55, 16.3296, small), row("small", "ss", 0.90, 16.3296, small)]
    choice = report.choose(rows)
    assert choice.chosen == small and choice.eligible == [small]
    assert report.choose(rows[::-1]).chosen == small


def test_a_sizing_of_the_kit_gate_area_is_eligible():
    rows = kit() + [row("a", "tt", 0.55, 16.3296, sizing(0.72)), row("a", "ss", 0.90, 16.3296, sizing(0.72))]
    assert report.choose(rows).eligible == [sizing(0.72)]


def test_equal_ratios_go_to_the_smaller_area():
    large, small = sizing(0.72), sizing(0.5)
    rows = kit() + [row("large", "tt", 0.60, 16.0, large), row("large", "ss", 0.90, 16.0, large),
                    row("small", "tt", 0.30, 8.0, small), row("small", "ss", 0.45, 8.0, small)]
    assert report.choose(rows).chosen == small
    assert report.choose(rows[::-1]).chosen == small


def test_no_sizing_within_the_area_fails():
    rows = kit() + [row("a", "tt", 0.55, 18.144, sizing(0.8)), row("a", "ss", 0.90, 18.144, sizing(0.8))]
    with pytest.raises(report.ReportError, match="chooses none"):
        report.choose(rows)


def test_a_sizing_over_the_delay_bound_at_one_corner_is_not_eligible():
    long, short = sizing(1.2), sizing(0.72)
    rows = kit() + [row("long", "tt", 0.69, 16.3296, long), row("long", "ss", 1.20, 16.3296, long),
                    row("short", "tt", 0.50, 16.3296, short), row("short", "ss", 0.80, 16.3296, short)]
    choice = report.choose(rows)
    assert choice.chosen == short and choice.eligible == [short]


def test_no_sizing_within_the_bound_fails():
    rows = kit() + [row("a", "tt", 0.71, 16.3296, sizing(1.2)), row("a", "ss", 1.20, 16.3296, sizing(1.2))]
    with pytest.raises(report.ReportError, match="chooses none"):
        report.choose(rows)


def test_a_sizing_missing_a_corner_fails():
    rows = kit() + [row("a", "tt", 0.5, 16.3296, sizing())]
    with pytest.raises(report.ReportError, match="no row at ss"):
        report.choose(rows)


def test_a_table_without_the_kit_gate_fails():
    rows = [row("a", "tt", 0.5, 16.3296, sizing()), row("a", "ss", 0.8, 16.3296, sizing())]
    with pytest.raises(report.ReportError, match="0 extracted rows"):
        report.choose(rows)


# results file and page

def table():
    rows = []
    for corner, scale in (("tt", 1.0), ("ss", 1.6)):
        for cell, chosen, delay in (("hold_s0", DRAWN, 0.50), ("hold_s1", sizing(0.6), 0.62),
                                    (study.EXTRACTED, DRAWN, 0.52)):
            area = hold.area(chosen)
            rows.append(row(cell, corner, delay * scale, area, chosen,
                            "extracted" if cell == study.EXTRACTED else "schematic"))
        rows.append(row(KIT, corner, 0.35 * scale, 16.3296, source="extracted"))
        rows.append(row(KIT, corner, 0.34 * scale, 16.3296, source="liberty"))
    for item in rows:
        item.update(input_ff=1.6, load_ff=1.6, slew_rise_ns=0.08, slew_fall_ns=0.1, runs=20,
                    toggle_mhz="" if item["source"] == "liberty" else 900.0)
    return rows


def write(folder, rows, cost=True):
    path = folder / "results.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=study.FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    if cost:
        (folder / "cost.json").write_text(json.dumps({"runs": 100, "seconds": 60.0, "workers": 6,
                                                      "corners": ["ss", "tt"]}))
    return path


def test_report_writes_the_page_and_names_a_choice_off_the_drawn_sizing(tmp_path):
    print("test: writing the hold study page into %s" % tmp_path)
    path = write(tmp_path, table())
    choice = report.hold_report(path, "a test table", tmp_path / "study_hold")
    assert choice.chosen == sizing(0.6)
    text = (tmp_path / "study_hold.rst").read_text()
    assert text.startswith(".. Generated by `python -m etlay.studies.report --study hold")
    assert "Every figure on this page is from one run: a test table." in text
    assert "The chosen sizing is not the drawn one." in text
    assert "100 ngspice runs" in text
    for corner in ("tt", "ss"):
        assert "<desc>Generated by" in (tmp_path / ("study_hold_%s.svg" % corner)).read_text()


def test_read_of_a_missing_results_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="do not exist"):
        report.read_hold(tmp_path / "results.csv")


def test_read_of_a_garbled_figure_fails(tmp_path):
    rows = table()
    rows[0]["delay_fall_ns"] = "slow"
    with pytest.raises(report.ReportError, match="line 2 cannot be read"):
        report.read_hold(write(tmp_path, rows))


def test_read_of_a_missing_toggle_rate_fails(tmp_path):
    rows = table()
    rows[1]["toggle_mhz"] = ""
    with pytest.raises(report.ReportError, match="line 3 cannot be read"):
        report.read_hold(write(tmp_path, rows))


def test_read_of_a_short_line_fails(tmp_path):
    path = write(tmp_path, table())
    path.write_text(path.read_text() + "hold_s9,schematic,tt\n")
    with pytest.raises(report.ReportError, match="cannot be read"):
        report.read_hold(path)


def test_read_without_a_column_fails(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("cell,corner\nhold_s0,tt\n")
    with pytest.raises(report.ReportError, match="lack the columns"):
        report.read_hold(path)


def test_read_of_an_empty_file_fails(tmp_path):
    path = write(tmp_path, table())
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(report.ReportError, match="no rows"):
        report.read_hold(path)


def test_report_without_the_run_cost_fails(tmp_path):
    path = write(tmp_path, table(), cost=False)
    with pytest.raises(report.ReportError, match="cost"):
        report.hold_report(path, "a test table", tmp_path / "study_hold")
