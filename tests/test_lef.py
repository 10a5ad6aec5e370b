"""LEF abstract tests."""

import gdstk
import klayout.db as db
import pytest

from etlay import cells, lef, netlist
from etlay.lef import LefError

DBU = 0.001

L_SHAPE = [(0, 0), (3, 0), (3, 1), (1, 1), (1, 4), (0, 4)]
U_SHAPE = [(0, 0), (5, 0), (5, 3), (4, 3), (4, 1), (1, 1), (1, 2), (0, 2)]


def region(rectangles):
    result = db.Region()
    for x0, y0, x1, y1 in rectangles:
        result.insert(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))
    return result


def polygon_region(polygons):
    result = db.Region()
    for polygon in polygons:
        points = [db.Point(round(x / DBU), round(y / DBU)) for x, y in polygon.points]
        result.insert(db.Polygon(points))
    return result


def read_lef(text):
    """Size, site, pins and obstructions of a one-macro LEF, by layer."""
    macro = {"pins": {}, "obstructions": {}}
    section = rectangles = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "SITE":
            macro["site"] = words[1]
        elif words[0] == "PIN":
            section = macro["pins"].setdefault(words[1], {})
        elif words[0] == "OBS":
            section = macro["obstructions"]
        elif words[0] == "LAYER":
            rectangles = section.setdefault(words[1], [])
        elif words[0] == "RECT":
            rectangles.append(tuple(float(word) for word in words[1:5]))
    return macro


def overlap(first, second):
    return (min(first[2], second[2]) > max(first[0], second[0])
            and min(first[3], second[3]) > max(first[1], second[1]))


@pytest.fixture
def ports(cdl, cell_name):
    return netlist.subckt(cdl, cell_name)


@pytest.fixture
def macro(cell_gds, cdl, tmp_path):
    output = tmp_path / "cell.lef"
    assert lef.main([str(cell_gds), str(cdl), "-o", str(output)]) == 0
    return read_lef(output.read_text())


def without_label(cell, text):
    for label in [label for label in cell.labels if label.text == text]:
        cell.remove(label)
    return cell


def without_command(text):
    return [line for line in text.splitlines() if not line.startswith("# Command:")]


# rectangle split

@pytest.mark.parametrize("points", [L_SHAPE, U_SHAPE], ids=["L", "U"])
def test_rectangles_cover_polygon(points):
    pieces = lef.rectangles(points)
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in pieces)
    assert area == pytest.approx(gdstk.Polygon(points).area())
    assert (region(pieces) ^ polygon_region([gdstk.Polygon(points)])).is_empty()


@pytest.mark.parametrize("points", [L_SHAPE, U_SHAPE], ids=["L", "U"])
def test_rectangles_do_not_overlap(points):
    pieces = lef.rectangles(points)
    pairs = [(a, b) for index, a in enumerate(pieces) for b in pieces[index + 1:] if overlap(a, b)]
    assert not pairs


def test_rectangles_reject_slanted_edge():
    with pytest.raises(LefError, match="not rectilinear"):
        lef.rectangles([(0, 0), (2, 0), (2, 1), (1, 2), (0, 2)])


# abstract of the built cell

def test_size_is_boundary(macro, cell, boundary_box):
    (x0, y0), (x1, y1) = boundary_box(cell)
    assert macro["size"] == (pytest.approx(x1 - x0), pytest.approx(y1 - y0))


def test_site_is_core_site(macro):
    assert macro["site"] == "CoreSite"


def test_pin_for_every_port(macro, ports):
    assert list(macro["pins"]) == ports[0]


def test_pins_only_on_metal1(macro):
    layers = {name: sorted(shapes) for name, shapes in macro["pins"].items()}
    assert all(names == ["Metal1"] for names in layers.values()), layers


def test_unlabelled_metal1_is_obstruction(macro, cell, layers):
    metal1 = gdstk.boolean([polygon for polygon in cell.polygons
                            if (polygon.layer, polygon.datatype) == layers["metal1"]], [], "or")
    points = [label.origin for label in cell.labels]
    unlabelled = [polygon for polygon in metal1 if not polygon.contain_any(*points)]
    assert unlabelled, "the cell has no unlabelled Metal1 (n1)"
    assert sorted(macro["obstructions"]) == OBSTRUCTION_LAYERS.get(cell.name, ["Metal1"])
    assert (region(macro["obstructions"]["Metal1"]) ^ polygon_region(unlabelled)).is_empty()
    if "Metal2" in macro["obstructions"]:
        metal2 = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers["metal2"]]
        assert (region(macro["obstructions"]["Metal2"]) ^ polygon_region(metal2)).is_empty()


