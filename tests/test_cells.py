"""Drawn cell tests."""

import pytest

from etlay import netlist

# CoreSite of the kit, um
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
# widest drawing of each cell, in sites: that of its nearest kit gate or less
MAX_SITES = {"etl_dly2_1": 4, "etl_hold_1": 9, "etl_dlyt2_1": 8, "etl_pdly2_1": 64}


def test_cell_width_is_whole_sites(cell, boundary_box):
    (x0, _), (x1, _) = boundary_box(cell)
    sites = (x1 - x0) / SITE_WIDTH
    assert abs(sites - round(sites)) < 1e-6, "width %.3f um is not whole sites" % (x1 - x0)
    assert 1 <= round(sites) <= MAX_SITES[cell.name]


def test_cell_height_is_row_height(cell, boundary_box):
    (_, y0), (_, y1) = boundary_box(cell)
    assert y1 - y0 == pytest.approx(ROW_HEIGHT, abs=1e-6)


def test_every_port_has_metal1_label(cell, cdl, cell_name, layers):
    ports, _ = netlist.subckt(cdl, cell_name)
    labelled = {label.text for label in cell.labels
                if (label.layer, label.texttype) == layers["metal1_text"]}
    missing = [port for port in ports if port not in labelled]
    assert not missing, "no Metal1 label for %s" % ", ".join(missing)
