"""Hold-fix trial reader."""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from etlay.block import BlockError, netlist_instances

STAGES = (("cts", "logs/4_1_cts.log"), ("grt", "logs/5_1_grt.log"))
FINAL = "6_final.v"

# trial hook lines
MARK = "etlay trial: "
REPORT = MARK + "report_buffers before repair_timing"
BEFORE = MARK + "worst hold slack before repair_timing"
AFTER = MARK + "worst hold slack after repair_timing"

# report_buffers lines
COUNT = re.compile(r"There are (\d+) buffers that are not marked as dont-use\b.*")
HEADER = re.compile(r"Cell\s+Drive\s+Drive\s+Leak\s+Site\s+Cell\s+VT")
RULE = re.compile(r"-{20,}")
ROW = re.compile(r"(\S+)\s+\d+(?:\.\d+)?\s+\S+\s+\S+\s+\d+\s+(\S+)(?:\s+\S+)?")
CANDIDATE = re.compile(r"\[DEBUG RSZ-resizer\] (\S+) added to hold buffer")
HOLD_REPORT = "Hold Buffer Report:"
CHOSEN = re.compile(r"(\S+) is the buffer chosen for hold fixing")

# repair lines
SLACK = re.compile(r"worst slack min (\S+)")
COMMAND = re.compile(r"repair_timing(?:\s.*)?")
MARGIN = re.compile(r"\s-hold_margin\s+(\S+)")
FOUND = re.compile(r"\[INFO RSZ-0046\] Found (\d+) endpoints with hold violations\.")
INSERTED = re.compile(r"\[INFO RSZ-0032\] Inserted (\d+) hold buffers\.")
CLEAN = "[INFO RSZ-0033] No hold violations found."

HOLD_INSTANCE = re.compile(r"hold\d+")


class TrialError(Exception):
    pass


@dataclass
class Stage:
    name: str
    buffers: dict
    candidates: list
    chosen: str
    margin: str
    endpoints: int
    inserted: int
    before: float
    after: float


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise TrialError("%s is %r, not a number" % (what, text))


def read_report(where, lines):
    """Return each listed buffer's footprint, the hold candidates and the chosen hold buffer of a report."""
    if not any(line.strip() == "Buffer Report:" for line in lines):
        raise TrialError("%s: report_buffers was not printed after the trial hook's line" % where)

    # Count line
    counts = [COUNT.fullmatch(line.strip()) for line in lines]
    counts = [match for match in counts if match]
    if len(counts) != 1:
        raise TrialError("%s: report_buffers has %d buffer count lines, not one" % (where, len(counts)))
    count = int(counts[0].group(1))

    # Buffer table
    headers = [index for index, line in enumerate(lines) if HEADER.fullmatch(line.strip())]
    if len(headers) != 1:
        raise TrialError("%s: report_buffers has %d buffer table headers, not one" % (where, len(headers)))
    start = headers[0] + 2
    if start >= len(lines) or not RULE.fullmatch(lines[start].strip()):
        raise TrialError("%s: the buffer table header of report_buffers is not followed by its rule" % where)
    buffers = {}
    for line in lines[start + 1:]:
        text = line.strip()
        if not text or text.startswith("[") or text == HOLD_REPORT:
            break
        row = ROW.fullmatch(text)
        if not row:
            raise TrialError("%s: buffer table row cannot be read: %r" % (where, text))
        if row.group(1) in buffers:
            raise TrialError("%s: buffer table lists %s twice" % (where, row.group(1)))
        buffers[row.group(1)] = row.group(2)
    if len(buffers) != count:
        raise TrialError("%s: report_buffers counts %d buffers but its table lists %d" % (where, count, len(buffers)))

    # Hold buffer filter
    candidates = [match.group(1) for match in map(CANDIDATE.fullmatch, (line.strip() for line in lines)) if match]
    if not candidates:
        raise TrialError("%s: report_buffers printed no line of the hold buffer filter (resizer debug level 1)"
                         % where)
    for cell in candidates:
        if cell not in buffers:
            raise TrialError("%s: hold candidate %s is missing from the buffer table" % (where, cell))

    # Chosen hold buffer
    reports = [index for index, line in enumerate(lines) if line.strip() == HOLD_REPORT]
    if len(reports) != 1 or reports[0] + 1 >= len(lines):
        raise TrialError("%s: report_buffers has %d hold buffer reports, not one" % (where, len(reports)))
    chosen = CHOSEN.fullmatch(lines[reports[0] + 1].strip())
    if not chosen:
        raise TrialError("%s: hold buffer report cannot be read: %r" % (where, lines[reports[0] + 1].strip()))
    if chosen.group(1) == "-":
        raise TrialError("%s: report_buffers names no buffer for hold fixing" % where)
    if chosen.group(1) not in candidates:
        raise TrialError("%s: the chosen hold buffer %s is not among the hold candidates (%s)"
                         % (where, chosen.group(1), " ".join(candidates)))
    return buffers, candidates, chosen.group(1)


