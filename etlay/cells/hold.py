"""Hold-padding family."""

from dataclasses import dataclass

from etlay import primitives as p
from etlay import rules, template

DRIVES = ("1", "2")


@dataclass(frozen=True)
class Sizing:
    """Devices of a four-stage hold cell, widths and lengths in um.

    A minimum input inverter drives two long-channel delay inverters of one length, and an output
    inverter drives X.
    """
    length: float
    nmos_width: float
    pmos_width: float
    input_nmos: float = 0.30
    input_pmos: float = 0.30
    output_nmos: float = 0.74
    output_pmos: float = 1.12
    input_length: float = rules.Gat_a
    output_length: float = rules.Gat_a

    def stages(self):
        """Each inverter as (nMOS width, pMOS width, length), input first."""
        return [(self.input_nmos, self.input_pmos, self.input_length),
                (self.nmos_width, self.pmos_width, self.length),
                (self.nmos_width, self.pmos_width, self.length),
                (self.output_nmos, self.output_pmos, self.output_length)]


SIZING = {"1": Sizing(length=0.72, nmos_width=0.30, pmos_width=0.30)}
BUILT = set(SIZING)

# nets from A to X, the input of each stage first
NETS = ("A", "n1", "n2", "n3", "X")


def parse(drive):
    """Check the string parameter and return it."""
    drive = str(drive).strip()
    if drive not in DRIVES:
        raise ValueError("hold: parameter drive=%r must be one of %s" % (drive, ", ".join(DRIVES)))
    if drive not in BUILT:
        raise ValueError("hold: drive=%r is not drawn yet" % drive)
    return (drive,)


def name(drive):
    return "etl_hold_%s" % parse(drive)


def summary(drive="1"):
    """One line on the cell for its datasheet."""
    parse(drive)
    return ("Hold-padding cell of four stages, a minimum input inverter, two long-channel delay inverters "
            "and an output inverter")


def liberty(drive="1"):
    """Return the function, arcs and footprint that the Liberty view carries."""
    parse(drive)
    return {
        "inputs": ["A"],
        "output": "X",
        "function": "A",
        "footprint": "DLY4",
        "arcs": [{"related": "A", "sense": "positive_unate", "when": "", "side": {}}],
    }


def _gap(right_length):
    """Supply gap of a strip: room for the route pad left of the right gate and for an Activ step."""
    reach = rules.Gat_b + rules.Cnt_d + rules.Cnt_a + rules.M1_c1 + rules.M1_b - rules.Cnt_f
    step = rules.Gat_d + rules.Cnt_c + rules.Cnt_a + rules.Cnt_f
    return max(reach - right_length, step)


def _columns(sizing):
    """Place two strips, each a drain, a gate, the supply, a gate and a drain.

    The first strip holds the input and first delay inverters, the second the second delay and output
    inverters. Returns the places of each strip, their Activ ranges and the cell width.
    """
    if min(sizing.length, sizing.input_length, sizing.output_length) < rules.Gat_a:
        raise p.LayoutError("hold: a channel shorter than Gat_a cannot be drawn")
    stages = sizing.stages()
    left = p.snap_up(max(rules.Act_b / 2, rules.pSD_c - template.PSD_OVERHANG))
    strips = []
    x0 = left
    for first, second in ((stages[0], stages[1]), (stages[2], stages[3])):
        places, extent = p.stack_columns(
            x0, [("contact", 0), ("gate", first[2]), ("contact", _gap(second[2])), ("gate", second[2]),
                 ("contact", 0)])
        strips.append((places, extent))
        x0 = extent[1] + rules.Act_b
    width = p.sites_for(strips[-1][1][1] + left) * template.SITE_WIDTH
    return strips, width


def area(sizing):
    """The area of the cell that a sizing draws, um2."""
    return round(_columns(sizing)[1] * template.ROW_HEIGHT, 4)


