"""Test nMOS width study tests."""

from pathlib import Path

import pytest

from etlay.benches import testmode
from etlay.studies import testmode as study

CASES = Path(__file__).resolve().parent / "cases"


def cell():
    return testmode.read_netlist(CASES / "dlyt_extracted.spice", "etl_dlyt2_1")


def sizes(line):
    return {key: float(value) for key, value in (word.split("=") for word in line.split() if "=" in word)
            if key in ("w", "ad", "as", "pd", "ps")}


def test_resized_test_nmos_scale_areas_and_perimeters():
    wider = study.resized(cell(), 0.3)
    first = sizes(wider.lines[wider.test_devices()[0].index])
    assert first["w"] == pytest.approx(0.3e-6)
    assert first["ad"] == pytest.approx(2 * 0.1005e-12)
    assert first["as"] == pytest.approx(2 * 55.5e-15)
    assert first["pd"] == pytest.approx(1.34e-6 + 0.3e-6)
    assert first["ps"] == pytest.approx(0.74e-6 + 0.3e-6)


def test_resize_leaves_the_delay_path_alone():
    before, after = cell(), study.resized(cell(), 0.5)
    for device in before.path_devices():
        assert after.lines[device.index] == before.lines[device.index]


def row(x_pct, verdict=""):
    return {"x_good_pct": x_pct, "verdict": verdict, "level_good_v": 1.08, "level_faulty_v": 0.01,
            "detect_ns": 1.0, "fight_ua": 10.0, "d_offset_pct": 5.0}


class Corner:
    def __init__(self, vdd):
        self.vdd = vdd


def timed_row(x_pct, detect_ns):
    return dict(row(x_pct), detect_ns=detect_ns)


def test_choice_takes_the_most_room_under_the_first_condition(monkeypatch):
    monkeypatch.setattr(study, "WIDTHS", (0.15, 0.2, 0.3))
    corners = {"tt": Corner(1.2), "ss": Corner(1.08)}
    rows = {(0.15, "tt"): row(5), (0.15, "ss"): row(4), (0.2, "tt"): row(3), (0.2, "ss"): row(2),
            (0.3, "tt"): row(12), (0.3, "ss"): row(1)}
    assert study.choose(rows, corners) == 0.2


def test_choice_weighs_the_second_condition_too(monkeypatch):
    # 0.15 um has more room under the first condition, but detects too close to the limit
    monkeypatch.setattr(study, "WIDTHS", (0.15, 0.2))
    corners = {"tt": Corner(1.2), "ss": Corner(1.08)}
    rows = {(0.15, "tt"): timed_row(2, 45.0), (0.15, "ss"): timed_row(2, 1.0),
            (0.2, "tt"): timed_row(4, 2.0), (0.2, "ss"): timed_row(4, 2.0)}
    assert study.choose(rows, corners) == 0.2


def test_equal_room_goes_to_the_narrower_width(monkeypatch):
    monkeypatch.setattr(study, "WIDTHS", (0.2, 0.15))
    corners = {"ss": Corner(1.08)}
    assert study.choose({(0.2, "ss"): row(3), (0.15, "ss"): row(3)}, corners) == 0.15


def test_detection_past_half_the_period_is_no_pass():
    assert study.meets(timed_row(2, testmode.DETECT_LIMIT_NS), 1.08)
    assert not study.meets(timed_row(2, testmode.DETECT_LIMIT_NS + 0.01), 1.08)


def test_width_past_the_first_condition_is_never_chosen(monkeypatch):
    monkeypatch.setattr(study, "WIDTHS", (0.15,))
    corners = {"tt": Corner(1.2), "ss": Corner(1.08)}
    with pytest.raises(testmode.CharacterizeError, match="no width meets both conditions"):
        study.choose({(0.15, "tt"): row(10.01), (0.15, "ss"): row(2)}, corners)


def test_failed_good_cell_is_not_a_pass():
    assert not study.meets(row(1, "the good capture level lies between"), 1.08)