def test_pin_reached_through_metal2_and_poly_counts_every_gate_once(root):
    """S0 of etl_pdly2_1 drives two select inverters (0.15 and 0.22 um) and a pass gate of each first-level
    mux (0.30 and 0.30 um), all 0.13 um long, some over Metal2 or a gate's poly only."""
    drawn = cells.build("etl_pdly2_1")
    ports = netlist.subckt(root / "cells" / "etl_pdly2_1" / "etl_pdly2_1.cdl", "etl_pdly2_1")[0]
    pins = lef.abstract(drawn, ports)[3]
    assert pins["S0"] == (pytest.approx(2 * (0.15 + 0.22) * 0.13 + 2 * (0.30 + 0.30) * 0.13, abs=1e-4), 0.0)
    assert pins["S1"] == (pytest.approx((0.15 + 0.22) * 0.13 + (0.30 + 0.30) * 0.13, abs=1e-4), 0.0)


# faulty layouts

def test_partial_site_width_fails(cell, boundary_box, layers, ports, write_gds, tmp_path,
                                  cell_name):
    (_, y0), (_, y1) = boundary_box(cell)
    cell.remove(*[polygon for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == layers["boundary"]])
    number, datatype = layers["boundary"]
    cell.add(gdstk.rectangle((0, y0), (1.90, y1), layer=number, datatype=datatype))
    path = write_gds(cell, tmp_path / "narrow.gds")
    with pytest.raises(LefError, match="1.900 um wide, which is not a whole number"):
        lef.write(lef.read_cell(path, cell_name), *ports, "test")


def test_port_without_label_fails(cell, ports):
    with pytest.raises(LefError, match="port X of"):
        lef.write(without_label(cell, "X"), *ports, "test")


def test_label_off_metal1_fails(cell, ports, boundary_box, layers):
    # Place the label right of the boundary, where no Metal1 is drawn.
    (_, _), (x1, y1) = boundary_box(cell)
    number, texttype = layers["metal1_text"]
    without_label(cell, "A").add(gdstk.Label("A", (x1 + 1, y1 / 2), layer=number,
                                             texttype=texttype))
    with pytest.raises(LefError, match="label A at .* is on no Metal1 shape"):
        lef.write(cell, *ports, "test")


def test_missing_gds_fails(cdl, cell_name, tmp_path, capsys):
    gds = tmp_path / (cell_name + ".gds")
    output = tmp_path / "cell.lef"
    assert lef.main([str(gds), str(cdl), "-o", str(output)]) == 1
    assert "lef: error: layout %s does not exist" % gds in capsys.readouterr().err
    assert not output.exists()


# committed view

def test_committed_lef_is_current(root, cell_gds, cdl, cell_name, tmp_path):
    output = tmp_path / "fresh.lef"
    assert lef.main([str(cell_gds), str(cdl), "-o", str(output)]) == 0
    committed = root / "cells" / cell_name / (cell_name + ".lef")
    assert without_command(committed.read_text()) == without_command(output.read_text())


# layers of the obstructions, where a cell routes on Metal2 as well
OBSTRUCTION_LAYERS = {"etl_pdly2_1": ["Metal1", "Metal2"]}

