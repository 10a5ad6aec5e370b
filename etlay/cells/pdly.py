"""Programmable delay family."""

from dataclasses import dataclass

from etlay import matrix
from etlay import primitives as p
from etlay import template
from etlay.matrix import Bridge, Contact, Gate

TAPS = ("4", "8")
DRIVES = ("1",)


@dataclass(frozen=True)
class Sizing:
    """Devices of a four-tap cell, widths and lengths in um.

    Each delay element is a stacked delay inverter and an inverter; the tap t3 drives the input gates
    of one more delay inverter held at the rails, so that every tap sees the same load.
    """
    delay_length: float = 0.20
    delay_nmos: float = 0.15
    delay_pmos: float = 0.30
    tap_nmos: float = 0.15
    tap_pmos: float = 0.30
    input_nmos: float = 0.15
    input_pmos: float = 0.22
    buffer_nmos: float = 0.30
    buffer_pmos: float = 0.30
    select_nmos: float = 0.15
    select_pmos: float = 0.22
    pass_nmos: float = 0.30
    pass_pmos: float = 0.30
    output_nmos: float = 0.74
    output_pmos: float = 1.12
    length: float = 0.13


SIZING = {("4", "1"): Sizing()}
BUILT = set(SIZING)

# select code of each tap, and the condition of its arc
CODES = ((0, 0), (0, 1), (1, 0), (1, 1))

# least time that a table run leaves X to settle after an edge of A, because the longest tap takes 1.3 ns
# at tt into the typical load and over 2 ns at ss, beyond the characteriser's first guess
SETTLE_NS = 3.0


def parse(taps, drive):
    """Check the string parameters and return them."""
    taps = str(taps).strip()
    drive = str(drive).strip()
    if taps not in TAPS:
        raise ValueError("pdly: parameter taps=%r must be one of %s" % (taps, ", ".join(TAPS)))
    if drive not in DRIVES:
        raise ValueError("pdly: parameter drive=%r must be one of %s" % (drive, ", ".join(DRIVES)))
    if (taps, drive) not in BUILT:
        raise ValueError("pdly: taps=%r with drive=%r is not drawn yet" % (taps, drive))
    return taps, drive


def name(taps, drive):
    taps, drive = parse(taps, drive)
    return "etl_pdly%d_%s" % ({"4": 2, "8": 3}[taps], drive)


def summary(taps="4", drive="1"):
    """One line on the cell for its datasheet."""
    parse(taps, drive)
    return ("Programmable delay cell: a chain of three equal delay elements gives four taps, and a "
            "transmission-gate mux selects the tap given by S1:S0")


def when(s1, s0):
    return "%sS1&%sS0" % ("" if s1 else "!", "" if s0 else "!")


def liberty(taps="4", drive="1"):
    """Return the function, arcs and footprint that the Liberty view carries.

    One arc a select code, each with the selects held; S0 and S1 have no arc to X.
    """
    parse(taps, drive)
    return {
        "inputs": ["A", "S0", "S1"],
        "output": "X",
        "function": "A",
        "footprint": "PDLY2",
        "arcs": [{"related": "A", "sense": "positive_unate", "when": when(s1, s0), "side": {"S0": s0, "S1": s1}}
                 for s1, s0 in CODES],
        "settle_ns": SETTLE_NS,
    }


