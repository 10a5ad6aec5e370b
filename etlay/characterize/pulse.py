"""Narrowest input pulses that reach the output."""

from etlay.characterize import decks, spice
from etlay.characterize.kit import CharacterizeError

# bisection rounds, each of which halves both brackets of every side state
ROUNDS = 9
# load of the pulse runs: the table entry of the Verilog delays
LOAD_ENTRY = 1
# an output pulse that crosses the middle is not rejected; one past both of these is whole
WHOLE_LOW, WHOLE_HIGH = 0.1, 0.9
CRITERIA = ("reject", "error")


def deck(cell, arc, corner, template, models, width, load):
    """Return a deck with one high and one low input pulse of width ns at the 50% points.

    Each pulse drives its own copy of the cell from the operating point at its starting level, so that
    neither answers in the wake of an earlier edge: at code 11, etl_pdly2_1 takes a low pulse that comes
    even 20 ns after a rise of A further down than one from rest.
    """
    vdd = corner.vdd
    ramp = template.ramp(template.slews[0], "rise")
    settle = max(decks.window(load), cell.settle_ns) + width
    start = decks.START_NS
    end = start + width + ramp + settle
    lines = [line for line in decks.header("%s %s pulse of %.4g ns at %s" % (cell.name, arc.key(), width, corner.name),
                                           cell, corner, models) if not line.startswith("Xdut ")]
    for pin, level in sorted(arc.side.items()):
        lines.append("Vside_%s %s 0 %g" % (pin, pin, vdd if level else 0))
    for copy, rest, top in (("high", 0, vdd), ("low", vdd, 0)):
        nodes = ["%s_%s" % (port, copy) if port in (arc.related, cell.output) else port for port in cell.ports]
        lines.append("Xdut_%s %s %s" % (copy, " ".join(nodes), cell.name))
        points = [(0, rest), (start, rest), (start + ramp, top), (start + width, top), (start + width + ramp, rest)]
        lines.append("Vin_%s %s_%s 0 pwl(%s)" % (copy, arc.related, copy, " ".join("%.6gn %g" % point for point in points)))
        lines.append("Cload_%s %s_%s 0 %gp" % (copy, cell.output, copy, load))
    lines.append(".option %s" % decks.TOLERANCES)
    lines.append(".control")
    lines.append("tran %.6gn %.6gn 0 %.6gn" % (ramp / 20, end + 0.01, decks.COARSE_STEP_NS))
    for name, copy in (("first", "high"), ("second", "low")):
        for kind in ("max", "min"):
            lines.append("meas tran %s_%s %s v(%s_%s) from=%.6gn to=%.6gn" % (name, kind, kind, cell.output, copy, start, end))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", end


# the output of the high input pulse, then that of the low one
NAMES = ("first_max", "first_min", "second_max", "second_min")


def reached(values, sense, vdd):
    """Tell for each criterion whether the output answered the two input pulses.

    The reject criterion holds when either output pulse crossed the middle, and the error criterion
    only when both passed whole, so that a polarity that the cell passes sooner sets the first and one
    that it passes later sets the second.
    """
    # a positive arc answers the high input pulse with a high output pulse
    if sense == "positive_unate":
        peaks = (values["first_max"], values["second_min"])
    else:
        peaks = (values["second_max"], values["first_min"])
    high, low = peaks
    return {"reject": high > vdd / 2 or low < vdd / 2,
            "error": high > WHOLE_HIGH * vdd and low < WHOLE_LOW * vdd}


def narrow(bracket, widths, verdicts):
    """Return the bracket (widest failing, narrowest passing) after the given runs."""
    failing, passing = bracket
    seen_pass = False
    for width, passed in sorted(zip(widths, verdicts)):
        if passed:
            seen_pass = True
            passing = min(passing, width)
        elif seen_pass:
            raise CharacterizeError("a pulse of %.4g ns fails after a narrower one passed" % width)
        else:
            failing = max(failing, width)
    return failing, passing


def limits(cell, arcs, corner, template, models, init, folders, kit_name, count, widest):
    """Bisect, by a fixed count of rounds, the pulse widths from which either output pulse is not
    rejected and from which both are whole, for every side state in arcs side by side.

    folders and widest give each side state's run folder and the widest pulse tried. Every run tells
    both criteria, so each bracket is narrowed by all runs of its side state. Returns one pair of limits
    a side state, the run count and the runs' seconds.
    """
    load = template.loads[LOAD_ENTRY]
    narrowest = template.ramp(template.slews[0], "rise")
    seen = [[] for _ in arcs]
    runs = 0
    seconds = 0.0

    def simulate(requests, label):
        nonlocal runs, seconds
        jobs = []
        for number, (index, width) in enumerate(requests):
            text, end = deck(cell, arcs[index], corner, template, models, width, load)
            jobs.append(spice.Job(folders[index] / ("%s_%d" % (label, number)), text, NAMES, end))
        outcomes = spice.run_all(jobs, init, count, kit_name)
        runs += len(jobs)
        seconds += sum(spent for _, spent in outcomes)
        for (index, width), (values, _) in zip(requests, outcomes):
            seen[index].append((width, reached(values, arcs[index].sense, corner.vdd)))

    def bracket(index, criterion):
        widths = [width for width, _ in seen[index]]
        verdicts = [verdict[criterion] for _, verdict in seen[index]]
        return narrow((narrowest, widest[index]), widths, verdicts)

    # both ends of every bracket must decide
    simulate([(index, width) for index in range(len(arcs)) for width in (narrowest, widest[index])], "ends")
    for index, arc in enumerate(arcs):
        (_, low_end), (_, high_end) = seen[index]
        for criterion in CRITERIA:
            if low_end[criterion] or not high_end[criterion]:
                raise CharacterizeError("%s at %s, arc %s with %s: the %s limit of the pulse is not between %.4g and %.4g ns"
                                        % (cell.name, corner.name, arc.key(), arc.label(), criterion,
                                           narrowest, widest[index]))

    # Both brackets start alike and narrow together until a run splits them, and one run serves both
    # while they are equal.
    for round_index in range(ROUNDS):
        requests = []
        for index in range(len(arcs)):
            for width in sorted({sum(bracket(index, criterion)) / 2 for criterion in CRITERIA}):
                requests.append((index, width))
        simulate(requests, "round%d" % round_index)

    # The reject limit is the widest pulse that neither polarity took past the middle, and the error
    # limit the narrowest that both passed whole, so that the band between them holds every width
    # whose answer the runs left open.
    found = []
    for index in range(len(arcs)):
        found.append({"slew": template.slews[0], "load": load,
                      "reject_ns": bracket(index, "reject")[0], "error_ns": bracket(index, "error")[1]})
    return found, runs, seconds
