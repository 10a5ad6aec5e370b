"""Delay family tests."""

import pytest

from etlay import netlist
from etlay.cells import dly

# CoreSite of the kit, um
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
MAX_SITES = 4


def test_parse_accepts_built_pair():
    assert dly.parse("2", "1") == ("2", "1")


def test_parse_rejects_garbled_stages():
    with pytest.raises(ValueError, match="stages"):
        dly.parse("two", "1")


def test_parse_rejects_zero_drive():
    with pytest.raises(ValueError, match="drive"):
        dly.parse("2", "0")


def test_parse_rejects_pair_not_drawn():
    with pytest.raises(ValueError, match="not drawn yet"):
        dly.parse("4", "1")


def test_cell_width_is_whole_sites(cell, boundary_box):
    (x0, _), (x1, _) = boundary_box(cell)
    sites = (x1 - x0) / SITE_WIDTH
    assert abs(sites - round(sites)) < 1e-6, "width %.3f um is not whole sites" % (x1 - x0)
    assert 1 <= round(sites) <= MAX_SITES


def test_cell_height_is_row_height(cell, boundary_box):
    (_, y0), (_, y1) = boundary_box(cell)
    assert y1 - y0 == pytest.approx(ROW_HEIGHT, abs=1e-6)


def test_every_port_has_metal1_label(cell, cdl, cell_name, layers):
    ports, _ = netlist.subckt(cdl, cell_name)
    labelled = {label.text for label in cell.labels
                if (label.layer, label.texttype) == layers["metal1_text"]}
    missing = [port for port in ports if port not in labelled]
    assert not missing, "no Metal1 label for %s" % ", ".join(missing)