def read_slack(where, lines, index):
    line = lines[index].strip() if index < len(lines) else "the end of the log"
    slack = SLACK.fullmatch(line)
    if not slack:
        raise TrialError("%s: %r follows %r, not a worst hold slack" % (where, line, lines[index - 1].strip()))
    return number(slack.group(1), "%s: worst hold slack" % where)


def read_repair(where, lines):
    """Return the hold margin, the endpoints found and the buffers inserted by one repair_timing."""
    commands = [line.strip() for line in lines if COMMAND.fullmatch(line.strip())]
    if len(commands) != 1:
        raise TrialError("%s: %d repair_timing commands between the trial hook's slack lines, not one"
                         % (where, len(commands)))
    margin = MARGIN.search(commands[0])
    margin = margin.group(1) if margin else None
    if margin is not None:
        number(margin, "%s: hold margin" % where)

    # Outcome
    text = [line.strip() for line in lines]
    found = [int(match.group(1)) for match in map(FOUND.fullmatch, text) if match]
    inserted = [int(match.group(1)) for match in map(INSERTED.fullmatch, text) if match]
    clean = text.count(CLEAN)
    if len(found) + clean != 1 or len(inserted) > len(found):
        raise TrialError("%s: hold repair printed %d found, %d inserted and %d clean lines, which is no outcome"
                         % (where, len(found), len(inserted), clean))
    if clean:
        return margin, 0, 0
    return margin, found[0], inserted[0] if inserted else 0


def read_stage(name, path):
    path = Path(path)
    where = "%s log %s" % (name, path)
    if not path.is_file():
        raise TrialError("%s does not exist" % where)
    lines = path.read_text(errors="replace").splitlines()

    # Trial hook lines
    marks = {}
    for mark in (REPORT, BEFORE, AFTER):
        found = [index for index, line in enumerate(lines) if line.strip() == mark]
        if not found and mark == REPORT:
            raise TrialError("%s lacks the line %r, so report_buffers was not printed at hold repair" % (where, mark))
        if len(found) != 1:
            raise TrialError("%s holds the line %r %d times, not once" % (where, mark, len(found)))
        marks[mark] = found[0]
    if not marks[REPORT] < marks[BEFORE] < marks[AFTER]:
        raise TrialError("%s holds the trial hook's lines out of order" % where)

    buffers, candidates, chosen = read_report(where, lines[marks[REPORT] + 1:marks[BEFORE]])
    before = read_slack(where, lines, marks[BEFORE] + 1)
    margin, endpoints, inserted = read_repair(where, lines[marks[BEFORE] + 2:marks[AFTER]])
    after = read_slack(where, lines, marks[AFTER] + 1)
    return Stage(name, buffers, candidates, chosen, margin, endpoints, inserted, before, after)


def final_holds(path):
    """Return the count of each master of the hold buffers (hold*) in the final netlist."""
    try:
        netlist = netlist_instances(path)
    except BlockError as error:
        raise TrialError(str(error))
    return Counter(item.cell for instance, item in netlist.instances.items() if HOLD_INSTANCE.fullmatch(instance))


def load(folder):
    """Read the stage logs and the final netlist of a trial folder, or raise TrialError."""
    folder = Path(folder)
    stages = [read_stage(name, folder / path) for name, path in STAGES]
    return stages, final_holds(folder / FINAL)


