"""Pin access tests."""

from pathlib import Path

import pytest

from etlay import access
from etlay.access import AccessError

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 1.92
EVERY = [(site, way) for site in range(7) for way in ("N", "FN")]


def bar(x0, x1, y0=2.0, height=0.29):
    return [(x0, y0, x1, y0 + height)]


def test_one_period_of_sites_in_both_orientations():
    places = access.placements(WIDTH)
    assert [(site, way) for site, way, _ in places] == EVERY
    for _, _, tracks in places:
        assert all(0 <= x <= 1920 for x in tracks)
        assert all(b - a == 420 for a, b in zip(tracks, tracks[1:]))
    assert dict(((s, w), t) for s, w, t in places)[(0, "FN")] == [240, 660, 1080, 1500, 1920]


def test_bar_just_wide_enough_is_reached_everywhere():
    assert access.missed(bar(1.055, 1.705), WIDTH) == []


def test_bar_one_grid_step_too_narrow_on_the_left_is_missed():
    assert access.missed(bar(1.06, 1.705), WIDTH)


def test_bar_one_grid_step_too_narrow_on_the_right_is_missed():
    assert access.missed(bar(1.055, 1.70), WIDTH)


def test_bar_one_grid_step_too_low_is_missed_everywhere():
    assert access.missed(bar(1.055, 1.705, height=0.285), WIDTH) == EVERY


def test_column_as_wide_as_a_via_pad_is_missed_everywhere():
    assert access.missed([(1.54, 0.55, 1.75, 3.21)], WIDTH) == EVERY


def test_pad_that_lands_one_track_is_reached_at_two_placements():
    pad = [(0.095, 2.0, 0.385, 2.29)]
    reached = [place for place in EVERY if place not in access.missed(pad, WIDTH)]
    assert reached == [(0, "FN"), (3, "N")]


def test_bar_split_along_x_counts_as_one():
    pieces = [(1.055, 2.0, 1.4, 2.29), (1.4, 2.0, 1.705, 2.29)]
    assert access.missed(pieces, WIDTH) == []


def test_bar_split_along_y_counts_as_one():
    pieces = [(1.055, 2.0, 1.705, 2.1), (1.055, 2.1, 1.705, 2.29)]
    assert access.missed(pieces, WIDTH) == []


def test_pin_with_no_rectangle_fails():
    with pytest.raises(AccessError, match="no rectangle"):
        access.missed([], WIDTH)


def test_rectangle_with_no_area_fails():
    with pytest.raises(AccessError, match="no area"):
        access.missed([(1.75, 2.0, 1.055, 2.29)], WIDTH)


def test_committed_lef_is_reached_everywhere():
    assert access.check_lef(ROOT / "cells" / "etl_dly2_1" / "etl_dly2_1.lef") == []


def test_lef_with_narrow_pins_is_refused():
    faults = access.check_lef(ROOT / "tests" / "cases" / "narrow_pins.lef")
    assert [fault.split(":")[0] for fault in faults] == ["pin A", "pin X"]


def test_missing_lef_fails(tmp_path):
    with pytest.raises(AccessError, match="does not exist"):
        access.check_lef(tmp_path / "none.lef")


def test_garbled_rectangle_fails(tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_text((ROOT / "tests" / "cases" / "narrow_pins.lef").read_text().replace("RECT 0.565", "RECT zero", 1))
    with pytest.raises(AccessError, match="cannot be read"):
        access.check_lef(path)


def test_command_fails_on_narrow_pins(capsys):
    assert access.main([str(ROOT / "tests" / "cases" / "narrow_pins.lef")]) == 1
    assert "pin A" in capsys.readouterr().err
