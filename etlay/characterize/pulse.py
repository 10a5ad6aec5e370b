"""Narrowest input pulses that reach the output."""

from etlay.characterize import decks, spice
from etlay.characterize.kit import CharacterizeError

ROUNDS = 3
WIDTHS = 7
# load of the pulse runs: the table entry of the Verilog delays
LOAD_ENTRY = 1
# an output pulse that crosses the middle is not rejected; one past both of these is whole
WHOLE_LOW, WHOLE_HIGH = 0.1, 0.9
CRITERIA = ("reject", "error")


def deck(cell, arc, corner, template, models, width, load):
    """Return a deck with one high and one low input pulse of width ns at the 50% points."""
    vdd = corner.vdd
    ramp = template.ramp(template.slews[0], "rise")
    settle = max(decks.window(load), cell.settle_ns) + width
    high = decks.START_NS
    rest = high + width + ramp + settle
    low = rest + ramp + settle
    end = low + width + ramp + settle
    lines = decks.header("%s %s pulse of %.4g ns at %s" % (cell.name, arc.key(), width, corner.name),
                          cell, corner, models)
    for pin, level in sorted(arc.side.items()):
        lines.append("Vside_%s %s 0 %g" % (pin, pin, vdd if level else 0))
    points = [(0, 0), (high, 0), (high + ramp, vdd), (high + width, vdd), (high + width + ramp, 0),
              (rest, 0), (rest + ramp, vdd), (low, vdd), (low + ramp, 0), (low + width, 0),
              (low + width + ramp, vdd)]
    lines.append("Vin %s 0 pwl(%s)" % (arc.related, " ".join("%.6gn %g" % point for point in points)))
    lines.append("Cload %s 0 %gp" % (cell.output, load))
    lines.append(".control")
    lines.append("tran %.6gn %.6gn 0 %.6gn" % (ramp / 20, end + 0.01, ramp / 10))
    lines.append("meas tran first_max max v(%s) from=%.6gn to=%.6gn" % (cell.output, high, rest))
    lines.append("meas tran first_min min v(%s) from=%.6gn to=%.6gn" % (cell.output, high, rest))
    lines.append("meas tran second_max max v(%s) from=%.6gn to=%.6gn" % (cell.output, low, end))
    lines.append("meas tran second_min min v(%s) from=%.6gn to=%.6gn" % (cell.output, low, end))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", end


NAMES = ("first_max", "first_min", "second_max", "second_min")


def reached(values, sense, vdd):
    """Tell for each criterion whether both output pulses reached it."""
    # a positive arc answers the high input pulse with a high output pulse
    if sense == "positive_unate":
        peaks = (values["first_max"], values["second_min"])
    else:
        peaks = (values["second_max"], values["first_min"])
    high, low = peaks
    return {"reject": high > vdd / 2 and low < vdd / 2,
            "error": high > WHOLE_HIGH * vdd and low < WHOLE_LOW * vdd}


def narrow(bracket, widths, verdicts):
    """Return the bracket (widest failing, narrowest passing) after one round."""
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


def limits(cell, arc, corner, template, models, init, folder, kit_name, count, widest):
    """Search, by a fixed count of rounds, the pulse widths at which the output is not rejected and is whole."""
    load = template.loads[LOAD_ENTRY]
    narrowest = template.ramp(template.slews[0], "rise")
    brackets = {criterion: (narrowest, widest) for criterion in CRITERIA}
    runs = 0
    seconds = 0.0

    def simulate(widths, label):
        nonlocal runs, seconds
        jobs = []
        for index, width in enumerate(widths):
            text, end = deck(cell, arc, corner, template, models, width, load)
            jobs.append(spice.Job(folder / ("%s_%d" % (label, index)), text, NAMES, end))
        outcomes = spice.run_all(jobs, init, count, kit_name)
        runs += len(jobs)
        seconds += sum(spent for _, spent in outcomes)
        return [reached(values, arc.sense, corner.vdd) for values, _ in outcomes]

    # both ends of the bracket must decide
    low_end, high_end = simulate([narrowest, widest], "ends")
    for criterion in CRITERIA:
        if low_end[criterion] or not high_end[criterion]:
            raise CharacterizeError("%s at %s: the %s limit of the pulse is not between %.4g and %.4g ns"
                                    % (cell.name, corner.name, criterion, narrowest, widest))
    for round_index in range(ROUNDS):
        widths = {}
        for criterion, (failing, passing) in brackets.items():
            widths[criterion] = [failing + (passing - failing) * (k + 1) / (WIDTHS + 1) for k in range(WIDTHS)]
        flat = widths["reject"] + widths["error"]
        verdicts = simulate(flat, "round%d" % round_index)
        for offset, criterion in enumerate(CRITERIA):
            chunk = verdicts[offset * WIDTHS:(offset + 1) * WIDTHS]
            brackets[criterion] = narrow(brackets[criterion], widths[criterion],
                                         [verdict[criterion] for verdict in chunk])
    return {"slew": template.slews[0], "load": load,
            "reject_ns": brackets["reject"][1], "error_ns": brackets["error"][1]}, runs, seconds
