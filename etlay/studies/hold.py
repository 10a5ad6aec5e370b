"""Sizing study of etl_hold_1."""

import argparse
import csv
import itertools
import json
import sys
import time
from dataclasses import asdict, fields
from pathlib import Path

from etlay import liberty, netlist
from etlay.benches import toggle
from etlay.cells import hold
from etlay.characterize import cells, decks, kit, spice
from etlay.characterize.kit import CharacterizeError

# hold-repair entry: the first slew of the kit's template
SLEW_NS = 0.0186
KIT_GATE = "sg13g2_dlygate4sd3_1"
EXTRACTED = "etl_hold_1"
PORTS = ("A", "X", "VDD", "VSS")
# ngspice processes at a time, because other jobs share the machine
MOST_WORKERS = 6

# drain and supply diffusion of the drawn cell, um
CONTACTED = 0.34
SUPPLY = 0.205
# wiring capacitance of the drawn etl_hold_1, fF, each net's Cw summed from its extracted netlist
WIRING = {"A": 0.59, "n1": 1.23, "n2": 1.37, "n3": 1.05, "X": 0.54}
# a stated figure may differ from the extracted sum by its rounding only
WIRING_TOLERANCE = 0.006

# swept delay stages, input and output stages at the Sizing defaults
LENGTHS = (0.5, 0.6, 0.72, 0.8, 0.9, 0.96, 1.2)
WIDTHS = ((0.3, 0.3), (0.3, 0.45), (0.45, 0.45))

SIZING_FIELDS = tuple(field.name for field in fields(hold.Sizing))
FIELDS = (("cell", "source", "corner") + SIZING_FIELDS
          + ("area_um2", "input_ff", "load_ff", "delay_rise_ns", "delay_fall_ns", "slew_rise_ns", "slew_fall_ns",
             "toggle_mhz", "runs"))


def device(label, drain, gate, rail, kind, width, length):
    """One inverter device with a contacted drain at the strip end and its source on the shared supply column."""
    return ("X%s %s %s %s %s sg13_lv_%s w=%gu l=%gu ad=%gp pd=%gu as=%gp ps=%gu pre_layout=0"
            % (label, drain, gate, rail, rail, kind, width, length, width * CONTACTED, 2 * (width + CONTACTED),
               width * SUPPLY, 2 * SUPPLY + width))


def netlist_text(sizing, name, wiring=WIRING):
    """The subcircuit of one sizing, ports A X VDD VSS."""
    lines = [".subckt %s %s" % (name, " ".join(PORTS))]
    for index, (nmos, pmos, length) in enumerate(sizing.stages(), start=1):
        gate, drain = hold.NETS[index - 1], hold.NETS[index]
        lines.append(device("n%d" % index, drain, gate, "VSS", "nmos", nmos, length))
        lines.append(device("p%d" % index, drain, gate, "VDD", "pmos", pmos, length))
    for net in hold.NETS:
        lines.append("Cw_%s %s VSS %gf" % (net, net, wiring[net]))
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


def sizings():
    """The swept sizings, the drawn one first."""
    drawn = hold.SIZING["1"]
    found = [drawn]
    for length, (nmos, pmos) in itertools.product(LENGTHS, WIDTHS):
        sizing = hold.Sizing(length=length, nmos_width=nmos, pmos_width=pmos)
        if sizing not in found:
            found.append(sizing)
    return found


def _micron(text, what):
    value = text.lower()
    if not value.endswith("u"):
        raise CharacterizeError("%s is %r, not a size in um" % (what, text))
    try:
        return float(value[:-1])
    except ValueError:
        raise CharacterizeError("%s is %r, not a size in um" % (what, text))


def _farad(text, what):
    try:
        return float(text)
    except ValueError:
        raise CharacterizeError("%s is %r, not a capacitance in F" % (what, text))


