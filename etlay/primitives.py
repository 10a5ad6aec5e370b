"""Layout primitives."""

import math
import xml.etree.ElementTree as ElementTree
from functools import lru_cache

import gdstk

from etlay import rules, template

LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"


class LayoutError(Exception):
    pass


@lru_cache(maxsize=None)
def layer_table(kit=rules.KIT):
    """Read NAME.PURPOSE to (layer, datatype) from the kit's layer properties."""
    path = rules.kit_root(kit) / LAYER_TABLE
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].strip().split("/")
        table[name.strip()] = (int(number), int(datatype))
    return table


def layer(name, purpose="drawing"):
    key = "%s.%s" % (name, purpose)
    try:
        return layer_table()[key]
    except KeyError:
        raise LayoutError("layer %s is not in the kit's layer table" % key)


def snap(value):
    """Round a coordinate to the layout grid."""
    return round(round(value / rules.grid) * rules.grid, 6)


def snap_up(value):
    return round(math.ceil(value / rules.grid - 1e-6) * rules.grid, 6)


def box(name, x0, y0, x1, y1, purpose="drawing"):
    number, datatype = layer(name, purpose)
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                           layer=number, datatype=datatype)


# device stack

def stack_columns(x0, items):
    """Place the columns of one diffusion strip from its left Activ edge.

    items is a sequence of ("contact", gap) and ("gate", length) that starts
    and ends with a contact column.  An end column gives the x range of its
    contact, an inner one the gap between its gates (at least the contacted
    pitch, or gap), and a gate its own range.  Returns those and the Activ
    range.
    """
    if len(items) < 3 or items[0][0] != "contact" or items[-1][0] != "contact":
        raise LayoutError("a diffusion strip starts and ends with a contact column")
    places = []
    x = x0
    for index, (kind, size) in enumerate(items):
        if kind == "gate":
            if items[index - 1][0] == "gate":
                x += rules.Gat_b
            places.append((x, x + size))
            x += size
        elif kind != "contact":
            raise LayoutError("unknown column kind %r" % kind)
        elif items[index - 1][0] == "contact" and index > 0:
            raise LayoutError("two contact columns in a row")
        elif index == 0:
            places.append((x + rules.Cnt_c, x + rules.Cnt_c + rules.Cnt_a))
            x += rules.Cnt_c + rules.Cnt_a + rules.Cnt_f
        elif index == len(items) - 1:
            x += rules.Cnt_f
            places.append((x, x + rules.Cnt_a))
            x += rules.Cnt_a + rules.Cnt_c
        else:
            gap = max(size, 2 * rules.Cnt_f + rules.Cnt_a)
            places.append((x, x + gap))
            x += gap
    return [(snap(a), snap(b)) for a, b in places], (snap(x0), snap(x))


def contact_row(x0, y0, y1):
    """Fill a column of contacts of x0 inside the Activ span y0 to y1.

    Returns the contacts and the Metal1 strip over them, with its end caps.
    """
    room = y1 - y0 - 2 * rules.Cnt_c
    count = int((room + rules.Cnt_b) / (rules.Cnt_a + rules.Cnt_b) + 1e-6)
    if count < 1:
        raise LayoutError("Activ from %.3f to %.3f holds no contact" % (y0, y1))
    span = count * rules.Cnt_a + (count - 1) * rules.Cnt_b
    bottom = snap(y0 + (y1 - y0 - span) / 2)
    contacts = []
    for index in range(count):
        y = bottom + index * (rules.Cnt_a + rules.Cnt_b)
        contacts.append(box("Cont", x0, y, x0 + rules.Cnt_a, y + rules.Cnt_a))
    strip = (x0, bottom - rules.M1_c1, x0 + rules.Cnt_a, bottom + span + rules.M1_c1)
    return contacts, strip


def poly_contact(x0, y0):
    """A contact of lower left x0, y0 on GatPoly, with its pad."""
    contact = box("Cont", x0, y0, x0 + rules.Cnt_a, y0 + rules.Cnt_a)
    pad = box("GatPoly", x0 - rules.Cnt_d, y0 - rules.Cnt_d,
              x0 + rules.Cnt_a + rules.Cnt_d, y0 + rules.Cnt_a + rules.Cnt_d)
    return [contact, pad]


def gate(x0, length, y0, y1):
    return box("GatPoly", x0, y0, x0 + length, y1)


# row

def rails(width):
    return {
        "VSS": (0, template.VSS_RAIL[0], width, template.VSS_RAIL[1]),
        "VDD": (0, template.VDD_RAIL[0], width, template.VDD_RAIL[1]),
    }


