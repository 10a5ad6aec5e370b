"""Characterisation core-seconds of one build."""

import argparse
import sys
from pathlib import Path

LEDGER = "ledger.tsv"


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.characterize.budget",
                                     description="Print the runs and core-seconds of the characterisations since the ledger was emptied.")
    parser.add_argument("--results", default="build/char")
    args = parser.parse_args(argv)
    try:
        rows = collect(args.results)
    except ValueError as error:
        print("budget: error: %s" % error, file=sys.stderr)
        return 1
    if not rows:
        print("budget: no cell was characterised in this build, every result was up to date")
        return 0
    print("%-6s %-24s %6s %13s" % ("corner", "cell", "runs", "core-seconds"))
    for corner, cell, runs, seconds in rows:
        print("%-6s %-24s %6d %13.1f" % (corner, cell, runs, seconds))
    print("%-6s %-24s %6d %13.1f" % ("all", "", sum(row[2] for row in rows), sum(row[3] for row in rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
