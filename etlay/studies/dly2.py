"""Sizing study of etl_dly2_1: delay against toggle rate and area over the two-stage sizings.

Each sizing is a schematic netlist of the two stages with drain areas and wiring capacitance
estimated from the drawn cell, simulated with the kit's models. The delay is the characteriser's
table point at the Verilog specify entry (input slew 0.0966 ns, load 0.0234 pF), with the input
capacitance taken as the characteriser does (charge over swing, mean of both edges), and the toggle
rate is the toggle bench's search with the same driver, load and criterion. The area is that of
the layout that the PCell draws for the sizing.

    python -m etlay.studies.dly2 --corner tt --corner ss -o build/study/dly2
"""

import argparse
import csv
import itertools
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from etlay import liberty
from etlay.benches import toggle
from etlay.cells import dly
from etlay.characterize import cells, decks, kit, spice
from etlay.characterize.kit import CharacterizeError

ENTRY = (1, 1)
# kit gates measured in the same run, for the plots
KIT_GATES = ("sg13g2_dlygate4sd1_1", "sg13g2_buf_1")
# the drawn cell, extracted, measured in the same run beside its schematic sizing
EXTRACTED = "etl_dly2_1"
# the sizing of the first build, before this study
FIRST = dly.Sizing(stack=2, length=0.13, nmos_width=0.30, pmos_width=0.50, output_nmos=0.74, output_pmos=1.12)
# diffusion length of a contacted drain or source, and of a shared node inside a stack, um
CONTACTED = 0.34
SHARED = 0.09
# wiring capacitance of the drawn etl_dly2_1, fF, from its extracted netlist
WIRING = {"A": 0.65, "n1": 0.80, "X": 0.42}
# the swept first stage: devices in series, channel length, nMOS width and pMOS to nMOS width
STACKS = (1, 2, 3, 4)
LENGTHS = (0.13, 0.18, 0.25)
NMOS_WIDTHS = (0.15, 0.3, 0.5, 0.74)
RATIOS = (1.0, 1.6, 2.4)
# a finer grid about the best of the coarse one: wide devices in stacks of two and three
FINE_STACKS = (2, 3)
FINE_LENGTHS = (0.13, 0.15)
FINE_NMOS_WIDTHS = (0.4, 0.5, 0.6, 0.74)
FINE_PMOS_WIDTHS = (0.8, 0.96, 1.12)
# and narrow devices in a stack of two, whose input capacitance stays near the kit gate's
NARROW_NMOS_WIDTHS = (0.2, 0.25, 0.3, 0.35)
NARROW_PMOS_WIDTHS = (0.4, 0.5, 0.6, 0.7)


def device(label, drain, gate, source, bulk, kind, width, length, drain_shared, source_shared):
    def extent(shared):
        run = SHARED if shared else CONTACTED
        return width * run, 2 * run + (0 if shared else 2 * width)
    ad, pd = extent(drain_shared)
    as_, ps = extent(source_shared)
    return ("X%s %s %s %s %s sg13_lv_%s w=%gu l=%gu ad=%gp pd=%gu as=%gp ps=%gu pre_layout=0"
            % (label, drain, gate, source, bulk, kind, width, length, ad, pd, as_, ps))


def netlist(sizing, name):
    """The subcircuit of one sizing, ports A X VDD VSS."""
    lines = [".subckt %s A X VDD VSS" % name]
    for kind, rail, width in (("nmos", "VSS", sizing.nmos_width), ("pmos", "VDD", sizing.pmos_width)):
        nodes = ["n1"] + ["s%s%d" % (kind[0], index) for index in range(1, sizing.stack)] + [rail]
        for index in range(sizing.stack):
            lines.append(device("%s1_%d" % (kind[0], index), nodes[index], "A", nodes[index + 1], rail, kind,
                                width, sizing.length, index > 0, index < sizing.stack - 1))
    lines.append(device("n2", "X", "n1", "VSS", "VSS", "nmos", sizing.output_nmos, sizing.output_length,
                        False, False))
    lines.append(device("p2", "X", "n1", "VDD", "VDD", "pmos", sizing.output_pmos, sizing.output_length,
                        False, False))
    for net, femto in WIRING.items():
        lines.append("Cw_%s %s VSS %gf" % (net, net, femto))
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


def sizings(grid="all"):
    """The swept sizings: stack depth, first-stage widths and channel length, output stage kept at drive 1.

    grid is "coarse", "fine", "all" or "drawn"; the sizing drawn now, and that of the first build,
    are always among them.
    """
    output = dly.SIZING[("2", "1")]
    found = [FIRST]
    if dly.SIZING[("2", "1")] != FIRST:
        found.append(dly.SIZING[("2", "1")])

    def add(stack, length, nmos, pmos):
        sizing = dly.Sizing(stack, length, nmos, min(pmos, output.output_pmos), output.output_nmos,
                            output.output_pmos)
        if sizing not in found:
            found.append(sizing)
    if grid in ("coarse", "all"):
        for stack, length, nmos, ratio in itertools.product(STACKS, LENGTHS, NMOS_WIDTHS, RATIOS):
            add(stack, length, nmos, round(nmos * ratio, 2))
    if grid in ("fine", "all"):
        for stack, length, nmos, pmos in itertools.product(FINE_STACKS, FINE_LENGTHS, FINE_NMOS_WIDTHS,
                                                           FINE_PMOS_WIDTHS):
            add(stack, length, nmos, pmos)
        for nmos, pmos in itertools.product(NARROW_NMOS_WIDTHS, NARROW_PMOS_WIDTHS):
            add(2, 0.13, nmos, pmos)
    return found


