"""Fault bench."""

import argparse
import os
import sys
from pathlib import Path

from etlay import faults
from etlay.benches import testmode, toggle
from etlay.characterize import kit, spice
from etlay.characterize.kit import CharacterizeError


def describe(verdict):
    """One line on a judged fault: its best vector and, at each resistance, its weakest application."""
    device = verdict.device
    parts = []
    for application in verdict.applications:
        fall = ", current fall not counted" if application.current == "fall" else ""
        parts.append("%s after A=%d: capture good %.4f V faulty %.4f V, supply good %.4g uA faulty %.4g uA%s, %s"
                     % (faults.ohm_text(application.ohms), application.prior, application.good.capture_v,
                        application.faulty.capture_v, application.good.idd_a * 1e6,
                        application.faulty.idd_a * 1e6, fall,
                        "by " + application.by if application.by else "not shown"))
    return "%s %s (%s %s %s %s) A=%d T=%d D=%d: %s; %s" % (
        faults.KIND_NAMES[verdict.kind], device.name, device.model, device.drain, device.gate, device.source,
        verdict.vector[0], verdict.vector[1], verdict.vector[2], "; ".join(parts),
        "detected" if verdict.detected else "MISSED")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.faults",
                                     description="Inject stuck-open and stuck-on faults into every transistor "
                                                 "of a test-mode cell and judge single-vector detection.")
    parser.add_argument("cell", help="the Etlay test-mode cell")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="a corner of the limits file (default: SIGNOFF_CORNER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the netlist that holds the cell (default: SIGNOFF_NETLIST, else build/extracted)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--cdl", help="the cell's schematic, which names each transistor's drain "
                                      "(default: cells/CELL/CELL.cdl)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder (default: SIGNOFF_DIR, else build/bench/faults_CELL/CORNER)")
    parser.add_argument("--limits", default=str(kit.LIMITS))
    parser.add_argument("--step-ns", type=float, default=faults.STEP_NS,
                        help="the transient's largest time step (default: %(default)g ns, a hundredth of the period)")
    args = parser.parse_args(argv)
    try:
        corner = kit.corner(args.corner, args.limits)
        if not 0 < args.step_ns <= faults.PERIOD_NS / 10:
            raise faults.FaultError("a time step of %g ns is not between 0 and a tenth of the %g ns period"
                                    % (args.step_ns, faults.PERIOD_NS))
        out = Path(args.out or Path("build/bench") / ("faults_" + args.cell) / corner.name)
        netlist = args.netlist or str(Path(args.extracted) / (args.cell + ".spice"))
        cdl = args.cdl or str(Path("cells") / args.cell / (args.cell + ".cdl"))
        cell, matched = faults.oriented(testmode.read_netlist(netlist, args.cell),
                                        faults.schematic_devices(cdl, args.cell))
        kit_netlists = [testmode.kit_netlist(name, args.extracted) for name in (faults.CAPTURE, faults.D_DRIVER)]
        every = faults.faults(cell)
        print("faults: %s at %s, %d transistors, %d faults, %d vectors after both prior states, "
              "%d good cells on D through %s"
              % (args.cell, corner.name, len(cell.devices()), len(every), len(faults.VECTORS),
                 faults.D_CELLS, faults.D_DRIVER))

        # drains from the schematic
        print("faults: drains from %s" % cdl)
        for device in cell.devices():
            written = cell.lines[device.index].split()
            print("faults: %s is %s, drain %s on its %s channel terminal"
                  % (device.name, matched[device.name].name, device.drain,
                     "first" if written[1] == device.drain else "second"))

        header_file = os.environ.get("SIGNOFF_HEADER")
        header = toggle.signoff_header(header_file) if header_file else toggle.model_header(corner, kit.models())
        before = spice.child_seconds()
        good, faulty, runs, seconds = faults.simulate(cell, corner, header, kit_netlists, out / "runs",
                                                      kit.spiceinit(), step_ns=args.step_ns)
        core_seconds = spice.child_seconds() - before
        verdicts = faults.judge(cell, good, faulty, corner.vdd)
        found = faults.figures(verdicts)
        faults.write_record(out / "faults.json", faults.record(verdicts, found, corner, runs, seconds))
    except CharacterizeError as error:
        print("faults: error: %s" % error, file=sys.stderr)
        return 1
    for verdict in verdicts:
        print("faults: %s" % describe(verdict))
    misses = [verdict for verdict in verdicts if not verdict.detected]
    print("faults: %d of %d faults detected, %d missed" % (len(verdicts) - len(misses), len(verdicts), len(misses)))
    print("faults: %d runs, %.1f core-seconds (%.1f s of the runs' wall time added up)"
          % (runs, core_seconds, seconds))
    for name, value in found.items():
        print("%s = %.4f" % (name, value))
    print("faults_runs = %d" % runs)
    # The runs' wall seconds are core-seconds only while each run has a core of its own.
    print("faults_run_s = %.1f" % seconds)
    print("faults_core_seconds = %.1f" % core_seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