def extracted_parts(path):
    """The devices, as sorted (kind, width, length), and each signal net's summed Cw in fF, of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError("the extracted netlist %s does not exist (run make extract)" % path)
    devices = []
    wiring = dict.fromkeys(hold.NETS, 0.0)
    for line in netlist.logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        head = words[0].upper()
        if head.startswith("CW"):
            if len(words) != 4:
                raise CharacterizeError("%s: the capacitor line %r cannot be read" % (path, line))
            femto = _farad(words[3], "%s in %s" % (words[0], path)) * 1e15
            for net in set(words[1:3]):
                if net in wiring:
                    wiring[net] += femto
        elif head.startswith("X"):
            models = [word for word in words if word.startswith("sg13_lv_")]
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if len(models) != 1 or "w" not in sizes or "l" not in sizes:
                raise CharacterizeError("%s: the device line %r cannot be read" % (path, line))
            devices.append((models[0][len("sg13_lv_"):], _micron(sizes["w"], "w of %s" % words[0]),
                            _micron(sizes["l"], "l of %s" % words[0])))
        else:
            raise CharacterizeError("%s: the line %r is neither a device nor a wiring capacitor" % (path, line))
    return sorted(devices), wiring


def expected_devices(sizing):
    found = []
    for nmos, pmos, length in sizing.stages():
        found += [("nmos", nmos, length), ("pmos", pmos, length)]
    return sorted(found)


def check_extracted(path, sizing, wiring=WIRING):
    """Fail unless the extracted cell has the sizing's devices and the stated wiring capacitance."""
    devices, found = extracted_parts(path)
    expected = expected_devices(sizing)
    if len(devices) != len(expected) or any(
            kind != other_kind or abs(width - other_width) > 1e-6 or abs(length - other_length) > 1e-6
            for (kind, width, length), (other_kind, other_width, other_length) in zip(devices, expected)):
        raise CharacterizeError("%s holds devices %s, not those of hold.SIZING['1'] %s (run make extract)"
                                % (path, devices, expected))
    off = ["%s %.3f fF" % (net, found[net]) for net in hold.NETS if abs(found[net] - wiring[net]) > WIRING_TOLERANCE]
    if off:
        raise CharacterizeError("%s has other wiring capacitance than the study states (%s): update WIRING"
                                % (path, ", ".join(off)))
    return found


def liberty_row(library, name, corner):
    """The kit Liberty's figures of a gate at the entry, with its own pin A capacitance as the load."""
    group = library.one("cell", name)
    capacitance = group.one("pin", "A").number("capacitance")
    timing = liberty.only_timing(library, name, "X")
    figures = {table: liberty.value_at(timing, table, SLEW_NS, capacitance)
               for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    row = dict.fromkeys(FIELDS, "")
    row.update(cell=name, source="liberty", corner=corner.name, area_um2=group.number("area"),
               input_ff=capacitance * 1e3, load_ff=capacitance * 1e3,
               delay_rise_ns=figures["cell_rise"], delay_fall_ns=figures["cell_fall"],
               slew_rise_ns=figures["rise_transition"], slew_fall_ns=figures["fall_transition"], runs=0)
    return row


def grid_jobs(entries, corner, template, models, loads, folder, phase):
    """One table run of each cell at the entry slew, into its own load in pF."""
    ramp = max(template.ramp(SLEW_NS, "rise"), template.ramp(SLEW_NS, "fall"))
    jobs = []
    for entry, load in zip(entries, loads):
        cell = entry["cell"]
        # three settling windows, for the longest channels at ss
        half = ramp + 3 * decks.window(load)
        jobs.append(spice.Job(Path(folder) / corner.name / cell.name / phase,
                              decks.grid(cell, cell.arcs[0], corner, template, models, SLEW_NS, load, half,
                                         decks.step(ramp, load)),
                              decks.GRID_NAMES, decks.measured_until(half)))
    return jobs


def settled_values(entries, outcomes, corner, what):
    found = []
    for entry, (values, _) in zip(entries, outcomes):
        if not decks.settled(values, entry["cell"].arcs[0], corner.vdd):
            raise CharacterizeError("%s at %s: the output did not settle within the %s run's window"
                                    % (entry["cell"].name, corner.name, what))
        found.append(values)
    return found


def input_capacitance(values, vdd):
    """Charge over swing on A, mean of both edges, in fF."""
    return (values["charge_input_second"] - values["charge_input_first"]) / 2 / vdd * 1e15


def study(candidates, corner, folder, count):
    """Figures of every sizing, the kit gate and the extracted cell at one corner, and the run count."""
    library = liberty.read(kit.kit_liberty(corner))
    template = kit.template(library)
    if not any(abs(slew - SLEW_NS) < 1e-9 for slew in template.slews):
        raise CharacterizeError("the kit's template holds no input slew of %g ns" % SLEW_NS)
    models = kit.models()
    init = kit.spiceinit()
    extracted = Path("build/extracted")
    arc = cells.Arc("A", "positive_unate")

    # cells: the sizings, the kit gate and the drawn cell
    entries = []
    for index, sizing in enumerate(candidates):
        name = "hold_s%d" % index
        path = Path(folder) / "netlists" / (name + ".spice")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist_text(sizing, name))
        entries.append({"cell": cells.Cell(name, path, list(PORTS), ["A"], "X", "A", "DLY4", 0.0, [arc]),
                        "part": toggle.Part(name, path, PORTS, "A", "X"), "source": "schematic",
                        "sizing": sizing, "area": hold.area(sizing)})
    gate = cells.kit_cell(KIT_GATE, library, extracted)
    entries.append({"cell": gate, "part": toggle.part(KIT_GATE, gate.netlist, "A", "X"), "source": "extracted",
                    "sizing": None, "area": gate.area})
    drawn_path = extracted / (EXTRACTED + ".spice")
    check_extracted(drawn_path, hold.SIZING["1"])
    drawn = cells.Cell(EXTRACTED, drawn_path, cells.ports(drawn_path, EXTRACTED), ["A"], "X", "A", "DLY4", 0.0, [arc])
    entries.append({"cell": drawn, "part": toggle.part(EXTRACTED, drawn_path, "A", "X"), "source": "extracted",
                    "sizing": hold.SIZING["1"], "area": hold.area(hold.SIZING["1"])})
    runs = 0

    # input capacitance at the lightest table load
    jobs = grid_jobs(entries, corner, template, models, [template.loads[0]] * len(entries), folder, "capacitance")
    print("study: %s: input capacitance of %d cells, %d runs on %d workers"
          % (corner.name, len(entries), len(jobs), count))
    first = settled_values(entries, spice.run_all(jobs, init, count), corner, "capacitance")
    runs += len(jobs)
    capacitances = [input_capacitance(values, corner.vdd) for values in first]
    if min(capacitances) <= 0:
        raise CharacterizeError("an input charge at %s has the wrong sign" % corner.name)

    # delay into the cell's own input capacitance
    jobs = grid_jobs(entries, corner, template, models, [femto * 1e-3 for femto in capacitances], folder, "delay")
    print("study: %s: delay into each cell's own input capacitance, %d runs" % (corner.name, len(jobs)))
    delays = settled_values(entries, spice.run_all(jobs, init, count), corner, "delay")
    runs += len(jobs)

    # toggle rate, started from the delay
    driver = toggle.part(toggle.DRIVER, extracted / (toggle.DRIVER + ".spice"), "A", "X")
    load = toggle.part(toggle.LOAD, extracted / (toggle.LOAD + ".spice"), "A", "Y")
    estimates = {entry["part"].name: 1e3 / (2 * max(values["delay_rise"], values["delay_fall"]) * 1e9)
                 for entry, values in zip(entries, delays)}
    print("study: %s: toggle search of %d cells" % (corner.name, len(entries)))
    found = toggle.search([entry["part"] for entry in entries], driver, load, corner,
                          toggle.model_header(corner, models), estimates, Path(folder) / corner.name / "toggle",
                          init, count)
    runs += sum(item.runs for item in found)

    # rows
    rows = []
    for entry, capacitance, values, item in zip(entries, capacitances, delays, found):
        row = dict.fromkeys(FIELDS, "")
        if entry["sizing"] is not None:
            row.update(asdict(entry["sizing"]))
        row.update(cell=entry["cell"].name, source=entry["source"], corner=corner.name, area_um2=entry["area"],
                   input_ff=capacitance, load_ff=capacitance,
                   delay_rise_ns=values["delay_rise"] * 1e9, delay_fall_ns=values["delay_fall"] * 1e9,
                   slew_rise_ns=values["transition_rise"] * 1e9, slew_fall_ns=values["transition_fall"] * 1e9,
                   toggle_mhz=item.passed, runs=2 + item.runs)
        rows.append(row)
    rows.append(liberty_row(library, KIT_GATE, corner))
    return rows, runs


