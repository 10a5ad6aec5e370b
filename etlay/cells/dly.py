"""Delay chain family."""

from dataclasses import dataclass

from etlay import primitives as p
from etlay import rules, template

STAGES = ("2", "4")
DRIVES = ("1", "2")


@dataclass(frozen=True)
class Sizing:
    """Devices of a two-stage cell: a stacked delay inverter, then an output inverter.

    stack is the count of series devices on each side of the delay inverter, which share their
    gate columns and so one channel length; widths and lengths are in um.
    """
    stack: int
    length: float
    nmos_width: float
    pmos_width: float
    output_nmos: float
    output_pmos: float
    output_length: float = rules.Gat_a


SIZING = {("2", "1"): Sizing(stack=2, length=0.13, nmos_width=0.35, pmos_width=0.50,
                             output_nmos=0.74, output_pmos=1.12)}
BUILT = set(SIZING)


def parse(stages, drive):
    """Check the string parameters and return them."""
    stages = str(stages).strip()
    drive = str(drive).strip()
    if stages not in STAGES:
        raise ValueError("dly: parameter stages=%r must be one of %s" % (stages, ", ".join(STAGES)))
    if drive not in DRIVES:
        raise ValueError("dly: parameter drive=%r must be one of %s" % (drive, ", ".join(DRIVES)))
    if (stages, drive) not in BUILT:
        raise ValueError("dly: stages=%r with drive=%r is not drawn yet" % (stages, drive))
    return stages, drive


def name(stages, drive):
    return "etl_dly%s_%s" % parse(stages, drive)


def summary(stages="2", drive="1"):
    """One line on the cell for its datasheet."""
    parse(stages, drive)
    return "Delay cell of two stages, a stacked delay inverter and an output inverter"


def liberty(stages="2", drive="1"):
    """Return the function, arcs and footprint that the Liberty view carries."""
    stages, drive = parse(stages, drive)
    return {
        "inputs": ["A"],
        "output": "X",
        "function": "A",
        "footprint": "DLY%s" % stages,
        "arcs": [{"related": "A", "sense": "positive_unate", "when": "", "side": {}}],
    }


def _columns(sizing):
    """Place the columns: n1, the stacked delay gates on A, the supply contacts, the output gate on n1, X.

    The supply gap leaves room for the n1 contact on the output gate.
    """
    if sizing.stack < 1:
        raise ValueError("dly: a stack of %r devices cannot be drawn" % sizing.stack)
    left = p.snap_up(max(rules.Act_b / 2, rules.pSD_c - template.PSD_OVERHANG))
    reach = rules.Gat_b + rules.Cnt_d + rules.Cnt_a + rules.M1_c1 + rules.M1_b - rules.Cnt_f
    jog = rules.Gat_d + rules.Cnt_c + rules.Cnt_a + rules.Cnt_f
    places, (x_start, x_end) = p.stack_columns(
        left, [("contact", 0)] + [("gate", sizing.length)] * sizing.stack
        + [("contact", max(reach - sizing.output_length, jog)), ("gate", sizing.output_length), ("contact", 0)])
    width = p.sites_for(x_end + left) * template.SITE_WIDTH
    return places, (x_start, x_end), width


def area(sizing):
    """The area of the cell that a sizing draws, um2."""
    return round(_columns(sizing)[2] * template.ROW_HEIGHT, 4)


