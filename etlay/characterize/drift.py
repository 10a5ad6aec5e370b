"""Liberty figures of one build against another."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from etlay import liberty
from etlay.characterize import cells, decks, kit, run, spice
from etlay.characterize.kit import CharacterizeError

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
KINDS = ("time", "energy", "capacitance", "leakage")
# a figure may move by 1%, and a delay or slew also by 1 ps
LIMIT = 0.01
FLOOR_NS = 0.001


class DriftError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    """One figure of a cell in both builds, with where it sits in its table."""
    kind: str
    cell: str
    place: str
    old: float
    new: float
    slew: float = None
    load: float = None
    table: tuple = field(default=(), compare=False)

    def excess(self):
        """The move over its bound; above 1 the figure moved past it."""
        bound = LIMIT * abs(self.old)
        if self.kind == "time":
            bound = max(bound, FLOOR_NS)
        if bound == 0:
            return 0.0 if self.new == self.old else math.inf
        return abs(self.new - self.old) / bound

    def text(self):
        where = "" if self.slew is None else ", input slew %g ns" % self.slew
        if self.load is not None:
            where += ", load %g pF" % self.load
        move = "%+.3f%%" % ((self.new / self.old - 1) * 100) if self.old else "from zero"
        return "%s %s%s: %.6g against %.6g (%s, %.2f of its bound)" % (
            self.cell, self.place, where, self.new, self.old, move, self.excess())


def _keyed(groups, what, key):
    found = {}
    for group in groups:
        name = key(group)
        if name in found:
            raise DriftError("%s holds two groups keyed %s" % (what, name))
        found[name] = group
    return found


def _label(group):
    return "%s when %s" % (group.get("related_pin", "").strip('"') or "-", group.get("when", "").strip('"') or "-")


def _tables(kind, cell, place, old_group, new_group, names):
    found = []
    for name in names:
        old_tables, new_tables = old_group.all(name), new_group.all(name)
        if len(old_tables) != len(new_tables):
            raise DriftError("%s %s has %d %s tables in one build and %d in the other"
                             % (cell, place, len(old_tables), name, len(new_tables)))
        for old_table, new_table in zip(old_tables, new_tables):
            old_rows, new_rows = old_table.table(), new_table.table()
            slews = old_table.vector("index_1")
            loads = old_table.vector("index_2") if "index_2" in old_table.complex else None
            if (new_table.vector("index_1") != slews
                    or (loads is not None and new_table.vector("index_2") != loads)
                    or [len(row) for row in old_rows] != [len(row) for row in new_rows]):
                raise DriftError("%s %s %s has other indices in the two builds" % (cell, place, name))
            for i, (old_row, new_row) in enumerate(zip(old_rows, new_rows)):
                for j, (old, new) in enumerate(zip(old_row, new_row)):
                    if loads is None:
                        slew, load = slews[j] if len(old_rows) == 1 else slews[i], None
                    else:
                        slew, load = slews[i], loads[j]
                    found.append(Entry(kind, cell, "%s %s" % (place, name), old, new, slew, load,
                                       (place.split()[1], old_group.get("related_pin", "").strip('"'),
                                        old_group.get("when", "").strip('"'), name, i, j)))
    return found


def entries(old_library, new_library, cells):
    """Every delay, slew, energy, capacitance and leakage figure of the cells in both libraries."""
    found = []
    for cell in cells:
        try:
            old_cell, new_cell = old_library.one("cell", cell), new_library.one("cell", cell)
            found.append(Entry("leakage", cell, "cell_leakage_power", old_cell.number("cell_leakage_power"),
                               new_cell.number("cell_leakage_power")))
            old_leaks = _keyed(old_cell.all("leakage_power"), cell, lambda group: group.get("when"))
            new_leaks = _keyed(new_cell.all("leakage_power"), cell, lambda group: group.get("when"))
            if sorted(old_leaks) != sorted(new_leaks):
                raise DriftError("%s has other leakage states in the two builds" % cell)
            for when in sorted(old_leaks):
                found.append(Entry("leakage", cell, "leakage when %s" % when.strip('"'),
                                   old_leaks[when].number("value"), new_leaks[when].number("value")))

            old_pins = {pin.name(): pin for pin in old_cell.all("pin")}
            new_pins = {pin.name(): pin for pin in new_cell.all("pin")}
            if sorted(old_pins) != sorted(new_pins):
                raise DriftError("%s has pins %s in one build and %s in the other"
                                 % (cell, " ".join(sorted(old_pins)), " ".join(sorted(new_pins))))
            for pin_name in sorted(old_pins):
                old_pin, new_pin = old_pins[pin_name], new_pins[pin_name]
                if old_pin.get("direction", "").strip('"') == "input":
                    for name in CAPACITANCES:
                        found.append(Entry("capacitance", cell, "pin %s %s" % (pin_name, name),
                                           old_pin.number(name), new_pin.number(name)))
                for group_kind, names, kind in (("timing", TIME_TABLES, "time"),
                                                ("internal_power", ENERGY_TABLES, "energy")):
                    old_groups = _keyed(old_pin.all(group_kind), "%s pin %s" % (cell, pin_name), _label)
                    new_groups = _keyed(new_pin.all(group_kind), "%s pin %s" % (cell, pin_name), _label)
                    if sorted(old_groups) != sorted(new_groups):
                        raise DriftError("%s pin %s has %s groups %s in one build and %s in the other"
                                         % (cell, pin_name, group_kind, sorted(old_groups), sorted(new_groups)))
                    for label in sorted(old_groups):
                        found += _tables(kind, cell, "pin %s %s %s" % (pin_name, group_kind, label),
                                         old_groups[label], new_groups[label], names)
        except liberty.LibertyError as error:
            raise DriftError("%s: %s" % (cell, error))
    return found


def worst(found, kind):
    """The entry of a kind that moved furthest past its bound, or None where there is none."""
    candidates = [entry for entry in found if entry.kind == kind]
    return max(candidates, key=lambda entry: entry.excess()) if candidates else None


def fine_figure(entry, corner, folder, extracted="build/extracted", layouts="build/gds", results="build/char"):
    """Simulate a time or energy entry once more at the fine step and ngspice's default tolerances, with
    the leakage of the characterisation, and return its figure.

    An entry of the output takes the greatest figure over its arc's side states, as the tables do. A
    pin's own internal power is walked as the characteriser walks it, the other quiet inputs at their
    normal level.
    """
    pin, related, when, table, i, j = entry.table
    cell = cells.describe(entry.cell, extracted=extracted, layouts=layouts)
    result_path = Path(results) / corner.name / entry.cell / "result.json"
    if not result_path.is_file():
        raise DriftError("%s does not exist (run make characterize)" % result_path)
    leakage_of, levels = run.leakage_lookup(json.loads(result_path.read_text())["leakage"])
    template = kit.template(liberty.read(kit.kit_liberty(corner)))
    run_folder = Path(folder) / entry.cell

    # a pin's own internal power, in a table of input slews alone
    if pin != cell.output:
        if entry.kind != "energy" or pin not in cell.quiet():
            raise DriftError("%s %s is no figure that the characteriser walks" % (entry.cell, entry.place))
        state = {name: (0 if literal.startswith("!") else 1) for literal in when.split("&")
                 for name in [literal.lstrip("!")]}
        for other in cell.quiet():
            if other != pin:
                state[other] = cell.normal.get(other, 0)
        slew = template.slews[j]
        deck, half = decks.pin_power(cell, pin, state, corner, template, kit.models(), slew, decks.FINE_STEP_NS, None)
        values, _ = spice.run(spice.Job(run_folder / ("pin_%s_%s_slew%d" % (pin, when.replace("!", "n"), j)), deck,
                                        decks.PIN_NAMES, decks.measured_until(half)), kit.spiceinit())
        rise, fall = run.pin_energies(values, pin, state, corner.vdd, half, leakage_of)
        return rise if table == "rise_power" else fall

    arcs = [arc for arc in cell.arcs if arc.related == related and arc.when == when]
    if len(arcs) != 1 or entry.kind not in ("time", "energy"):
        raise DriftError("%s has no single arc from %s when %s to simulate" % (entry.cell, related, when or "-"))
    figures = []
    for variant in arcs[0].variants():
        found = run.table_entry(cell, variant, corner, template, i, j, run_folder, leakage_of=leakage_of,
                                levels=levels, largest_step=decks.FINE_STEP_NS, tolerances=None)
        figures.append(found[table])
    return max(figures)


def explain(found, count, corner, folder, **paths):
    """Run the count entries that moved furthest past their bound at the fine step, and print each
    with the old and new figure. Returns the explained entries with their fine figures."""
    past = sorted((entry for entry in found if entry.excess() > 1 and entry.kind in ("time", "energy")),
                  key=lambda entry: entry.excess(), reverse=True)[:count]
    explained = []
    for entry in past:
        fine = fine_figure(entry, corner, folder, **paths)
        closer = "new" if abs(entry.new - fine) < abs(entry.old - fine) else "old"
        print("drift: %s; fine step %.6g, the %s figure is closer (new %+.2f%%, old %+.2f%% off the fine one)"
              % (entry.text(), fine, closer, (entry.new / fine - 1) * 100, (entry.old / fine - 1) * 100))
        explained.append((entry, fine))
    return explained


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.characterize.drift",
                                     description="Compare every figure of two Liberty files of the same cells.")
    parser.add_argument("old", help="the Liberty file to compare against")
    parser.add_argument("new", help="the Liberty file that was just built")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--explain", type=int, default=0, metavar="COUNT",
                        help="run the COUNT delay, slew and energy entries furthest past their bound again at the fine step")
    parser.add_argument("--corner", help="the corner of the two files, for --explain")
    parser.add_argument("--out", default="build/drift", help="run folder of --explain")
    args = parser.parse_args(argv)
    try:
        found = entries(liberty.read(args.old), liberty.read(args.new), args.cells)
    except (DriftError, liberty.LibertyError) as error:
        print("drift: error: %s" % error, file=sys.stderr)
        return 1
    past = 0
    for kind in KINDS:
        entry = worst(found, kind)
        if entry is None:
            print("drift: no %s figure" % kind)
            continue
        count = sum(1 for item in found if item.kind == kind and item.excess() > 1)
        total = sum(1 for item in found if item.kind == kind)
        past += count
        print("drift: %s, %d of %d past the bound, worst %s" % (kind, count, total, entry.text()))
    print("drift: %d figures, %d past 1%%%s" % (len(found), past, " or 1 ps"))
    if args.explain:
        try:
            corner = kit.corner(args.corner)
            explain(found, args.explain, corner, Path(args.out) / corner.name)
        except (DriftError, CharacterizeError, liberty.LibertyError) as error:
            print("drift: error: %s" % error, file=sys.stderr)
            return 1
    return 1 if past else 0


if __name__ == "__main__":
    sys.exit(main())
