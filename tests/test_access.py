"""Pin access tests."""

from pathlib import Path

import pytest

from etlay import access
from etlay.access import AccessError

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 1.92
PLACEMENTS = 168


def bar(x0, x1, y0=2.0, height=0.29):
    return [(x0, y0, x1, y0 + height)]


def test_every_track_offset_in_both_orientations():
    places = access.placements(WIDTH)
    assert len(places) == PLACEMENTS
    assert [(offset, way) for offset, way, _ in places[:4]] == [(0, "N"), (0, "FN"), (5, "N"), (5, "FN")]
    for _, _, tracks in places:
        assert all(0 <= x <= 1920 for x in tracks)
        assert all(b - a == 420 for a, b in zip(tracks, tracks[1:]))
    assert dict(((s, w), t) for s, w, t in places)[(120, "FN")] == [120, 540, 960, 1380, 1800]


def test_bar_just_wide_enough_is_reached_everywhere():
    assert access.missed(bar(1.045, 1.75), WIDTH) == []


def test_bar_one_grid_step_too_narrow_on_the_left_is_missed():
    assert len(access.missed(bar(1.05, 1.75), WIDTH)) == 2


def test_bar_one_grid_step_too_narrow_on_the_right_is_missed():
    assert len(access.missed(bar(1.045, 1.745), WIDTH)) == 2


def test_bar_one_grid_step_too_low_is_missed_everywhere():
    assert len(access.missed(bar(1.045, 1.75, height=0.285), WIDTH)) == PLACEMENTS


def test_column_as_wide_as_a_via_pad_is_missed_everywhere():
    assert len(access.missed([(1.54, 0.55, 1.75, 3.21)], WIDTH)) == PLACEMENTS


def test_pad_that_lands_one_track_is_reached_once_each_way():
    pad = [(0.095, 2.0, 0.385, 2.29)]
    reached = [(offset, way) for offset, way, _ in access.placements(WIDTH)
               if (offset, way) not in access.missed(pad, WIDTH)]
    assert reached == [(0, "FN"), (240, "N")]


def test_bar_split_along_x_counts_as_one():
    pieces = [(1.045, 2.0, 1.4, 2.29), (1.4, 2.0, 1.75, 2.29)]
    assert access.missed(pieces, WIDTH) == []


def test_bar_split_along_y_counts_as_one():
    pieces = [(1.045, 2.0, 1.75, 2.1), (1.045, 2.1, 1.75, 2.29)]
    assert access.missed(pieces, WIDTH) == []


def test_bars_apart_count_together():
    """Two bars each too narrow, whose via centres together cover a track pitch."""
    low, high = bar(0.2, 0.7), bar(0.835, 1.325, y0=3.0)
    assert access.missed(low, WIDTH)
    assert access.missed(high, WIDTH)
    assert access.missed(low + high, WIDTH) == []


def test_pin_with_no_rectangle_fails():
    with pytest.raises(AccessError, match="no rectangle"):
        access.missed([], WIDTH)


def test_rectangle_with_no_area_fails():
    with pytest.raises(AccessError, match="no area"):
        access.missed([(1.75, 2.0, 1.045, 2.29)], WIDTH)


def test_committed_lef_is_reached_everywhere():
    assert access.check_lef(ROOT / "cells" / "etl_dly2_1" / "etl_dly2_1.lef") == []


def test_lef_with_narrow_pins_is_refused():
    faults = access.check_lef(ROOT / "tests" / "cases" / "narrow_pins.lef")
    assert [fault.split(":")[0] for fault in faults] == ["pin A", "pin X"]
    assert "(168 of 168 placements)" in faults[0]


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