# gate area on A by hand, um2: the devices of A's stage, width times length, from each CDL
GATE_AREA = {
    "etl_dly2_1": 2 * 0.35 * 0.13 + 2 * 0.50 * 0.13,
    "etl_hold_1": 0.30 * 0.13 + 0.30 * 0.13,
    "etl_dlyt2_1": 2 * 0.35 * 0.13 + 2 * 0.50 * 0.13,
    "etl_pdly2_1": 0.15 * 0.13 + 0.22 * 0.13,
}
# the A pin bar of each drawing, as its lower left and upper right corners
A_BAR = {
    "etl_dly2_1": [(0.52, 1.7), (1.225, 1.99)],
    "etl_hold_1": [(0.52, 1.775), (1.225, 2.065)],
    "etl_dlyt2_1": [(0.52, 1.7), (1.225, 1.99)],
    "etl_pdly2_1": [(0.135, 1.555), (0.84, 1.845)],
}
# diffusion on X beyond the output stage by hand, um2, the 0.07 um of test strip left of the MT_X gate
X_EXTRA_DIFFUSION = {
    "etl_dlyt2_1": 0.07 * 0.15,
}
# every cell of the test-mode family, whatever pins it is drawn with
TEST_MODE_CELLS = sorted(name for name, (family, _) in cells.CELLS.items() if family == "dlyt")
# antenna areas of the test pins by hand, um2, the two 0.15 by 0.50 um gates on T and the 0.30 um square
# pad on D with 0.07 um of strip each side
TEST_PINS = {
    "etl_dlyt2_1": {"T": (2 * 0.15 * 0.50, 0.0), "D": (0.0, 0.30 * 0.30 + 2 * 0.07 * 0.15)},
}


def test_antenna_areas_match_hand_calculation(cell, cell_name, ports):
    """X reaches two drains 0.34 um long in every cell, beside the output stage's 0.74 and 1.12 um."""
    pins = lef.abstract(cell, ports[0])[3]
    assert pins["A"] == (pytest.approx(GATE_AREA[cell_name], abs=1e-4), 0.0)
    assert pins["X"][0] == 0.0
    assert pins["X"][1] == pytest.approx(0.34 * 0.74 + 0.34 * 1.12 + X_EXTRA_DIFFUSION.get(cell_name, 0.0),
                                         abs=1e-4)


def test_library_holds_test_mode_cells():
    assert TEST_MODE_CELLS, "the library has no cell of the dlyt family, so the test pins go untested"


@pytest.mark.parametrize("test_cell", TEST_MODE_CELLS)
def test_t_and_d_areas_match_hand_calculation(test_cell, root):
    drawn = cells.build(test_cell)
    ports = netlist.subckt(root / "cells" / test_cell / (test_cell + ".cdl"), test_cell)[0]
    assert sorted(TEST_PINS[test_cell]) == ["D", "T"], "%s has no hand areas of T and D" % test_cell
    pins = lef.abstract(drawn, ports)[3]
    for port, (gate_area, diffusion_area) in TEST_PINS[test_cell].items():
        print("test_lef: antenna areas of %s on %s" % (port, test_cell))
        assert port in pins, "%s has lost its pin %s" % (test_cell, port)
        assert pins[port] == (pytest.approx(gate_area, abs=1e-4), pytest.approx(diffusion_area, abs=1e-4))


@pytest.mark.parametrize("port", ["T", "D"])
@pytest.mark.parametrize("test_cell", TEST_MODE_CELLS)
def test_test_mode_cell_without_its_test_pin_fails(test_cell, port, root):
    print("test_lef: removing the label of %s from %s" % (port, test_cell))
    drawn = without_label(cells.build(test_cell), port)
    ports = netlist.subckt(root / "cells" / test_cell / (test_cell + ".cdl"), test_cell)[0]
    with pytest.raises(LefError, match="port %s of %s has no labelled pin shape" % (port, test_cell)):
        lef.abstract(drawn, ports)


def test_output_diffusion_area_equals_kit_inverter(cell, cell_name, ports):
    """The output stage is sized as sg13g2_inv_1, whose LEF gives Y an ANTENNADIFFAREA of 0.6324."""
    output_stage = lef.abstract(cell, ports[0])[3]["X"][1] - X_EXTRA_DIFFUSION.get(cell_name, 0.0)
    assert output_stage == pytest.approx(0.6324, abs=1e-4)


def without_pin_shape(cell, box, pin_layer):
    """Drop the Metal1 pin-purpose shape whose bounding box is box."""
    pins = [p for p in cell.polygons if (p.layer, p.datatype) == pin_layer
            and [tuple(round(v, 3) for v in corner) for corner in p.bounding_box()] == box]
    assert len(pins) == 1, "no single pin shape at %s" % (box,)
    cell.remove(pins[0])
    return cell


def test_port_without_pin_shape_fails(cell, cell_name, ports, layers):
    print("test_lef: removing the Metal1 pin shape of A")
    with pytest.raises(LefError, match="port A of %s has no Metal1 pin shape" % cell_name):
        lef.write(without_pin_shape(cell, A_BAR[cell_name], layers["metal1_pin"]), *ports, "test")


