"""Delay and area penalty of the test path."""

import argparse
import os
import sys
from pathlib import Path

from etlay import liberty
from etlay.characterize import cells, decks, kit, spice
from etlay.characterize.kit import CharacterizeError

# the delay cell that each test-mode cell adds its test path to
BASE = {"etl_dlyt2_1": "etl_dly2_1", "etl_dlyt4_1": "etl_dly4_1"}
# the penalty from the Liberty tables at each checked entry must lie this near the bench's, in points
AGREE_POINTS = 1.0
SETTLE_TRIES = 3
EDGES = ("rise", "fall")


class PenaltyError(CharacterizeError):
    pass


def describe(name, netlist, test_mode):
    """A cell for the grid deck: the normal-mode arc, at each level of D for a test-mode cell."""
    path = Path(netlist)
    if not path.is_file():
        raise PenaltyError("the netlist %s of %s does not exist" % (path, name))
    if test_mode:
        arcs = [cells.Arc("A", "positive_unate", "!T", {"T": 0, "D": level}) for level in (0, 1)]
        inputs = ["A", "T", "D"]
    else:
        arcs = [cells.Arc("A", "positive_unate")]
        inputs = ["A"]
    return cells.Cell(name, path, cells.ports(path, name), inputs, "X", "A", "", 0.0, arcs)


def delays(cell, corner, template, folder, count=None):
    """Rise and fall delay at every entry of the table, the slowest side state of each, with the
    count of runs and their seconds.
    """
    keys = [(arc, i, j) for arc in cell.arcs
            for i in range(len(template.slews)) for j in range(len(template.loads))]
    ramps = [max(template.ramp(slew, "rise"), template.ramp(slew, "fall")) for slew in template.slews]
    halves = {index: ramps[i] + decks.window(template.loads[j]) for index, (_, i, j) in enumerate(keys)}
    found = {}
    runs, seconds = 0, 0.0
    pending = list(range(len(keys)))
    for attempt in range(1, SETTLE_TRIES + 1):
        jobs = []
        for index in pending:
            arc, i, j = keys[index]
            slew, load = template.slews[i], template.loads[j]
            deck = decks.grid(cell, arc, corner, template, kit.models(), slew, load, halves[index],
                              decks.COARSE_STEP_NS, decks.TOLERANCES)
            folder_name = "slew%d_load%d_try%d" % (i, j, attempt)
            jobs.append(spice.Job(Path(folder) / cell.name / arc.label() / folder_name,
                                  deck, decks.GRID_NAMES, decks.measured_until(halves[index])))
        outcomes = spice.run_all(jobs, kit.spiceinit(), count)
        runs += len(jobs)
        seconds += sum(spent for _, spent in outcomes)
        unsettled = []
        for index, (values, _) in zip(pending, outcomes):
            if decks.settled(values, keys[index][0], corner.vdd):
                found[index] = values
            else:
                halves[index] *= 2
                unsettled.append(index)
        pending = unsettled
        if not pending:
            break
    if pending:
        _, i, j = keys[pending[0]]
        raise PenaltyError("%s at %s: X had not settled after %d tries at slew %g ns, load %g pF"
                           % (cell.name, corner.name, SETTLE_TRIES, template.slews[i], template.loads[j]))

    # take the slowest side state at each entry
    table = [[(0.0, 0.0)] * len(template.loads) for _ in template.slews]
    for index, values in found.items():
        _, i, j = keys[index]
        rise, fall = values["delay_rise"] * 1e9, values["delay_fall"] * 1e9
        old = table[i][j]
        table[i][j] = (max(old[0], rise), max(old[1], fall))
    return table, runs, seconds


def penalties(test_delays, base_delays):
    """The rise and fall penalty at each entry, in percent of the base cell's delay."""
    test_shape, base_shape = [len(row) for row in test_delays], [len(row) for row in base_delays]
    if test_shape != base_shape or not test_shape or 0 in test_shape:
        raise PenaltyError("the two cells were run at entries of rows %s and %s" % (test_shape, base_shape))
    found = []
    for test_row, base_row in zip(test_delays, base_delays):
        row = []
        for (test_rise, test_fall), (base_rise, base_fall) in zip(test_row, base_row):
            if min(test_rise, test_fall, base_rise, base_fall) <= 0:
                raise PenaltyError("a delay that is not positive cannot give a penalty")
            row.append(((test_rise / base_rise - 1) * 100, (test_fall / base_fall - 1) * 100))
        found.append(row)
    return found


def worst(found, edges=EDGES):
    """The greatest penalty over every entry of the given edges, as (percent, edge, slew index, load index);
    the first in table order wins a tie.
    """
    best = None
    for i, row in enumerate(found):
        for j, pair in enumerate(row):
            for edge, value in zip(EDGES, pair):
                if edge in edges and (best is None or value > best[0]):
                    best = (value, edge, i, j)
    if best is None:
        raise PenaltyError("no penalty was found")
    return best


def _entry(timing, table, slew, load):
    """A table's value at an input slew and load that its indices hold."""
    loads, row = liberty.row_at_slew(timing, table, slew)
    found = [index for index, value in enumerate(loads) if abs(value - load) <= 1e-9]
    if len(found) != 1:
        raise PenaltyError("table %s holds no entry at slew %g ns and load %g pF" % (table, slew, load))
    return row[found[0]]