def _supply_x(supply, left_height, right_height):
    """The Activ step and the supply contact column, placed in the taller side of a strip row."""
    if left_height > right_height:
        step = supply[1] - rules.Gat_d
        return step, step - rules.Cnt_c - rules.Cnt_a
    step = supply[0] + rules.Gat_d
    return step, step + rules.Cnt_c


def build(drive="1", sizing=None):
    """Draw the four inverters in two strips that share one route height.

    Each strip has its supply contacts in the middle and a drain at each end. The first drain of a
    strip reaches the gate beyond the supply by a Metal1 route, and the gate of the second strip's
    first inverter reaches back under the n3 drain by a poly jog to a contact on n2.
    Only the library's sizing has been through the kit's DRC and LVS; the sizing study reads other
    sizings' area.
    """
    (drive,) = parse(drive)
    sizing = sizing or SIZING[drive]
    stages = sizing.stages()
    sheet = p.Sheet()
    strips, width = _columns(sizing)

    # device rows: nMOS from the substrate tap implant, pMOS under the pSD edge
    n_bottom = template.SUBSTRATE_TAP_PSD[1] + rules.pSD_j
    p_top = template.PMOS_PSD[1] - rules.pSD_i
    n_highest = n_bottom + max(stage[0] for stage in stages)

    # Activ and gates of each strip
    gate_bottom = n_bottom - rules.Gat_c
    gate_top = p_top + rules.Gat_c
    supplies = []
    for index, (places, (x_start, x_end)) in enumerate(strips):
        first, second = stages[2 * index], stages[2 * index + 1]
        _, gate_left, supply, gate_right, _ = places
        rows = []
        for kind in (0, 1):
            step, contact_x = _supply_x(supply, first[kind], second[kind])
            if kind == 0:
                boxes = [(x_start, n_bottom, step, n_bottom + first[0]),
                         (step, n_bottom, x_end, n_bottom + second[0])]
            else:
                boxes = [(x_start, p_top - first[1], step, p_top),
                         (step, p_top - second[1], x_end, p_top)]
            for box in boxes:
                sheet.add(p.box("Activ", *box))
            rows.append((contact_x, max(first[kind], second[kind])))
        supplies.append(rows)
        for x0, x1 in (gate_left, gate_right):
            sheet.add(p.gate(x0, x1 - x0, gate_bottom, gate_top))

    # supply straps below and above the middle band
    vss_tops = []
    for (n_x, n_height), _ in supplies:
        contacts, strip = p.contact_row(n_x, n_bottom, n_bottom + n_height)
        sheet.add(contacts)
        sheet.wire("VSS", n_x, template.VSS_RAIL[1] - rules.M1_a, n_x + rules.Cnt_a, strip[3])
        vss_tops.append(strip[3])

    # one route height for every contact on poly, above the nMOS rows and the VSS straps
    route_y = max(max(vss_tops) + rules.M1_b, n_highest + rules.Gat_d + rules.Cnt_d, n_highest + rules.Cnt_e)
    bar = template.PIN_BAR_HEIGHT

    # drain columns: n1, n2, n3, X
    drains = []
    for index, (places, _) in enumerate(strips):
        first, second = stages[2 * index], stages[2 * index + 1]
        drains.append((places[0], first))
        drains.append((places[4], second))
    x_column = drains[-1][0]
    x_right = x_column[0] + max(rules.Cnt_a, rules.V1_a + 2 * rules.V1_c)
    for (column, stage), net in zip(drains, NETS[1:]):
        x0 = column[0]
        x1 = x_right if net == "X" else x0 + rules.Cnt_a
        drain = p.drain_column(sheet, net, x0, x1, ((n_bottom, n_bottom + stage[0]), (p_top - stage[1], p_top)))
        if net == "X":
            sheet.add(p.pin("X", *drain))

    # routes across each supply to the gate beyond it: n1 to the first delay gate, n3 to the output gate
    for (places, _), net in zip(strips, ("n1", "n3")):
        drain, gate_left, _, gate_right, _ = places
        contact_x = gate_left[1] + rules.Gat_b + rules.Cnt_d
        sheet.add(p.poly_contact(contact_x, route_y))
        sheet.add(p.box("GatPoly", contact_x - rules.Cnt_d, route_y - rules.Cnt_d,
                        gate_right[1], route_y + rules.Cnt_a + rules.Cnt_d))
        sheet.wire(net, drain[0], route_y, contact_x + rules.Cnt_a + rules.M1_c1, route_y + rules.Cnt_a)

    # n2 to the second delay gate: a contact right of the n2 drain, and a poly jog under the n3 drain
    n2_column, n3_column = drains[1][0], drains[2][0]
    jog_x = strips[0][0][3][1] + rules.Gat_b + rules.Cnt_d
    if jog_x + rules.Cnt_a + rules.M1_b > n3_column[0] + 1e-9:
        raise p.LayoutError("hold: the n2 contact does not fit between the n2 and n3 drains")
    gate_second = strips[1][0][1]
    sheet.add(p.poly_contact(jog_x, route_y))
    sheet.add(p.box("GatPoly", jog_x - rules.Cnt_d, route_y - rules.Cnt_d,
                    gate_second[1], route_y + rules.Cnt_a + rules.Cnt_d))

    # The stub ends flush with the contact, so its endcaps are above and below.
    sheet.wire("n2", n2_column[0], route_y - rules.M1_c1, jog_x + rules.Cnt_a, route_y + rules.Cnt_a + rules.M1_c1)

    # A pin bar above the n1 route, its contact on a poly pad of the input gate, the pad clear of the n1 pad
    n1_column, gate_input = drains[0][0], strips[0][0][1]
    a_left = n1_column[0] + rules.Cnt_a + rules.M1_b
    a_bottom = max(route_y + rules.Cnt_a + rules.M1_b,
                   route_y + rules.Cnt_a + 2 * rules.Cnt_d + rules.Gat_b - (bar - rules.Cnt_a) / 2)
    a_bar = (a_left, a_bottom, a_left + template.PIN_BAR_WIDTH, a_bottom + bar)
    a_y = a_bottom + (bar - rules.Cnt_a) / 2
    a_pad_top = a_y + rules.Cnt_a + rules.Cnt_d
    if a_pad_top + rules.Gat_d > p_top - max(stages[0][1], stages[1][1]) + 1e-9:
        raise p.LayoutError("hold: the A pad reaches the pMOS row")
    sheet.add(p.box("Cont", a_left, a_y, a_left + rules.Cnt_a, a_y + rules.Cnt_a))
    sheet.add(p.box("GatPoly", min(gate_input[0], a_left - rules.Cnt_d), a_y - rules.Cnt_d,
                    max(gate_input[1], a_left + rules.Cnt_a + rules.Cnt_d), a_pad_top))
    sheet.wire("A", *a_bar)
    sheet.add(p.pin("A", *a_bar))

    # X pin bar above the n3 route, reaching left over the output gate
    x_bar_bottom = route_y + rules.Cnt_a + rules.M1_b
    x_bar = (x_right - template.PIN_BAR_WIDTH, x_bar_bottom, x_right, x_bar_bottom + bar)
    sheet.wire("X", *x_bar)
    sheet.add(p.pin("X", *x_bar))

    # VDD straps, stopping above the pin bars
    vdd_floor = max(a_bar[3], x_bar[3]) + rules.M1_b + rules.M1_c1 - rules.Cnt_c
    for _, (p_x, p_height) in supplies:
        contacts, strip = p.contact_row(p_x, max(p_top - p_height, vdd_floor), p_top)
        sheet.add(contacts)
        sheet.wire("VDD", p_x, strip[1], p_x + rules.Cnt_a, template.VDD_RAIL[0] + rules.M1_a)

    p.row(sheet, width)
    return sheet.cell(name(drive))
