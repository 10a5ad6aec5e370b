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
# input slew entry of the runs, that of the Verilog delays; every load of the table is run
SLEW_ENTRY = 1
# the entry that the Liberty files are read at, as a second simulation of one penalty point
CHECK_LOAD_ENTRY = 1
# the penalty from the Liberty tables must lie this near the bench's, in percentage points
AGREE_POINTS = 1.0
SETTLE_TRIES = 3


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
    """Rise and fall delay at each load of the slew entry, the slowest side state of each."""
    slew = template.slews[SLEW_ENTRY]
    ramp = max(template.ramp(slew, "rise"), template.ramp(slew, "fall"))
    keys = [(arc, j, load) for arc in cell.arcs for j, load in enumerate(template.loads)]
    halves = {index: ramp + decks.window(load) for index, (_, _, load) in enumerate(keys)}
    found = {}
    pending = list(range(len(keys)))
    for attempt in range(1, SETTLE_TRIES + 1):
        jobs = []
        for index in pending:
            arc, j, load = keys[index]
            deck = decks.grid(cell, arc, corner, template, kit.models(), slew, load, halves[index],
                              decks.step(ramp, load))
            jobs.append(spice.Job(Path(folder) / cell.name / arc.label() / ("load%d_try%d" % (j, attempt)),
                                  deck, decks.GRID_NAMES, decks.measured_until(halves[index])))
        outcomes = spice.run_all(jobs, kit.spiceinit(), count)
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
        raise PenaltyError("%s at %s: X had not settled after %d tries" % (cell.name, corner.name, SETTLE_TRIES))
    table = {}
    for index, values in found.items():
        _, j, _ = keys[index]
        rise, fall = values["delay_rise"] * 1e9, values["delay_fall"] * 1e9
        old = table.get(j, (0.0, 0.0))
        table[j] = (max(old[0], rise), max(old[1], fall))
    return [table[j] for j in range(len(template.loads))]


def penalties(test_delays, base_delays):
    """Each load's rise and fall penalty in percent of the base cell's delay."""
    if len(test_delays) != len(base_delays) or not test_delays:
        raise PenaltyError("the two cells were run at %d and %d loads" % (len(test_delays), len(base_delays)))
    found = []
    for (test_rise, test_fall), (base_rise, base_fall) in zip(test_delays, base_delays):
        if min(test_rise, test_fall, base_rise, base_fall) <= 0:
            raise PenaltyError("a delay that is not positive cannot give a penalty")
        found.append(((test_rise / base_rise - 1) * 100, (test_fall / base_fall - 1) * 100))
    return found


def liberty_penalty(library, test_cell, base_cell, slew_entry=SLEW_ENTRY, load_entry=CHECK_LOAD_ENTRY):
    """The rise and fall penalty from the tables of both cells at one entry, !T arc."""
    try:
        timings = library.one("cell", test_cell).one("pin", "X").all("timing")
        if len(timings) < 2:
            raise PenaltyError("%s has %d timing groups on X, not one for each mode" % (test_cell, len(timings)))
        normal = liberty.normal_timing(library, test_cell, "X")
        base = liberty.only_timing(library, base_cell, "X")
        found = []
        for table in ("cell_rise", "cell_fall"):
            test_value = normal.one(table).table()[slew_entry][load_entry]
            base_value = base.one(table).table()[slew_entry][load_entry]
            found.append((test_value / base_value - 1) * 100)
    except liberty.LibertyError as error:
        raise PenaltyError(str(error))
    return tuple(found)


def disagreements(bench, tables, points=AGREE_POINTS):
    """Each edge whose penalty from the bench lies more than points from that of the tables."""
    return ["%s %+.2f%% in the bench against %+.2f%% in the Liberty tables" % (edge, ours, theirs)
            for edge, ours, theirs in zip(("rise", "fall"), bench, tables) if abs(ours - theirs) > points]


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
        print("penalty: %s against %s at %s, input slew %g ns, %d loads"
              % (args.cell, base_name, corner.name, template.slews[SLEW_ENTRY], len(template.loads)))
        test_delays = delays(test_cell, corner, template, folder)
        base_delays = delays(base_cell, corner, template, folder)
        found = penalties(test_delays, base_delays)
        for load, (test, base, (rise, fall)) in zip(template.loads, zip(test_delays, base_delays, found)):
            print("penalty: load %g pF: rise %.4f against %.4f ns (%+.2f%%), fall %.4f against %.4f ns (%+.2f%%)"
                  % (load, test[0], base[0], rise, test[1], base[1], fall))

        # second simulation of one point: the characteriser's tables of both cells
        own_path = Path(args.lib_dir) / ("etlay_%s.lib" % corner.label())
        if not own_path.is_file():
            raise PenaltyError("the Liberty %s does not exist" % own_path)
        from_tables = liberty_penalty(liberty.read(own_path), args.cell, base_name)
        at_entry = found[CHECK_LOAD_ENTRY]
        print("penalty: at load %g pF the bench gives rise %+.2f%% and fall %+.2f%%, the Liberty tables "
              "rise %+.2f%% and fall %+.2f%%" % ((template.loads[CHECK_LOAD_ENTRY],) + at_entry + from_tables))
        faults = disagreements(at_entry, from_tables)
        if faults:
            raise PenaltyError("at load %g pF the penalty disagrees: %s"
                               % (template.loads[CHECK_LOAD_ENTRY], "; ".join(faults)))

        test_area = cells.layout_area(Path(args.layouts) / (args.cell + ".gds"), args.cell)
        base_area = cells.layout_area(Path(args.layouts) / (base_name + ".gds"), base_name)
    except (CharacterizeError, liberty.LibertyError) as error:
        print("penalty: error: %s" % error, file=sys.stderr)
        return 1
    print("penalty: area %.4f against %.4f um2" % (test_area, base_area))
    print("delay_penalty_pct = %.3f" % max(max(pair) for pair in found))
    print("liberty_penalty_pct = %.3f" % max(from_tables))
    print("area_penalty_pct = %.3f" % ((test_area / base_area - 1) * 100))
    return 0


if __name__ == "__main__":
    sys.exit(main())