def liberty_penalty(library, test_cell, base_cell, slew, load):
    """The rise and fall penalty from the tables of both cells at one entry, !T arc."""
    try:
        timings = library.one("cell", test_cell).one("pin", "X").all("timing")
        if len(timings) < 2:
            raise PenaltyError("%s has %d timing groups on X, not one for each mode" % (test_cell, len(timings)))
        normal = liberty.normal_timing(library, test_cell, "X")
        base = liberty.only_timing(library, base_cell, "X")
        found = []
        for table in ("cell_rise", "cell_fall"):
            test_value = _entry(normal, table, slew, load)
            base_value = _entry(base, table, slew, load)
            if min(test_value, base_value) <= 0:
                raise PenaltyError("%s holds a delay that is not positive at slew %g ns and load %g pF"
                                   % (table, slew, load))
            found.append((test_value / base_value - 1) * 100)
    except liberty.LibertyError as error:
        raise PenaltyError(str(error))
    return tuple(found)


def checked_entries(found):
    """The entries whose penalties the Liberty tables must repeat: the worst and each edge's own worst."""
    entries = []
    for edges in (EDGES, ("rise",), ("fall",)):
        _, _, i, j = worst(found, edges)
        if (i, j) not in entries:
            entries.append((i, j))
    return entries


def disagreements(bench, tables, points=AGREE_POINTS):
    """Each edge whose penalty from the bench lies more than points from that of the tables."""
    return ["%s %+.2f%% in the bench against %+.2f%% in the Liberty tables" % (edge, ours, theirs)
            for edge, ours, theirs in zip(EDGES, bench, tables) if abs(ours - theirs) > points]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.benches.penalty", description=__doc__.split("\n")[0])
    parser.add_argument("cell", help="the Etlay test-mode cell")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="a corner of the limits file (default: SIGNOFF_CORNER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the netlist that holds the cell (default: SIGNOFF_NETLIST, else build/extracted)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--layouts", default="build/gds")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/bench/penalty")
    parser.add_argument("--limits", default=str(kit.LIMITS))
    args = parser.parse_args(argv)
    try:
        if args.cell not in BASE:
            raise PenaltyError("%s is not a test-mode cell (known: %s)" % (args.cell, ", ".join(sorted(BASE))))
        base_name = BASE[args.cell]
        corner = kit.corner(args.corner, args.limits)
        template = kit.template(liberty.read(kit.kit_liberty(corner)))
        netlist = args.netlist or str(Path(args.extracted) / (args.cell + ".spice"))
        test_cell = describe(args.cell, netlist, True)
        base_cell = describe(base_name, Path(args.extracted) / (base_name + ".spice"), False)
        folder = Path(args.out) / "penalty" / corner.name
        print("penalty: %s against %s at %s, %d input slews by %d loads, both edges"
              % (args.cell, base_name, corner.name, len(template.slews), len(template.loads)))
        before = spice.child_seconds()
        test_delays, test_runs, test_seconds = delays(test_cell, corner, template, folder)
        base_delays, base_runs, base_seconds = delays(base_cell, corner, template, folder)
        core_seconds = spice.child_seconds() - before
        found = penalties(test_delays, base_delays)
        for i, slew in enumerate(template.slews):
            for j, load in enumerate(template.loads):
                test, base, (rise, fall) = test_delays[i][j], base_delays[i][j], found[i][j]
                print("penalty: slew %g ns, load %g pF: rise %.4f against %.4f ns (%+.2f%%), "
                      "fall %.4f against %.4f ns (%+.2f%%)"
                      % (slew, load, test[0], base[0], rise, test[1], base[1], fall))
        print("penalty: %d runs, %.1f core-seconds (%.1f s of the runs' wall time added up)"
              % (test_runs + base_runs, core_seconds, test_seconds + base_seconds))
        value, edge, i, j = worst(found)
        slew, load = template.slews[i], template.loads[j]
        print("penalty: worst %+.2f%% on the %s edge at slew %g ns and load %g pF"
              % (value, "rising" if edge == "rise" else "falling", slew, load))

        # second simulation: the characteriser's tables of both cells at the worst entry of either edge
        own_path = Path(args.lib_dir) / ("etlay_%s.lib" % corner.label())
        if not own_path.is_file():
            raise PenaltyError("the Liberty %s does not exist" % own_path)
        library = liberty.read(own_path)
        for entry_i, entry_j in checked_entries(found):
            entry_slew, entry_load = template.slews[entry_i], template.loads[entry_j]
            tables = liberty_penalty(library, args.cell, base_name, entry_slew, entry_load)
            if (entry_i, entry_j) == (i, j):
                from_tables = tables
            print("penalty: at slew %g ns and load %g pF the bench gives rise %+.2f%% and fall %+.2f%%, "
                  "the Liberty tables rise %+.2f%% and fall %+.2f%%"
                  % ((entry_slew, entry_load) + found[entry_i][entry_j] + tables))
            faults = disagreements(found[entry_i][entry_j], tables)
            if faults:
                raise PenaltyError("at slew %g ns and load %g pF the penalty disagrees: %s"
                                   % (entry_slew, entry_load, "; ".join(faults)))

        test_area = cells.layout_area(Path(args.layouts) / (args.cell + ".gds"), args.cell)
        base_area = cells.layout_area(Path(args.layouts) / (base_name + ".gds"), base_name)
    except (CharacterizeError, liberty.LibertyError) as error:
        print("penalty: error: %s" % error, file=sys.stderr)
        return 1
    print("penalty: area %.4f against %.4f um2" % (test_area, base_area))
    print("delay_penalty_pct = %.3f" % value)
    print("delay_penalty_rise_pct = %.3f" % worst(found, ("rise",))[0])
    print("delay_penalty_fall_pct = %.3f" % worst(found, ("fall",))[0])
    print("delay_penalty_slew_ns = %g" % slew)
    print("delay_penalty_load_pf = %g" % load)
    print("liberty_penalty_pct = %.3f" % from_tables[EDGES.index(edge)])
    print("area_penalty_pct = %.3f" % ((test_area / base_area - 1) * 100))
    print("penalty_core_seconds = %.1f" % core_seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
