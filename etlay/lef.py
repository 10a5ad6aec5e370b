"""LEF abstracts from built GDS."""

import argparse
import sys
from pathlib import Path

import gdstk

from etlay import access, netlist, primitives, rules, template

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# Metal2 pad of a Via1 across a pin bar: half its length and half its width
VIA1_PAD = (rules.V1_a / 2 + rules.V1_c1, rules.Mn_a / 2)


class LefError(Exception):
    pass


def number(value, digits=3):
    text = "%.*f" % (digits, round(value, digits))
    return text.rstrip("0").rstrip(".") if "." in text else text


def rectangles(points):
    """Split a rectilinear polygon into rectangles, in horizontal slabs."""
    count = len(points)
    edges = []
    for index in range(count):
        (x0, y0), (x1, y1) = points[index], points[(index + 1) % count]
        if abs(x0 - x1) < 1e-9:
            edges.append((x0, min(y0, y1), max(y0, y1)))
        elif abs(y0 - y1) > 1e-9:
            raise LefError("polygon edge (%g, %g) to (%g, %g) is not rectilinear" % (x0, y0, x1, y1))
    heights = sorted({round(y, 6) for _, y in points})
    result = []
    running = {}
    for low, high in zip(heights, heights[1:]):
        middle = (low + high) / 2
        crossings = sorted(x for x, a, b in edges if a < middle < b)
        spans = {(round(a, 6), round(b, 6)) for a, b in zip(crossings[0::2], crossings[1::2])}
        for span in list(running):
            if span not in spans:
                result.append((span[0], running.pop(span), span[1], low))
        for span in spans:
            running.setdefault(span, low)
    for span, low in running.items():
        result.append((span[0], low, span[1], heights[-1]))
    return sorted(result, key=lambda r: (r[1], r[0]))


def read_cell(gds_path, name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError("layout %s does not exist" % path)
    library = gdstk.read_gds(str(path))
    for cell in library.top_level():
        if cell.name == name:
            return cell
    raise LefError("layout %s has no top cell %s" % (path, name))


def _area(polygons):
    return sum(polygon.area() for polygon in polygons)


def _touching(pieces, targets):
    """The pieces that overlap any of the targets."""
    return [piece for piece in pieces if gdstk.boolean([piece], targets, "and")]


def merged(cell, name, purpose="drawing"):
    """The cell's shapes on one layer, merged."""
    key = primitives.layer(name, purpose)
    return gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == key], [], "or")


def antenna(metals, active, poly, contacts):
    """Gate and diffusion area reached through Cont from some Metal1 shapes, each counted once."""
    reached = _touching(contacts, metals)
    diffusion = gdstk.boolean(active, poly, "not")
    gate_area = _area(gdstk.boolean(_touching(poly, reached), active, "and"))
    diffusion_area = _area(_touching(diffusion, reached))
    return round(gate_area, 4), round(diffusion_area, 4)


def joined(cell, shapes, metal1):
    """The Metal1 shapes that a port's shapes reach through Via1 and Metal2, or through a contact, a poly
    line and another contact, together with themselves."""
    hops = []
    for cut, layer in (("Via1", "Metal2"), ("Cont", "GatPoly")):
        hops.append((merged(cell, cut), merged(cell, layer)))
    reached = list(shapes)
    while True:
        more = []
        for cuts, layer in hops:
            upper = _touching(layer, _touching(cuts, reached))
            more += [polygon for polygon in _touching(metal1, _touching(cuts, upper))
                     if not any(polygon is known for known in reached + more)]
        if not more:
            return reached
        reached += more