def test_pin_cut_short_of_the_tracks_fails(cell, cell_name, ports, layers):
    print("test_lef: cutting the A bar back to 0.38 um")
    (x0, y0), (x1, y1) = A_BAR[cell_name]
    cut = gdstk.rectangle((x0 + 0.38, y0 - 0.1), (x1 + 0.075, y1 + 0.11))
    for key in (layers["metal1"], layers["metal1_pin"]):
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == key]
        cell.remove(*shapes)
        cell.add(*gdstk.boolean(shapes, [cut], "not", layer=key[0], datatype=key[1]))
    with pytest.raises(LefError, match=r"pin A of %s: no Metal2 track lands a Via1 with tracks at 0.000 um N.*\(130 of 168 placements\)"
                       % cell_name):
        lef.write(cell, *ports, "test")


def test_pin_shape_off_drawn_metal_fails(cell, ports, boundary_box, layers):
    (_, _), (x1, y1) = boundary_box(cell)
    number, datatype = layers["metal1_pin"]
    cell.add(gdstk.rectangle((x1 + 1, 1), (x1 + 1.2, 1.3), layer=number, datatype=datatype))
    with pytest.raises(LefError, match="pin shape at .* is not on drawn Metal1"):
        lef.write(cell, *ports, "test")


def test_pin_shape_without_label_fails(cell, ports, boundary_box, layers):
    (_, _), (x1, y1) = boundary_box(cell)
    for key in ("metal1", "metal1_pin"):
        number, datatype = layers[key]
        cell.add(gdstk.rectangle((x1 + 1, 1), (x1 + 1.2, 1.3), layer=number, datatype=datatype))
    with pytest.raises(LefError, match="pin shape at .* carries no label"):
        lef.write(cell, *ports, "test")


def test_metal2_over_a_pin_bar_fails(root, layers):
    """A Metal2 line 0.20 um above S0's bar leaves no room for the Metal2 pad of a Via1 landed on it."""
    drawn = cells.build("etl_pdly2_1")
    ports = netlist.subckt(root / "cells" / "etl_pdly2_1" / "etl_pdly2_1.cdl", "etl_pdly2_1")[0]
    bars = [polygon.bounding_box() for polygon in drawn.polygons
            if (polygon.layer, polygon.datatype) == layers["metal1_pin"]]
    pin = [label.origin for label in drawn.labels if label.text == "S0"][0]
    (x0, y0), (x1, y1) = [box for box in bars if box[0][0] <= pin[0] <= box[1][0] and box[0][1] <= pin[1] <= box[1][1]][0]
    middle = (y0 + y1) / 2
    print("test_lef: a Metal2 line across the S0 bar of etl_pdly2_1 at y %.3f um" % (middle + 0.40))
    drawn.add(gdstk.rectangle((x0, middle + 0.30), (x1, middle + 0.50), layer=layers["metal2"][0],
                              datatype=layers["metal2"][1]))
    with pytest.raises(LefError, match="pin S0 of etl_pdly2_1: Metal2 of the cell comes within 0.21 um"):
        lef.abstract(drawn, ports)


def test_metal2_just_clear_of_a_pin_bar_passes(root, layers):
    """The same line 0.21 um clear of the Via1 pad, whose Metal2 reaches 0.10 um above the bar's middle."""
    drawn = cells.build("etl_pdly2_1")
    ports = netlist.subckt(root / "cells" / "etl_pdly2_1" / "etl_pdly2_1.cdl", "etl_pdly2_1")[0]
    pin = [label.origin for label in drawn.labels if label.text == "S0"][0]
    bars = [polygon.bounding_box() for polygon in drawn.polygons
            if (polygon.layer, polygon.datatype) == layers["metal1_pin"]]
    (x0, y0), (x1, y1) = [box for box in bars if box[0][0] <= pin[0] <= box[1][0] and box[0][1] <= pin[1] <= box[1][1]][0]
    middle = (y0 + y1) / 2
    drawn.add(gdstk.rectangle((x0, middle + 0.31), (x1, middle + 0.51), layer=layers["metal2"][0],
                              datatype=layers["metal2"][1]))
    assert "S0" in lef.abstract(drawn, ports)[2]
