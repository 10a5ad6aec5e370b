"""Layout primitive tests."""

import pytest

from etlay import primitives
from etlay.primitives import LayoutError

# Metal1 strip width, um
WIDTH = 0.16


def sheet_with_gap(gap):
    sheet = primitives.Sheet()
    sheet.wire("A", 0, 0, WIDTH, 1)
    sheet.wire("B", WIDTH + gap, 0, 2 * WIDTH + gap, 1)
    return sheet


# Metal1 of two nets

def test_overlapping_nets_fail():
    with pytest.raises(LayoutError, match="Metal1 of A and B overlap in short"):
        sheet_with_gap(-0.05).cell("short")


def test_nets_under_m1_b_fail():
    with pytest.raises(LayoutError, match="Metal1 of A and B are closer than M1_b in close"):
        sheet_with_gap(0.175).cell("close")


def test_nets_at_m1_b_pass():
    cell = sheet_with_gap(0.18).cell("spaced")
    assert len(cell.polygons) == 2


# contacts on Activ

def test_contact_row_too_short_fails():
    with pytest.raises(LayoutError, match="holds no contact"):
        primitives.contact_row(0, 0, 0.25)


@pytest.mark.parametrize("span, count", [(0.30, 1), (0.64, 2)])
def test_contact_row_count(span, count):
    contacts, _ = primitives.contact_row(0, 0, span)
    assert len(contacts) == count


# diffusion strip columns

@pytest.mark.parametrize("items", [
    [("gate", 0.13), ("contact", 0), ("gate", 0.13), ("contact", 0)],
    [("contact", 0), ("gate", 0.13), ("contact", 0), ("gate", 0.13)],
], ids=["no-start-contact", "no-end-contact"])
def test_strip_without_end_contact_fails(items):
    with pytest.raises(LayoutError, match="starts and ends with a contact column"):
        primitives.stack_columns(0, items)
