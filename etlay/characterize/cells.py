"""Cells to characterise: ports, function, arcs and area."""

from dataclasses import dataclass, field
from pathlib import Path

from etlay import cells, lef, liberty, netlist, primitives
from etlay.characterize.kit import CharacterizeError

SUPPLIES = ("VDD", "VSS")
SENSES = ("positive_unate", "negative_unate")


@dataclass
class Arc:
    related: str
    sense: str
    when: str = ""
    side: dict = field(default_factory=dict)

    def key(self):
        return self.related + ("_" + self.when.replace("!", "n") if self.when else "")


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    inputs: list
    output: str
    function: str
    footprint: str
    area: float
    arcs: list


def ports(path, name):
    """Return the port order of the extracted subcircuit, which carries no directions."""
    try:
        order, _ = netlist.subckt(path, name, directions_needed=False)
    except netlist.NetlistError as error:
        raise CharacterizeError(str(error))
    return order


def layout_area(path, name):
    """Return the prBoundary area of a built layout in um2."""
    try:
        top = lef.read_cell(path, name)
    except lef.LefError as error:
        raise CharacterizeError(str(error))
    key = primitives.layer("prBoundary", "boundary")
    boxes = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == key]
    if len(boxes) != 1:
        raise CharacterizeError("%s has %d prBoundary shapes, not one" % (name, len(boxes)))
    (x0, y0), (x1, y1) = boxes[0]
    return round((x1 - x0) * (y1 - y0), 4)


def _check(cell):
    order = set(cell.ports)
    for pin in cell.inputs + [cell.output] + list(SUPPLIES):
        if pin not in order:
            raise CharacterizeError("%s in %s has no port %s" % (cell.name, cell.netlist, pin))
    if not cell.arcs:
        raise CharacterizeError("%s has no arc to characterise" % cell.name)
    for arc in cell.arcs:
        if arc.related not in cell.inputs or arc.sense not in SENSES:
            raise CharacterizeError("%s has an arc from %s with sense %s that cannot be simulated"
                                    % (cell.name, arc.related, arc.sense))
        missing = [pin for pin in cell.inputs if pin != arc.related and pin not in arc.side]
        if missing:
            raise CharacterizeError("arc %s of %s leaves side inputs %s without a level"
                                    % (arc.key(), cell.name, " ".join(missing)))
    return cell


def etlay_cell(name, extracted="build/extracted", layouts="build/gds"):
    try:
        description = cells.liberty(name)
    except ValueError as error:
        raise CharacterizeError(str(error))
    path = Path(extracted) / (name + ".spice")
    return _check(Cell(
        name=name, netlist=path, ports=ports(path, name),
        inputs=list(description["inputs"]), output=description["output"],
        function=description["function"], footprint=description["footprint"],
        area=layout_area(Path(layouts) / (name + ".gds"), name),
        arcs=[Arc(**arc) for arc in description["arcs"]]))


def kit_cell(name, library, extracted="build/extracted"):
    """Describe a kit cell from the kit's own Liberty, for the reference runs."""
    try:
        group = library.one("cell", name)
        pins = group.all("pin")
        outputs = [pin for pin in pins if pin.get("direction") == "output"]
        if len(outputs) != 1:
            raise CharacterizeError("kit cell %s has %d outputs, not one" % (name, len(outputs)))
        output = outputs[0]
        arcs = []
        for timing in output.all("timing"):
            if timing.get("when"):
                raise CharacterizeError("kit cell %s has a conditional arc, which the reference runs do not take"
                                        % name)
            arcs.append(Arc(timing.get("related_pin"), timing.get("timing_sense")))
        path = Path(extracted) / (name + ".spice")
        return _check(Cell(
            name=name, netlist=path, ports=ports(path, name),
            inputs=[pin.name() for pin in pins if pin.get("direction") == "input"],
            output=output.name(), function=output.get("function"),
            footprint=group.get("cell_footprint", ""), area=group.number("area"), arcs=arcs))
    except liberty.LibertyError as error:
        raise CharacterizeError("kit cell %s: %s" % (name, error))


def describe(name, kit_library=None, extracted="build/extracted", layouts="build/gds"):
    if name in cells.CELLS:
        return etlay_cell(name, extracted, layouts)
    if name.startswith("sg13g2_"):
        if kit_library is None:
            raise CharacterizeError("kit cell %s needs the kit's Liberty" % name)
        return kit_cell(name, kit_library, extracted)
    raise CharacterizeError("cell %s is neither an Etlay cell nor a kit cell" % name)