def strips(sizing):
    """The diffusion strips from left to right, as contact and gate columns, with the bridges between them."""
    s = sizing
    length = s.length

    def element(source, inner, tap):
        return [Contact(inner, inner),
                Gate(source, s.delay_length, s.delay_nmos, s.delay_pmos),
                Gate(source, s.delay_length, s.delay_nmos, s.delay_pmos),
                Contact("VSS", "VDD"),
                Gate(inner, length, s.tap_nmos, s.tap_pmos),
                Contact(tap, tap)]

    def mux(first, second, select, inverse, out):
        # the pMOS row is mirrored, so that each gate column carries one select on both rows
        return [[Contact(first, second), Gate(inverse, length, s.pass_nmos, s.pass_pmos),
                 Contact(out, out, space=GATE_ROOM)],
                Bridge(),
                [Contact(out, out), Gate(select, length, s.pass_nmos, s.pass_pmos, space=GATE_ROOM),
                 Contact(second, first)]]

    def inverter(pin, out, space=PIN_SPACE):
        # a pin bar reaches left from the gate's flag over the supply column into the space before it
        return [Contact("VSS", "VDD", space=space), Gate(pin, length, s.select_nmos, s.select_pmos),
                Contact(out, out)]

    load = [Contact("VSS", "VDD"),
            Gate("t3", s.delay_length, s.delay_nmos, s.delay_pmos),
            Gate("t3", s.delay_length, s.delay_nmos, s.delay_pmos),
            Contact("VSS", "VDD")]
    parts = {
        "input": inverter("A", "a1"),
        "buffer": [Contact("VSS", "VDD"), Gate("a1", length, s.buffer_nmos, s.buffer_pmos), Contact("t0", "t0")],
        "e1": element("t0", "e1", "t1"),
        "inv0": inverter("S0", "s0b"),
        "mux0": mux("t0", "t1", "S0", "s0b", "m0"),
        "e2": element("t1", "e2", "t2"),
        "e3": element("t2", "e3", "t3"),
        "inv0c": inverter("S0", "s0c"),
        "mux1": mux("t2", "t3", "S0", "s0c", "m1"),
        "load": load,
        "inv1": inverter("S1", "s1b"),
        "muxf": mux("m0", "m1", "S1", "s1b", "y"),
        "out1": [Contact("VSS", "VDD"), Gate("y", length, s.pass_nmos, s.pass_pmos), Contact("yb", "yb")],
        "out2": [Contact("VSS", "VDD"), Gate("yb", length, s.output_nmos, s.output_pmos), Contact("X", "X")],
    }
    rows = []
    for part in ORDER:
        rows += parts[part] if part.startswith("mux") else [parts[part]]

    # a bridge between every two strips gives the router room to cross a net under another
    bridged = []
    for item in rows:
        if bridged and not isinstance(item, Bridge) and not isinstance(bridged[-1], Bridge):
            bridged.append(Bridge())
        bridged.append(item)
    return bridged


# order of the parts along the row
ORDER = ("input", "buffer", "e1", "inv0", "mux0", "e2", "e3", "inv0c", "mux1", "load", "inv1", "muxf", "out1", "out2")

# extra room between a pass gate and the mux output, so that a contact on the gate keeps M1_b from it
GATE_ROOM = matrix.FLAG

# room left of a pin's supply column for the part of its bar that reaches past that column
PIN_SPACE = 0.30

# pins: net, the slot it sits on (which flag of its net, counted from the left, or for X its drain
# column), its track and where the bar lies against that slot
PINS = (("A", 0, 3, "right"), ("S0", 0, 5, "right"), ("S1", 0, 5, "right"), ("X", 0, 5, "left"))


def plan(sizing):
    """Place and route the cell; return the placed strips, the slots, the router and its routes."""
    left = p.snap_up(max(matrix.rules.Act_b / 2, matrix.rules.pSD_c - template.PSD_OVERHANG))
    placed, right = matrix.place(strips(sizing), left)
    columns = matrix.levels(matrix.slots(placed))
    pins = []
    for net, order, level, anchor in PINS:
        kind = "contact" if net == "X" else "flag"
        found = [index for index, slot in enumerate(columns) if slot.kind == kind and net in (slot.n, slot.p)]
        pins.append((net, found[order], level, anchor))
    router = matrix.Router(columns, pins)
    nets = matrix.terminals(columns)
    for net, (_, _, nodes) in router.pins.items():
        nets.setdefault(net, []).append(set(nodes))
    try:
        routes = router.route(nets)
    except matrix.UnsettledError:
        routes = matrix.repair(router, nets, router.last[0], router.last[2])
    reach = max([right] + [bar[2] + matrix.rules.M1_b / 2 - left for bar, _, _ in router.pins.values()])
    width = p.sites_for(reach + left) * template.SITE_WIDTH
    return placed, columns, router, routes, width


def area(sizing):
    """The area of the cell that a sizing draws, um2."""
    return round(plan(sizing)[4] * template.ROW_HEIGHT, 4)


def build(taps="4", drive="1", sizing=None):
    """Draw the chain, the mux and the output stage in one row, routed on Metal1, poly and Metal2."""
    taps, drive = parse(taps, drive)
    placed, columns, router, routes, width = plan(sizing or SIZING[(taps, drive)])
    sheet = p.Sheet()
    matrix.draw_devices(sheet, placed)
    matrix.draw_routes(sheet, columns, routes)
    matrix.draw_pins(sheet, router)
    matrix.close_metal1(sheet)
    p.row(sheet, width)
    return sheet.cell(name(taps, drive))
