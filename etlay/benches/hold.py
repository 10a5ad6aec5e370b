"""Hold figure from the Liberty files."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from etlay import liberty
from etlay.characterize import cells, decks, kit, spice
from etlay.characterize.kit import CharacterizeError

KIT_GATE = "sg13g2_dlygate4sd3_1"
# the Liberty figure must lie this near a run of the netlist at the same entry, as signoff's arcs check asks
AGREE_SHARE = 0.05
AGREE_NS = 0.002
SETTLE_TRIES = 3


class HoldError(CharacterizeError):
    pass


@dataclass(frozen=True)
class Figure:
    """The lesser delay of a buffer into its own input capacitance, per area."""
    name: str
    rise_ns: float
    fall_ns: float
    capacitance_pf: float
    area_um2: float

    def delay_ns(self):
        return min(self.rise_ns, self.fall_ns)

    def per_area(self):
        """Picoseconds per square micrometre."""
        return self.delay_ns() * 1e3 / self.area_um2


def figure(library, name, input_pin="A", output_pin="X"):
    """Read the figure at the table's smallest input slew and a load of the cell's own input pin.

    OpenROAD's hold repair ranks buffers by their delay into their own input pin, but at an input slew and
    over corners of its own, so this is the figure at the entry that the project states.
    """
    try:
        cell = library.one("cell", name)
        area = cell.number("area")
        capacitance = cell.one("pin", input_pin).number("capacitance")
        timing = liberty.normal_timing(library, name, output_pin)
        if timing.get("related_pin", "").strip('"') != input_pin:
            raise HoldError("%s: the timing group of %s is not related to %s" % (name, output_pin, input_pin))
        rise = liberty.value_at(timing, "cell_rise", None, capacitance)
        fall = liberty.value_at(timing, "cell_fall", None, capacitance)
    except liberty.LibertyError as error:
        raise HoldError("%s: %s" % (name, error))
    if area <= 0 or capacitance <= 0 or rise <= 0 or fall <= 0:
        raise HoldError("%s has an area, capacitance or delay that is not positive" % name)
    return Figure(name, rise, fall, capacitance, area)


def simulate(name, netlist, corner, template, load_pf, folder):
    """Run the netlist once at the figure's entry.

    Returns its rise and fall delay, its pin A capacitance and the run count.
    """
    path = Path(netlist)
    if not path.is_file():
        raise HoldError("the netlist %s of %s does not exist" % (path, name))
    arc = cells.Arc("A", "positive_unate")
    cell = cells.Cell(name, path, cells.ports(path, name), ["A"], "X", "A", "", 0.0, [arc])
    slew = template.slews[0]
    ramp = max(template.ramp(slew, "rise"), template.ramp(slew, "fall"))
    half = ramp + decks.window(load_pf)

    # widen the window as the characteriser does where X has not settled
    for attempt in range(1, SETTLE_TRIES + 1):
        deck = decks.grid(cell, arc, corner, template, kit.models(), slew, load_pf, half,
                          decks.COARSE_STEP_NS, decks.TOLERANCES)
        values, _ = spice.run(spice.Job(Path(folder) / ("try%d" % attempt), deck, decks.GRID_NAMES,
                                        decks.measured_until(half)), kit.spiceinit())
        if decks.settled(values, arc, corner.vdd):
            break
        half *= 2
    else:
        raise HoldError("%s at %s: X had not settled after %d tries" % (name, corner.name, SETTLE_TRIES))
    capacitance = (values["charge_input_second"] - values["charge_input_first"]) / 2 / corner.vdd * 1e12
    return values["delay_rise"] * 1e9, values["delay_fall"] * 1e9, capacitance, attempt


def disagreements(figure_found, rise_ns, fall_ns, share=AGREE_SHARE, floor_ns=AGREE_NS):
    """List each edge whose Liberty delay lies further from the run than the share or the floor allows."""
    found = []
    for edge, table, run in (("rise", figure_found.rise_ns, rise_ns), ("fall", figure_found.fall_ns, fall_ns)):
        if abs(table - run) > max(share * abs(run), floor_ns):
            found.append("%s %.4f ns in the Liberty against %.4f ns in ngspice" % (edge, table, run))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.benches.hold", description=__doc__.split("\n")[0])
    parser.add_argument("cell", help="the Etlay cell")
    parser.add_argument("--kit-gate", default=KIT_GATE)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="a corner of the limits file (default: SIGNOFF_CORNER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the netlist that holds the cell (default: SIGNOFF_NETLIST, else build/extracted)")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/bench/hold")
    parser.add_argument("--limits", default=str(kit.LIMITS))
    args = parser.parse_args(argv)
    try:
        corner = kit.corner(args.corner, args.limits)
        own_path = Path(args.lib_dir) / ("etlay_%s.lib" % corner.label())
        if not own_path.is_file():
            raise HoldError("the Liberty %s does not exist" % own_path)
        ours = figure(liberty.read(own_path), args.cell)
        kit_library = liberty.read(kit.kit_liberty(corner))
        theirs = figure(kit_library, args.kit_gate)

        # Run the cell's netlist at the same entry, so that the Liberty figure is checked against it.
        netlist = args.netlist or "build/extracted/%s.spice" % args.cell
        before = spice.child_seconds()
        rise, fall, capacitance, runs = simulate(args.cell, netlist, corner, kit.template(kit_library),
                                                 ours.capacitance_pf, Path(args.out) / "hold" / corner.name)
        core_seconds = spice.child_seconds() - before
        print("hold: %s in ngspice from %s: rise %.4f ns, fall %.4f ns, pin A %.4f fF"
              % (args.cell, netlist, rise, fall, capacitance * 1e3))
        print("hold: %d run%s, %.1f core-seconds" % (runs, "" if runs == 1 else "s", core_seconds))
        faults = disagreements(ours, rise, fall)
        if faults:
            raise HoldError("the Liberty of %s disagrees with its netlist at the figure's entry: %s"
                            % (args.cell, "; ".join(faults)))
    except (CharacterizeError, liberty.LibertyError) as error:
        print("hold: error: %s" % error, file=sys.stderr)
        return 1

    # report
    print("hold: %s at %s, input slew of the first table row, load of the own pin A" % (args.cell, corner.name))
    for label, item in (("", ours), ("kit_", theirs)):
        print("hold: %s rise %.4f ns, fall %.4f ns, pin A %.4f fF, area %.4f um2"
              % (item.name, item.rise_ns, item.fall_ns, item.capacitance_pf * 1e3, item.area_um2))
        print("%sdelay_ns = %.4f" % (label, item.delay_ns()))
        print("%sdelay_per_area_ps_um2 = %.3f" % (label, item.per_area()))
    print("simulated_delay_ns = %.4f" % min(rise, fall))
    print("simulated_capacitance_ff = %.4f" % (capacitance * 1e3))
    print("hold_core_seconds = %.1f" % core_seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
