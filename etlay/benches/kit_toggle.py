"""Committed toggle rates of the kit gates."""

import argparse
import sys
from pathlib import Path

from etlay import liberty
from etlay.benches import toggle
from etlay.characterize import kit, spice
from etlay.characterize.kit import CharacterizeError

COMMAND = "build/venv/bin/python -m etlay.benches.kit_toggle"


def title(output):
    return "%s (%s -o %s); do not edit." % (toggle.MADE_BY, COMMAND, output)


def rate_text(frequency):
    return "%.2f" % frequency


def corner_rows(corner, gates, extracted, folder, count=None):
    """Search each gate alone and in a chain at one corner, and run its check point at the written rate.

    Returns the rows of the corner and the run count.
    """
    header = toggle.model_header(corner, kit.models())
    kit_library = liberty.read(kit.kit_liberty(corner))
    load_pf = toggle.load_capacitance(kit_library)
    parts = [toggle.part(name, extracted / (name + ".spice"), "A", "X") for name in gates]
    driver = toggle.part(toggle.DRIVER, extracted / (toggle.DRIVER + ".spice"), "A", "X")
    load = toggle.part(toggle.LOAD, extracted / (toggle.LOAD + ".spice"), "A", "Y")
    estimates = {name: toggle.estimate_mhz(kit_library, name, "X", load_pf) for name in gates}
    print("kit_toggle: %s at %s, estimates %s MHz"
          % (", ".join(gates), corner.name, ", ".join("%.1f" % estimates[name] for name in gates)))
    found = toggle.search(parts, driver, load, corner, header, estimates, folder, kit.spiceinit(), count,
                          chains=(1, toggle.CHAIN))
    points = [(item.dut, item.chain, float(rate_text(item.passed))) for item in found]
    simulated = toggle.check_points(points, driver, load, corner, header, folder, kit.spiceinit(), count)
    rows = []
    for item, (_, _, rate), (high, low) in zip(found, points, simulated):
        print("kit_toggle: %s at %s passes %.2f MHz and fails %.2f MHz, %d runs, widened %d times; "
              "at %s MHz the least high level is %.4f V and the greatest low level %.4f V"
              % (item.label(), corner.name, item.passed, item.failed, item.runs, item.widenings, rate_text(rate),
                 high, low))
        # Check the written rate, because it is rounded from the highest frequency that passed.
        if high < toggle.HIGH * corner.vdd or low > toggle.LOW * corner.vdd:
            raise toggle.ToggleError("%s at %s does not swing at the written rate %s MHz"
                                     % (item.label(), corner.name, rate_text(rate)))
        rows.append([corner.name, item.dut.name, str(item.chain), rate_text(rate), rate_text(item.failed),
                     "%.6g" % high, "%.6g" % low])
    return rows, sum(item.runs for item in found) + len(points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.benches.kit_toggle", description=__doc__.split("\n")[0])
    parser.add_argument("-o", "--output", default=str(toggle.KIT_FIGURES))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/kit_toggle", help="the folder of the ngspice runs")
    parser.add_argument("--limits", default=str(kit.LIMITS))
    args = parser.parse_args(argv)
    rows, runs = [], 0
    before = spice.child_seconds()
    output = Path(args.output)
    try:
        corners = kit.corners(args.limits)
        for corner in corners.values():
            found, count = corner_rows(corner, list(toggle.KIT_GATES), Path(args.extracted),
                                       Path(args.out) / corner.name)
            rows += found
            runs += count
        lines = [title(args.output), ",".join(toggle.COLUMNS)] + [",".join(row) for row in rows]
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text("\n".join(lines) + "\n")

        # read the file back as the toggle bench reads it
        toggle.kit_figures(output, corners, toggle.KIT_GATES)
    except (CharacterizeError, liberty.LibertyError) as error:
        print("kit_toggle: error: %s" % error, file=sys.stderr)
        return 1
    print("kit_toggle: %d runs, %.1f core-seconds" % (runs, spice.child_seconds() - before))
    print("kit_toggle: wrote %d rows to %s" % (len(rows), output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