def abstract(cell, ports):
    """Return the size, the pins and the obstructions of a flat cell."""
    boundary_layer = primitives.layer("prBoundary", "boundary")
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == boundary_layer]
    if len(boxes) != 1:
        raise LefError("%s needs exactly one prBoundary shape, it has %d" % (cell.name, len(boxes)))
    (x0, y0), (x1, y1) = boxes[0]
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise LefError("%s has its origin off the lower left of prBoundary" % cell.name)
    width, height = x1 - x0, y1 - y0
    sites = width / template.SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        raise LefError("%s is %.3f um wide, which is not a whole number of %s sites (%.2f um)"
                       % (cell.name, width, template.SITE, template.SITE_WIDTH))
    if abs(height - template.ROW_HEIGHT) > 1e-6:
        raise LefError("%s is %.3f um high, not the row height %.2f um" % (cell.name, height, template.ROW_HEIGHT))

    text = primitives.layer("Metal1", "text")
    metal1 = merged(cell, "Metal1")
    owner = {}
    for label in cell.labels:
        if (label.layer, label.texttype) != text:
            continue
        hits = [index for index, polygon in enumerate(metal1) if polygon.contain(label.origin)]
        if not hits:
            raise LefError("label %s at %s is on no Metal1 shape" % (label.text, tuple(label.origin)))
        for index in hits:
            if owner.setdefault(index, label.text) != label.text:
                raise LefError("Metal1 shape carries labels %s and %s" % (owner[index], label.text))
    pin_shapes = merged(cell, "Metal1", "pin")
    strays = gdstk.boolean(pin_shapes, metal1, "not")
    if strays:
        raise LefError("Metal1 pin shape at %s is not on drawn Metal1" % (tuple(strays[0].points[0]),))
    devices = (merged(cell, "Activ"), merged(cell, "GatPoly"), merged(cell, "Cont"))

    pins = {}
    antennas = {}
    for port in ports:
        shapes = [metal1[index] for index, net in owner.items() if net == port]
        if not shapes:
            raise LefError("port %s of %s has no labelled pin shape on Metal1" % (port, cell.name))
        if not _touching(pin_shapes, shapes):
            raise LefError("port %s of %s has no Metal1 pin shape" % (port, cell.name))
        pins[port] = [r for polygon in shapes for r in rectangles(polygon.points)]
        antennas[port] = antenna(joined(cell, shapes, metal1), *devices)
    for index, polygon in enumerate(metal1):
        if index not in owner and _touching(pin_shapes, [polygon]):
            raise LefError("Metal1 pin shape at %s carries no label" % (tuple(polygon.points[0]),))
    strangers = sorted(set(owner.values()) - set(ports))
    if strangers:
        raise LefError("%s has labels %s that are not ports" % (cell.name, ", ".join(strangers)))

    # refuse a signal pin that some placement leaves without a Metal2 track
    for port in ports:
        if port in SUPPLIES:
            continue
        reason = access.fault(pins[port], width)
        if reason:
            raise LefError("pin %s of %s: %s" % (port, cell.name, reason))

    # refuse Metal2 that leaves no room for the Metal2 pad of a Via1 landed on a pin bar
    metal2 = merged(cell, "Metal2")
    for port in ports:
        if port in SUPPLIES or not metal2:
            continue
        for bar in _touching(pin_shapes, [metal1[index] for index, net in owner.items() if net == port]):
            (x0, y0), (x1, y1) = bar.bounding_box()
            middle = (y0 + y1) / 2
            pad = gdstk.rectangle((x0 - VIA1_PAD[0], middle - VIA1_PAD[1]), (x1 + VIA1_PAD[0], middle + VIA1_PAD[1]))
            keep = gdstk.offset([pad], rules.Mn_b - 1e-4)
            if gdstk.boolean(keep, metal2, "and"):
                raise LefError("pin %s of %s: Metal2 of the cell comes within %.2f um of a Via1 landed on its bar at "
                               "y %.3f um" % (port, cell.name, rules.Mn_b, middle))

    obstructions = {"Metal1": [r for index, polygon in enumerate(metal1) if index not in owner
                               for r in rectangles(polygon.points)]}
    for metal in METALS[1:]:
        obstructions[metal] = [r for polygon in merged(cell, metal) for r in rectangles(polygon.points)]
    return width, height, pins, antennas, {k: v for k, v in obstructions.items() if v}


def write(cell, ports, directions, command):
    width, height, pins, antennas, obstructions = abstract(cell, ports)
    lines = [
        "# Generated by etlay/lef.py from the built GDS; do not edit.",
        "# Command: %s" % command,
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "MACRO %s" % cell.name,
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        "  FOREIGN %s 0 0 ;" % cell.name,
        "  SIZE %s BY %s ;" % (number(width), number(height)),
        "  SYMMETRY X Y ;",
        "  SITE %s ;" % template.SITE,
    ]
    for port in ports:
        lines.append("  PIN %s" % port)
        lines.append("    DIRECTION %s ;" % DIRECTIONS.get(directions[port], "INOUT"))
        lines.append("    USE %s ;" % SUPPLIES.get(port, "SIGNAL"))
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            gate_area, diffusion_area = antennas[port]
            if gate_area:
                lines.append("    ANTENNAMODEL OXIDE1 ;")
                lines.append("    ANTENNAGATEAREA %s LAYER Metal1 ;" % number(gate_area, 4))
            if diffusion_area:
                lines.append("    ANTENNADIFFAREA %s LAYER Metal1 ;" % number(diffusion_area, 4))
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        for r in pins[port]:
            lines.append("        RECT %s ;" % " ".join(number(v) for v in r))
        lines.append("    END")
        lines.append("  END %s" % port)
    if obstructions:
        lines.append("  OBS")
        for metal in METALS:
            if metal in obstructions:
                lines.append("    LAYER %s ;" % metal)
                for r in obstructions[metal]:
                    lines.append("      RECT %s ;" % " ".join(number(v) for v in r))
        lines.append("  END")
    lines.append("END %s" % cell.name)
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a built cell.")
    parser.add_argument("gds")
    parser.add_argument("cdl")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    name = args.cell or Path(args.gds).stem
    command = "python -m etlay.lef %s %s -o %s" % (args.gds, args.cdl, args.output)
    try:
        ports, directions = netlist.subckt(args.cdl, name)
        text = write(read_cell(args.gds, name), ports, directions, command)
    except (LefError, netlist.NetlistError, primitives.LayoutError) as error:
        print("lef: error: %s" % error, file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print("lef: wrote %s" % args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
