"""Delay chain family with the test path."""

from dataclasses import dataclass

from etlay import primitives as p
from etlay import rules, template
from etlay.cells import dly

STAGES = ("2", "4")
DRIVES = ("1",)


@dataclass(frozen=True)
class Sizing:
    """Devices of a two-stage cell with one test nMOS on each stage output, widths and lengths in um.

    The delay path is that of the dly family; test_width and test_length size MT_n1 and MT_X alike.
    """
    path: dly.Sizing
    test_width: float
    test_length: float


SIZING = {("2", "1"): Sizing(path=dly.SIZING[("2", "1")], test_width=0.15, test_length=0.50)}
BUILT = set(SIZING)

# stage outputs, each served by its test nMOS MT_<node>
NODES = ("n1", "X")

# every good cell draws DC current from D in test mode, so this many cells at most share one kit driver on D
D_DRIVER = "sg13g2_buf_4"
D_CELLS = 6


def parse(stages, drive):
    """Check the string parameters and return them."""
    stages = str(stages).strip()
    drive = str(drive).strip()
    if stages not in STAGES:
        raise ValueError("dlyt: parameter stages=%r must be one of %s" % (stages, ", ".join(STAGES)))
    if drive not in DRIVES:
        raise ValueError("dlyt: parameter drive=%r must be one of %s" % (drive, ", ".join(DRIVES)))
    if (stages, drive) not in BUILT:
        raise ValueError("dlyt: stages=%r with drive=%r is not drawn yet" % (stages, drive))
    return stages, drive


def name(stages, drive):
    return "etl_dlyt%s_%s" % parse(stages, drive)


def summary(stages="2", drive="1"):
    """One line on the cell for its datasheet."""
    parse(stages, drive)
    return ("Delay cell of two stages with a test nMOS from each stage output to D, "
            "switched on by T for the single-vector stuck-open test")


def liberty(stages="2", drive="1"):
    """Return the function, arcs and footprint that the Liberty view carries.

    D is free in both arcs, so each is characterised at both levels of D and keeps the slower.
    """
    stages, drive = parse(stages, drive)
    return {
        "inputs": ["A", "T", "D"],
        "output": "X",
        "function": "A",
        "footprint": "DLY%s" % stages,
        "arcs": [
            {"related": "A", "sense": "positive_unate", "when": "!T", "side": {"T": 0, "D": [0, 1]}},
            {"related": "A", "sense": "positive_unate", "when": "T", "side": {"T": 1, "D": [0, 1]}},
        ],
        "normal": {"T": 0},
    }


def _strip(sizing):
    """Place the test strip right of the X contacts: gate T of MT_X, the D pad, gate T of MT_n1, the n1 pad.

    The strip is narrower than a contact needs, so it widens to a pad at each contact. A pad keeps
    Gat_d from the gates beside it, which sets the pitch. Returns the places, the right end of the X
    pad and the cell width.
    """
    if sizing.test_length < rules.Gat_a or sizing.test_width < rules.Act_a:
        raise p.LayoutError("dlyt: a test nMOS of w=%r l=%r cannot be drawn"
                            % (sizing.test_width, sizing.test_length))
    _, (x_start, x_end), _ = dly._columns(sizing.path)
    pad = rules.Cnt_a + 2 * rules.Cnt_c
    gate_x = (x_end + rules.Gat_d, x_end + rules.Gat_d + sizing.test_length)
    d_pad = (gate_x[1] + rules.Gat_d, gate_x[1] + rules.Gat_d + pad)
    gate_n1 = (d_pad[1] + rules.Gat_d, d_pad[1] + rules.Gat_d + sizing.test_length)
    n1_pad = (gate_n1[1] + rules.Gat_d, gate_n1[1] + rules.Gat_d + pad)
    strip = {name: (p.snap(x0), p.snap(x1)) for name, (x0, x1) in
             (("gate_x", gate_x), ("d_pad", d_pad), ("gate_n1", gate_n1), ("n1_pad", n1_pad))}
    width = p.sites_for(strip["n1_pad"][1] + x_start) * template.SITE_WIDTH
    return strip, x_end, width


def area(sizing):
    """The area of the cell that a sizing draws, um2."""
    return round(_strip(sizing)[2] * template.ROW_HEIGHT, 4)


