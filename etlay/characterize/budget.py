"""Characterisation core-seconds of the results on disk."""

import argparse
import json
import sys
from pathlib import Path


def collect(folder):
    rows = []
    for path in sorted(Path(folder).glob("*/*/result.json")):
        try:
            result = json.loads(path.read_text())
            rows.append((result["corner"], result["cell"], int(result["runs"]), float(result["core_seconds"])))
        except (ValueError, KeyError, TypeError) as error:
            raise ValueError("result %s cannot be read: %s" % (path, error))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.characterize.budget",
                                     description="Print the runs and core-seconds of every characterisation result.")
    parser.add_argument("--results", default="build/char")
    args = parser.parse_args(argv)
    try:
        rows = collect(args.results)
    except ValueError as error:
        print("budget: error: %s" % error, file=sys.stderr)
        return 1
    if not rows:
        print("budget: error: no characterisation result under %s" % args.results, file=sys.stderr)
        return 1
    print("%-6s %-24s %6s %13s" % ("corner", "cell", "runs", "core-seconds"))
    for corner, cell, runs, seconds in rows:
        print("%-6s %-24s %6d %13.1f" % (corner, cell, runs, seconds))
    print("%-6s %-24s %6d %13.1f" % ("all", "", sum(row[2] for row in rows), sum(row[3] for row in rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