def judge(cell, stages, holds):
    """Return the name = value pairs, the table rows, the failures, the notes and the verdict of a trial."""
    first = stages[0]
    listed = all(cell in stage.buffers for stage in stages)
    candidate = all(cell in stage.candidates for stage in stages)
    inserted = sum(stage.inserted for stage in stages)
    chosen = sorted({stage.chosen for stage in stages if stage.inserted})
    margins = sorted({stage.margin or "0" for stage in stages})
    values = [
        ("cell", cell),
        ("listed", "yes" if listed else "no"),
        ("footprint", first.buffers[cell] if cell in first.buffers else "-"),
        ("hold_candidate", "yes" if candidate else "no"),
        ("hold_candidates", " ".join(first.candidates)),
        ("chosen", " ".join(chosen) or "-"),
        ("hold_margin", " ".join(margins)),
        ("violating_endpoints", first.endpoints),
        ("inserted", inserted),
        ("final_hold_buffers", sum(holds.values())),
        ("final_hold_masters", " ".join("%s %d" % item for item in sorted(holds.items())) or "-"),
        ("worst_hold_slack_before", "%.4f" % first.before),
        ("worst_hold_slack_after", "%.4f" % stages[-1].after),
    ]
    rows = [(stage.name, "yes" if cell in stage.candidates else "no", len(stage.candidates), stage.chosen,
             stage.endpoints, stage.inserted, "%.4f" % stage.before, "%.4f" % stage.after) for stage in stages]

    # Failures and notes
    failures, notes = [], []
    for stage in stages:
        if cell not in stage.buffers:
            failures.append("%s is not in the buffer list of report_buffers in stage %s, so it is dont-use or "
                            "not a buffer there" % (cell, stage.name))
        elif cell not in stage.candidates:
            failures.append("%s (footprint %s) is not among the hold candidates of stage %s (%s)"
                            % (cell, stage.buffers[cell], stage.name, " ".join(stage.candidates)))
    if not inserted:
        failures.append("no hold repair ran: no stage inserted a hold buffer at a hold margin of %s ns"
                        % " ".join(margins))
    # The verdict speaks of the final netlist, because a later resize can swap cells of one footprint.
    if sum(holds.values()) != inserted:
        failures.append("the final netlist holds %d hold buffers, and the stages inserted %d"
                        % (sum(holds.values()), inserted))
    if inserted and set(holds) != set(chosen):
        failures.append("the hold buffers of the final netlist are %s, and hold repair chose %s"
                        % (" ".join(sorted(holds)) or "none", " ".join(chosen)))

    if failures:
        verdict = None
    elif chosen == [cell]:
        verdict = "CHOSEN, hold repair inserted %d %s" % (inserted, cell)
    else:
        verdict = "NOT CHOSEN, %s was a hold candidate, but hold repair chose %s" % (cell, " ".join(chosen))
    return values, rows, failures, notes, verdict


def table(rows):
    head = ("stage", "candidate", "candidates", "chosen", "endpoints", "inserted", "slack before", "slack after")
    widths = [max(len(str(row[column])) for row in [head] + rows) for column in range(len(head))]
    return ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
            for row in [head] + rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the logs of the hold-fix trial.")
    parser.add_argument("folder", help="the trial's flow folder (build/trial_hold)")
    parser.add_argument("--cell", required=True, help="the Etlay cell under trial (TRIAL_CELL)")
    args = parser.parse_args(argv)

    print("holdtrial: reading %s for %s" % (args.folder, args.cell))
    try:
        stages, holds = load(args.folder)
    except TrialError as error:
        print("holdtrial: error: %s" % error, file=sys.stderr)
        print("holdtrial: FAIL")
        return 1
    values, rows, failures, notes, verdict = judge(args.cell, stages, holds)

    # Print the findings
    for key, value in values:
        print("%s = %s" % (key, value))
    print()
    for line in table(rows):
        print(line)
    print()
    for note in notes:
        print("holdtrial: note: %s" % note)

    for failure in failures:
        print("holdtrial: error: %s" % failure, file=sys.stderr)
    if failures:
        print("holdtrial: FAIL")
        return 1
    print("holdtrial: %s" % verdict)
    return 0


if __name__ == "__main__":
    sys.exit(main())
