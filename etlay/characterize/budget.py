"""Characterisation core-seconds of one build, and each stage's against its budget."""

import argparse
import json
import re
import sys
from pathlib import Path

LEDGER = "ledger.tsv"
# the plan's budget of each stage with the four central cells at tt and ss, in core-seconds
BUDGETS = (
    ("GDS and extraction", 150),
    ("characterisation of Etlay's cells", 600),
    ("block (one flow run, beside the characterisation)", 450),
    ("reference tests of the built views", 450),
    ("signoff's own checks, re-simulation and planted faults", 600 + 250),
    ("benches and the fault study", 700),
)
_STAGE = re.compile(r"^(\w+)\s+(\d+)s\s+(\d+) cores\s+exit (\d+)\s+(\S+) core-seconds$")
_BENCH = re.compile(r"^(\w+)_core_seconds = ([0-9.]+)$")


def collect(folder):
    """Read the ledger that every characterisation appends to."""
    path = Path(folder) / LEDGER
    if not path.is_file():
        return []
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("\t")
        try:
            corner, cell, runs, seconds = fields
            rows.append((corner, cell, int(runs), float(seconds)))
        except ValueError:
            raise ValueError("line %d of %s cannot be read: %r" % (number, path, line))
    return rows


def stages(path):
    """Read the stage table of the test stages: name, wall seconds, cores, exit code and core-seconds."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("the stage table %s does not exist" % path)
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = _STAGE.match(line.strip())
        if not match:
            raise ValueError("line %d of %s cannot be read: %r" % (number, path, line))
        name, wall, cores, code, core = match.groups()
        try:
            found[name] = (int(wall), int(cores), int(code), float(core))
        except ValueError:
            raise ValueError("line %d of %s has no core-seconds: %r" % (number, path, line))
    return found


def benches(folder):
    """The core-seconds that each bench printed in a signoff run, by bench and corner; None where a bench
    printed none."""
    found = {}
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        values = [float(match.group(2)) for match in map(_BENCH.match, log.read_text().splitlines()) if match]
        found[(bench, corner)] = sum(values) if values else None
    return found


def stage_budget(stage_times, ledger_seconds, bench_times):
    """Each budget row's core-seconds, from the stage table, the ledger and the benches."""
    def core(name):
        if name not in stage_times:
            raise ValueError("the stage table has no stage %s" % name)
        return stage_times[name][3]

    benches_total = sum(seconds for seconds in bench_times.values() if seconds is not None)
    measured = (
        core("gds") + core("build") - ledger_seconds,
        ledger_seconds,
        core("block"),
        core("reference") + core("timed"),
        core("signoff") - benches_total,
        benches_total,
    )
    return [(label, seconds, budget) for (label, budget), seconds in zip(BUDGETS, measured)]


def check_seconds(folder, name):
    """The wall seconds of one check in a signoff run's report.json."""
    path = Path(folder) / "report.json"
    try:
        return float(json.loads(path.read_text())["checks"][name]["seconds"])
    except FileNotFoundError:
        raise ValueError("the signoff report %s does not exist" % path)
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError("the signoff report %s has no time of its %s check: %s" % (path, name, error))


def print_budget(stage_path, signoff_folder, ledger_rows):
    stage_times = stages(stage_path)
    bench_times = benches(signoff_folder)
    if not bench_times:
        raise ValueError("the signoff run in %s holds no bench log" % signoff_folder)
    rows = stage_budget(stage_times, sum(row[3] for row in ledger_rows), bench_times)
    faults_wall = check_seconds(signoff_folder, "faults")
    print("%-58s %13s %8s" % ("stage", "core-seconds", "budget"))
    for label, seconds, budget in rows:
        print("%-58s %13.0f %8d" % (label, seconds, budget))
    # Only the stage as a whole is timed by core, so the planted faults show their wall time.
    print("  the planted faults (budget 250 of the %d above) took %.0f s of wall time in signoff's faults check"
          % (BUDGETS[4][1], faults_wall))
    for (bench, corner), seconds in sorted(bench_times.items()):
        shown = "%.1f" % seconds if seconds is not None else "none printed"
        print("  bench %-20s at %-3s %s core-seconds" % (bench, corner, shown))
    print("The budgets are the plan's for the four central cells at tt and ss; they gate nothing.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.characterize.budget",
                                     description="Print the runs and core-seconds of the characterisations since the ledger was emptied.")
    parser.add_argument("--results", default="build/char")
    parser.add_argument("--stages", help="the stage table of the test stages, to print each stage beside its budget")
    parser.add_argument("--signoff", default="build/signoff/etlay", help="the signoff run whose benches are counted")
    args = parser.parse_args(argv)
    try:
        rows = collect(args.results)
    except ValueError as error:
        print("budget: error: %s" % error, file=sys.stderr)
        return 1
    if not rows:
        print("budget: no cell was characterised in this build, every result was up to date")
    else:
        print("%-6s %-24s %6s %13s" % ("corner", "cell", "runs", "core-seconds"))
        for corner, cell, runs, seconds in rows:
            print("%-6s %-24s %6d %13.1f" % (corner, cell, runs, seconds))
        print("%-6s %-24s %6d %13.1f" % ("all", "", sum(row[2] for row in rows), sum(row[3] for row in rows)))
    if args.stages:
        try:
            print_budget(args.stages, args.signoff, rows)
        except ValueError as error:
            print("budget: error: %s" % error, file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