def taps(width):
    """Substrate and well taps, implants and NWell along the full width."""
    shapes = [
        box("Activ", 0, template.SUBSTRATE_TAP[0], width, template.SUBSTRATE_TAP[1]),
        box("pSD", -template.PSD_OVERHANG, template.SUBSTRATE_TAP_PSD[0],
            width + template.PSD_OVERHANG, template.SUBSTRATE_TAP_PSD[1]),
        box("Activ", 0, template.WELL_TAP[0], width, template.WELL_TAP[1]),
        box("pSD", -template.PSD_OVERHANG, template.PMOS_PSD[0],
            width + template.PSD_OVERHANG, template.PMOS_PSD[1]),
        box("NWell", -template.NWELL_OVERHANG, template.NWELL[0],
            width + template.NWELL_OVERHANG, template.NWELL[1]),
    ]
    sites = int(round(width / template.SITE_WIDTH))
    for site in range(sites):
        x = site * template.SITE_WIDTH + (template.SITE_WIDTH - rules.Cnt_a) / 2
        for low, high in (template.SUBSTRATE_TAP, template.WELL_TAP):
            y = (low + high - rules.Cnt_a) / 2
            shapes.append(box("Cont", x, y, x + rules.Cnt_a, y + rules.Cnt_a))
    return shapes


def boundary(width):
    return box("prBoundary", 0, 0, width, template.ROW_HEIGHT, "boundary")


def pin(net, x0, y0, x1, y1):
    """Metal1 pin shape and its label."""
    number, datatype = layer("Metal1", "text")
    label = gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                        layer=number, texttype=datatype)
    return [box("Metal1", x0, y0, x1, y1, "pin"), label]


def via1(cx, cy):
    """A Via1 of centre cx, cy with its Metal1 and Metal2 pads."""
    half = rules.V1_a / 2
    metal2_length = max(rules.V1_a + 2 * rules.Mn_c, rules.Mn_d / rules.Mn_a)
    return [
        box("Via1", cx - half, cy - half, cx + half, cy + half),
        box("Metal1", cx - half - rules.V1_c, cy - half - rules.V1_c1,
            cx + half + rules.V1_c, cy + half + rules.V1_c1),
        box("Metal2", cx - rules.Mn_a / 2, cy - metal2_length / 2,
            cx + rules.Mn_a / 2, cy + metal2_length / 2),
    ]


def drain_column(sheet, net, x0, x1, spans):
    """Contact rows of one drain in each Activ span, joined by a Metal1 strap; returns the strap."""
    strips = []
    for y0, y1 in spans:
        contacts, strip = contact_row(x0, y0, y1)
        sheet.add(contacts)
        strips.append(strip)
    column = (x0, min(s[1] for s in strips), x1, max(s[3] for s in strips))
    sheet.wire(net, *column)
    return column


def row(sheet, width):
    """Rails with their pins, taps and prBoundary of a cell of the given width."""
    for net, rail in rails(width).items():
        sheet.wire(net, *rail)
        sheet.add(pin(net, *rail))
    sheet.add(taps(width))
    sheet.add(boundary(width))


def sites_for(width):
    """Whole sites that hold a width."""
    return int(math.ceil(width / template.SITE_WIDTH - 1e-6))


class Sheet:
    """Shapes of one cell, with Metal1 kept by net and merged at the end."""

    def __init__(self):
        self.shapes = []
        self.metal = {}

    def add(self, *shapes):
        for shape in shapes:
            if isinstance(shape, (list, tuple)):
                self.add(*shape)
            else:
                self.shapes.append(shape)

    def wire(self, net, x0, y0, x1, y1):
        self.metal.setdefault(net, []).append(box("Metal1", x0, y0, x1, y1))

    def cell(self, name):
        """Merge each net's Metal1 and return the gdstk cell.

        Two nets whose Metal1 touches are a short, so that fails here.
        """
        cell = gdstk.Cell(name)
        merged = {}
        number, datatype = layer("Metal1")
        for net, pieces in self.metal.items():
            merged[net] = gdstk.boolean(pieces, [], "or", layer=number, datatype=datatype)
        nets = sorted(merged)
        for index, net in enumerate(nets):
            for other in nets[index + 1:]:
                if gdstk.boolean(merged[net], merged[other], "and"):
                    raise LayoutError("Metal1 of %s and %s overlap in %s" % (net, other, name))
                # round corners, because the kit's M1.b measures space as Euclidean distance
                grown = gdstk.offset(merged[net], rules.M1_b / 2 - 1e-4, join="round")
                if gdstk.boolean(grown, gdstk.offset(merged[other], rules.M1_b / 2 - 1e-4, join="round"), "and"):
                    raise LayoutError("Metal1 of %s and %s are closer than M1_b in %s"
                                      % (net, other, name))
            cell.add(*merged[net])
        for shape in self.shapes:
            if isinstance(shape, gdstk.Label):
                cell.add(shape)
        polygons = {}
        for shape in self.shapes:
            if isinstance(shape, gdstk.Polygon):
                polygons.setdefault((shape.layer, shape.datatype), []).append(shape)
        for (number, datatype), pieces in sorted(polygons.items()):
            cell.add(*gdstk.boolean(pieces, [], "or", layer=number, datatype=datatype))
        return cell