def row(sizing):
    return asdict(sizing)


def study(candidates, corner, folder, area_of, kit_gates=KIT_GATES):
    """Delay, slew and toggle rate of every sizing, and of the kit gates beside them, at one corner."""
    library = liberty.read(kit.kit_liberty(corner))
    template = kit.template(library)
    models = kit.models()
    init = kit.spiceinit()
    slew, load = template.slews[ENTRY[0]], template.loads[ENTRY[1]]
    ramp = max(template.ramp(slew, "rise"), template.ramp(slew, "fall"))
    # three settling windows, for the slowest sizings of the sweep
    half = ramp + 3 * decks.window(load)
    parts, jobs = [], []
    for index, sizing in enumerate(candidates):
        name = "dly2_s%d" % index
        path = Path(folder) / "netlists" / (name + ".spice")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist(sizing, name))
        cell = cells.Cell(name, path, ["A", "X", "VDD", "VSS"], ["A"], "X", "A", "DLY2", 0.0,
                          [cells.Arc("A", "positive_unate")])
        jobs.append(spice.Job(Path(folder) / corner.name / name / "delay",
                              decks.grid(cell, cell.arcs[0], corner, template, models, slew, load, half,
                                         decks.step(ramp, load)),
                              decks.GRID_NAMES, decks.measured_until(half)))
        parts.append(toggle.Part(name, path, ("A", "X", "VDD", "VSS"), "A", "X"))
    extracted = Path("build/extracted")
    for name in kit_gates + (EXTRACTED,):
        if name == EXTRACTED:
            path = extracted / (name + ".spice")
            cell = cells.Cell(name, path, cells.ports(path, name), ["A"], "X", "A", "DLY2", 0.0,
                              [cells.Arc("A", "positive_unate")])
        else:
            cell = cells.kit_cell(name, library, extracted)
        jobs.append(spice.Job(Path(folder) / corner.name / name / "delay",
                              decks.grid(cell, cell.arcs[0], corner, template, models, slew, load, half,
                                         decks.step(ramp, load)),
                              decks.GRID_NAMES, decks.measured_until(half)))
        parts.append(toggle.part(name, cell.netlist, "A", "X"))
    delays = spice.run_all(jobs, init)
    for part, (values, _) in zip(parts, delays):
        if not decks.settled(values, cells.Arc("A", "positive_unate"), corner.vdd):
            raise CharacterizeError("%s at %s: the output did not settle within the delay run's window"
                                    % (part.name, corner.name))
    driver = toggle.part(toggle.DRIVER, extracted / (toggle.DRIVER + ".spice"), "A", "X")
    load_part = toggle.part(toggle.LOAD, extracted / (toggle.LOAD + ".spice"), "A", "Y")
    estimates = {}
    for part, (values, _) in zip(parts, delays):
        delay = max(values["delay_rise"], values["delay_fall"]) * 1e9
        estimates[part.name] = 1e3 / (2 * delay)
    found = toggle.search(parts, driver, load_part, corner,
                          toggle.model_header(corner, models), estimates, Path(folder) / corner.name, init)
    rows = []
    labels = [row(sizing) for sizing in candidates]
    labels += [dict.fromkeys(labels[0], "") for _ in kit_gates]
    labels.append(row(dly.SIZING[("2", "1")]))
    areas = [area_of(sizing) for sizing in candidates]
    areas += [library.one("cell", name).number("area") for name in kit_gates]
    areas.append(area_of(dly.SIZING[("2", "1")]))
    for entry, area, part, (values, _), item in zip(labels, areas, parts, delays, found):
        entry = dict(entry, cell=part.name, corner=corner.name, area_um2=area,
                     delay_rise_ns=values["delay_rise"] * 1e9, delay_fall_ns=values["delay_fall"] * 1e9,
                     slew_rise_ns=values["transition_rise"] * 1e9, slew_fall_ns=values["transition_fall"] * 1e9,
                     input_ff=(values["charge_input_second"] - values["charge_input_first"]) / 2 / corner.vdd * 1e15,
                     toggle_mhz=item.passed)
        rows.append(entry)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.studies.dly2", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", action="append")
    parser.add_argument("--grid", choices=("coarse", "fine", "all", "drawn"), default="all")
    parser.add_argument("-o", "--out", default="build/study/dly2")
    args = parser.parse_args(argv)
    try:
        corners = kit.corners()
        candidates = sizings(args.grid)
        rows = []
        for name in args.corner or sorted(corners):
            rows += study(candidates, corners[name], Path(args.out), dly.area)
    except (CharacterizeError, liberty.LibertyError) as error:
        print("study: error: %s" % error, file=sys.stderr)
        return 1
    out = Path(args.out) / "results.csv"
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print("study: wrote %d rows to %s" % (len(rows), out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
