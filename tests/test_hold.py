"""Hold family tests."""

import pytest

from etlay import primitives, template
from etlay.cells import hold


def test_parse_accepts_drive_one():
    assert hold.parse("1") == ("1",)
    assert hold.name(" 1 ") == "etl_hold_1"


def test_parse_rejects_garbled_drive():
    with pytest.raises(ValueError, match="hold: parameter drive='one'"):
        hold.parse("one")


def test_parse_rejects_drive_not_drawn():
    with pytest.raises(ValueError, match="not drawn yet"):
        hold.parse("2")


def test_footprint_marks_a_delay_cell():
    assert "DLY" in hold.liberty("1")["footprint"]
    assert hold.liberty("1")["function"] == "A"


def test_area_is_that_of_the_drawing():
    drawn = hold.build("1")
    boxes = [polygon.bounding_box() for polygon in drawn.polygons
             if (polygon.layer, polygon.datatype) == primitives.layer("prBoundary", "boundary")]
    (x0, y0), (x1, y1) = boxes[0]
    assert hold.area(hold.SIZING["1"]) == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-4)


def test_longer_delay_channel_never_shrinks_the_cell():
    areas = [hold.area(hold.Sizing(length, 0.3, 0.3)) for length in (0.5, 0.72, 0.8, 1.0, 1.5)]
    assert areas == sorted(areas)
    assert areas[0] >= 8 * template.SITE_WIDTH * template.ROW_HEIGHT


def test_channel_under_the_minimum_fails():
    with pytest.raises(primitives.LayoutError, match="shorter than Gat_a"):
        hold.area(hold.Sizing(0.12, 0.3, 0.3))


def test_delay_pmos_reaching_the_input_pad_fails():
    with pytest.raises(primitives.LayoutError, match="A pad reaches the pMOS row"):
        hold.build("1", hold.Sizing(0.72, 0.3, 1.2))