def draw(sheet, sizing):
    """Draw a delay stage and an output inverter sharing one supply column, without the row.

    Columns from the left are n1, the stacked delay gates on A, the supply
    contacts, the output gate on n1, and X. Returns the places that a cell
    drawn around this path builds on.
    """
    places, (x_start, x_end), width = _columns(sizing)
    n1_column, stack_gates = places[0], places[1:1 + sizing.stack]
    supply, gate_out, x_column = places[1 + sizing.stack:]
    gate_a1, gate_a2 = stack_gates[0], stack_gates[-1]

    # device rows: nMOS from the substrate tap implant, pMOS under the pSD edge
    n_bottom = template.SUBSTRATE_TAP_PSD[1] + rules.pSD_j
    p_top = template.PMOS_PSD[1] - rules.pSD_i
    n_delay_top = n_bottom + sizing.nmos_width
    n_output_top = n_bottom + sizing.output_nmos
    p_delay_bottom = p_top - sizing.pmos_width
    p_output_bottom = p_top - sizing.output_pmos
    step = supply[0] + rules.Gat_d
    sheet.add(
        p.box("Activ", x_start, n_bottom, step, n_delay_top),
        p.box("Activ", step, n_bottom, x_end, n_output_top),
        p.box("Activ", x_start, p_delay_bottom, step, p_top),
        p.box("Activ", step, p_output_bottom, x_end, p_top),
    )

    # gates
    gate_bottom = n_bottom - rules.Gat_c
    gate_top = p_top + rules.Gat_c
    for x0, x1 in list(stack_gates) + [gate_out]:
        sheet.add(p.gate(x0, x1 - x0, gate_bottom, gate_top))

    # middle band between the supply straps: the n1 route, the A pin bar, the X pin bar
    supply_x = supply[0] + rules.Gat_d + rules.Cnt_c
    vss_contacts, vss_strip = p.contact_row(supply_x, n_bottom, n_output_top)
    bar = template.PIN_BAR_HEIGHT
    route_y = max(vss_strip[3] + rules.M1_b, n_output_top + rules.Cnt_f,
                  n_output_top + rules.Gat_d + rules.Cnt_d)
    a_bar_bottom = route_y + rules.Cnt_a + rules.M1_b
    x_bar_bottom = a_bar_bottom + bar + rules.M1_b
    vdd_bottom = x_bar_bottom + bar + rules.M1_b

    # supply straps, VDD stopping above the X pin bar
    vdd_contacts, vdd_strip = p.contact_row(supply_x, max(p_output_bottom, vdd_bottom + rules.M1_c1 - rules.Cnt_c), p_top)
    sheet.add(vss_contacts, vdd_contacts)
    sheet.wire("VSS", supply_x, template.VSS_RAIL[1] - rules.M1_a, supply_x + rules.Cnt_a, vss_strip[3])
    sheet.wire("VDD", supply_x, vdd_strip[1], supply_x + rules.Cnt_a, template.VDD_RAIL[0] + rules.M1_a)

    # n1 route to the output gate contact, below the pin bars
    contact_x = gate_a2[1] + rules.Gat_b + rules.Cnt_d
    sheet.add(p.poly_contact(contact_x, route_y))
    sheet.add(p.box("GatPoly", contact_x - rules.Cnt_d, route_y - rules.Cnt_d,
                    gate_out[1], route_y + rules.Cnt_a + rules.Cnt_d))
    sheet.wire("n1", n1_column[0], route_y, contact_x + rules.Cnt_a + rules.M1_c1, route_y + rules.Cnt_a)

    # A pin bar over its contact on a poly bar joining the delay gates
    a_y = a_bar_bottom + (bar - rules.Cnt_a) / 2
    a_x = (gate_a1[0] + gate_a2[1] - rules.Cnt_a) / 2
    sheet.add(p.box("GatPoly", gate_a1[0], a_y - rules.Cnt_d, gate_a2[1], a_y + rules.Cnt_a + rules.Cnt_d))
    sheet.add(p.box("Cont", a_x, a_y, a_x + rules.Cnt_a, a_y + rules.Cnt_a))
    a_left = n1_column[1] + rules.M1_b
    a_bar = (a_left, a_bar_bottom, a_left + template.PIN_BAR_WIDTH, a_bar_bottom + bar)
    sheet.wire("A", *a_bar)
    sheet.add(p.pin("A", *a_bar))

    # drain columns of n1 and X
    x_right = x_column[0] + max(rules.Cnt_a, rules.V1_a + 2 * rules.V1_c)
    for net, x0, x1 in (("n1", n1_column[0], n1_column[0] + rules.Cnt_a), ("X", x_column[0], x_right)):
        spans = [(n_bottom, n_delay_top if net == "n1" else n_output_top),
                 (p_delay_bottom if net == "n1" else p_output_bottom, p_top)]
        column = p.drain_column(sheet, net, x0, x1, spans)
        if net == "X":
            sheet.add(p.pin("X", *column))

    # X pin bar, reaching left over the output gate
    x_bar = (x_right - template.PIN_BAR_WIDTH, x_bar_bottom, x_right, x_bar_bottom + bar)
    sheet.wire("X", *x_bar)
    sheet.add(p.pin("X", *x_bar))
    return {"width": width, "n_bottom": n_bottom, "gate_out": gate_out, "x_column": (x_column[0], x_right),
            "route_y": route_y}


def build(stages="2", drive="1", sizing=None):
    """Draw the two stages in one row cell.

    Only the library's sizing has been through the kit's DRC and LVS; the
    sizing study reads other sizings' area.
    """
    stages, drive = parse(stages, drive)
    sheet = p.Sheet()
    width = draw(sheet, sizing or SIZING[(stages, drive)])["width"]
    p.row(sheet, width)
    return sheet.cell(name(stages, drive))