def build(stages="2", drive="1", sizing=None):
    """Draw the delay path and the test strip.

    The strip shares the nMOS diffusion of X. The n1 drain at its far end is
    reached from the output gate by a poly jog under the X column and a Metal1
    route, D rises to its pin bar below that route and T above it.
    """
    stages, drive = parse(stages, drive)
    sizing = sizing or SIZING[(stages, drive)]
    sheet = p.Sheet()
    path = dly.draw(sheet, sizing.path)
    strip, x_end, width = _strip(sizing)
    gate_x, d_pad, gate_n1, n1_pad = (strip[key] for key in ("gate_x", "d_pad", "gate_n1", "n1_pad"))
    n_bottom = path["n_bottom"]
    pad_top = n_bottom + rules.Cnt_a + 2 * rules.Cnt_c
    bar = template.PIN_BAR_HEIGHT

    # test strip with a pad at each contact
    sheet.add(
        p.box("Activ", x_end, n_bottom, n1_pad[1], n_bottom + sizing.test_width),
        p.box("Activ", d_pad[0], n_bottom, d_pad[1], pad_top),
        p.box("Activ", n1_pad[0], n_bottom, n1_pad[1], pad_top),
    )

    # T gates, joined below the strip and clear of the substrate tap
    join_bottom = template.SUBSTRATE_TAP[1] + rules.Gat_d
    join_top = n_bottom - rules.Gat_d
    if join_top - join_bottom < rules.Gat_a - 1e-9:
        raise p.LayoutError("dlyt: the T poly does not fit below the test strip")
    gate_top = n_bottom + sizing.test_width + rules.Gat_c
    sheet.add(p.gate(gate_x[0], gate_x[1] - gate_x[0], join_bottom, gate_top))
    sheet.add(p.box("GatPoly", gate_x[0], join_bottom, gate_n1[1], join_top))

    # n1 jog from the output gate under the X column to a contact right of it
    route_y = path["route_y"]
    x_column = path["x_column"]
    jog_x = x_column[1] + rules.M1_b
    if (jog_x + rules.Cnt_a + rules.Cnt_d + rules.Gat_b > gate_n1[0] + 1e-9
            or route_y - rules.Cnt_d - rules.Gat_b < gate_top - 1e-9):
        raise p.LayoutError("dlyt: the n1 contact does not fit between the X column and the T gates")
    sheet.add(p.poly_contact(jog_x, route_y))
    sheet.add(p.box("GatPoly", path["gate_out"][1], route_y - rules.Cnt_d,
                    jog_x + rules.Cnt_a + rules.Cnt_d, route_y + rules.Cnt_a + rules.Cnt_d))

    # drain and source contacts of the strip
    d_x = d_pad[0] + rules.Cnt_c
    n1_x = n1_pad[0] + rules.Cnt_c
    d_contacts, d_strip = p.contact_row(d_x, n_bottom, pad_top)
    n1_contacts, n1_strip = p.contact_row(n1_x, n_bottom, pad_top)
    sheet.add(d_contacts, n1_contacts)

    # n1 route over the D pin bar, down to the n1 pad
    route_bottom = route_y - rules.M1_c1
    route_top = route_y + rules.Cnt_a + rules.M1_c1
    sheet.wire("n1", jog_x, route_bottom, n1_x + rules.Cnt_a, route_top)
    sheet.wire("n1", n1_x, n1_strip[1], n1_x + rules.Cnt_a, route_top)

    # D pin bar on its contact, centred on it between the X column and the n1 drain
    d_left = p.snap(d_x + (rules.Cnt_a - template.PIN_BAR_WIDTH) / 2)
    d_left = min(max(d_left, x_column[1] + rules.M1_b), n1_x - rules.M1_b - template.PIN_BAR_WIDTH)
    d_bar = (d_left, d_strip[1], d_left + template.PIN_BAR_WIDTH, d_strip[1] + bar)
    if d_bar[3] + rules.M1_b > route_bottom + 1e-9:
        raise p.LayoutError("dlyt: the D pin bar reaches the n1 route")
    sheet.wire("D", d_x, d_strip[1], d_x + rules.Cnt_a, d_strip[3])
    sheet.wire("D", *d_bar)
    sheet.add(p.pin("D", *d_bar))

    # T pin bar above the n1 route, its contact on the MT_n1 gate drawn up to it
    t_bottom = route_top + rules.M1_b
    t_bar = (n1_x + rules.Cnt_a - template.PIN_BAR_WIDTH, t_bottom, n1_x + rules.Cnt_a, t_bottom + bar)
    t_y = t_bottom + (bar - rules.Cnt_a) / 2
    t_x = p.snap((gate_n1[0] + gate_n1[1] - rules.Cnt_a) / 2)
    if t_bar[3] + rules.M1_b > template.VDD_RAIL[0] + 1e-9:
        raise p.LayoutError("dlyt: the T pin bar reaches the VDD rail")
    sheet.add(p.gate(gate_n1[0], gate_n1[1] - gate_n1[0], join_bottom, t_y + rules.Cnt_a + rules.Cnt_d))
    sheet.add(p.poly_contact(t_x, t_y))
    sheet.wire("T", *t_bar)
    sheet.add(p.pin("T", *t_bar))

    p.row(sheet, width)
    return sheet.cell(name(stages, drive))