def check_area():
    """Fail unless the built layout of the drawn cell has the area that the study gives it."""
    path = Path("build/gds") / (EXTRACTED + ".gds")
    built = cells.layout_area(path, EXTRACTED)
    if abs(built - hold.area(hold.SIZING["1"])) > 1e-3:
        raise CharacterizeError("%s is %g um2, hold.area gives the drawn sizing %g um2 (run make gds)"
                                % (path, built, hold.area(hold.SIZING["1"])))
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.studies.hold", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: every one)")
    parser.add_argument("-o", "--out", default="build/study/hold")
    args = parser.parse_args(argv)
    started = time.perf_counter()
    count = min(MOST_WORKERS, spice.workers())
    out = Path(args.out)
    try:
        corners = kit.corners()
        names = args.corner or sorted(corners)
        missing = [name for name in names if name not in corners]
        if missing:
            raise CharacterizeError("corner %s is not in %s" % (", ".join(missing), kit.LIMITS))
        candidates = sizings()
        check_area()
        print("study: %d sizings of etl_hold_1, %s and the extracted cell at %s"
              % (len(candidates), KIT_GATE, ", ".join(names)))
        rows, runs = [], 0
        for name in names:
            found, spent = study(candidates, corners[name], out, count)
            rows += found
            runs += spent
    except (CharacterizeError, liberty.LibertyError) as error:
        print("study: error: %s" % error, file=sys.stderr)
        return 1
    seconds = time.perf_counter() - started
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.csv"
    with results.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    (out / "cost.json").write_text(json.dumps({"runs": runs, "seconds": round(seconds, 1), "workers": count,
                                               "corners": names}, indent=1) + "\n")
    print("study: wrote %d rows to %s" % (len(rows), results))
    print("study: %d ngspice runs in %.0f s wall time on %d workers" % (runs, seconds, count))
    return 0


if __name__ == "__main__":
    sys.exit(main())
