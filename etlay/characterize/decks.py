"""ngspice decks for table points and leakage."""

import itertools

START_NS = 0.05
# Table runs let the local truncation error set the step, which then is fine across every edge and
# coarse between them. The charge tolerance is set far below ngspice's default of 10 fC, because the
# output of a lightly loaded cell holds only a few fC and its edge would otherwise be stepped over.
COARSE_STEP_NS = 0.05
TOLERANCES = "reltol=1e-4 chgtol=1e-16 trtol=1"
# the second simulation of the fastest entry of every arc, at ngspice's default tolerances
FINE_STEP_NS = 0.001

GRID_NAMES = (
    "delay_rise", "delay_fall", "transition_rise", "transition_fall",
    "charge_supply_first", "charge_supply_second", "charge_input_first", "charge_input_second",
    "settled_first", "settled_second",
)
LEAKAGE_NAMES = ("leakage_power", "supply_power", "output_level")
PIN_NAMES = ("charge_supply_first", "charge_supply_second", "charge_input_first", "charge_input_second")
# settle time after each edge of an input with no arc, which loads only its own gates
PIN_WINDOW_NS = 1.0


def header(title, cell, corner, models):
    return [
        "* %s" % title,
        ".lib %s mos_%s" % (models, corner.process),
        ".include %s" % cell.netlist.resolve(),
        ".temp %g" % corner.temp,
        "Vdd VDD 0 %g" % corner.vdd,
        "Vss VSS 0 0",
        "Xdut %s %s" % (" ".join(cell.ports), cell.name),
    ]


def step(ramp_ns, load_pf):
    """Return the largest time step for a run whose input ramp lasts ramp_ns.

    The step is also held under the output edge, which at a light load is far
    sharper than a slow input ramp.
    """
    return min(max(ramp_ns / 10.0, 0.001), 0.002 + 0.1 * load_pf)


def window(load_pf):
    """Return the first guess at the time the output needs to settle after an input edge."""
    return 1.0 + 20.0 * load_pf


def measured_until(half):
    """Return the end of the last measured window, in ns."""
    return START_NS + 2 * half


def grid(cell, arc, corner, template, models, slew, load, half, largest_step, tolerances=None):
    """Return a deck for one table point that walks the input up and down once.

    tolerances, if given, is an option line's text, such as TOLERANCES.
    """
    return _table_deck(cell, arc, corner, template, models, slew, [load], [half], largest_step, tolerances, False)


def grid_row(cell, arc, corner, template, models, slew, loads, halves, largest_step, tolerances=None):
    """Return a deck that runs the table points of one input slew at each load in turn, each with its own
    window, in one ngspice process, so that the models are read once. Each point's figures carry its
    place in loads as a suffix (delay_rise_0); row_values splits them."""
    if len(loads) != len(halves) or not loads:
        raise ValueError("a row needs one window for each of its loads")
    return _table_deck(cell, arc, corner, template, models, slew, loads, halves, largest_step, tolerances, True)


def row_names(count):
    return tuple("%s_%d" % (name, index) for index in range(count) for name in GRID_NAMES)


def row_values(values, index):
    """One point's figures of a row run, under the names of a single run."""
    return {name: values["%s_%d" % (name, index)] for name in GRID_NAMES}


def _table_deck(cell, arc, corner, template, models, slew, loads, halves, largest_step, tolerances, row):
    vdd = corner.vdd
    thresholds = template.thresholds
    rise, fall = template.ramp(slew, "rise"), template.ramp(slew, "fall")
    related, output = arc.related, cell.output

    def ramp_points(half):
        first = START_NS + half
        return "0 0 %.6gn 0 %.6gn %g %.6gn %g %.6gn 0" % (START_NS, START_NS + rise, vdd, first, vdd, first + fall)

    if row:
        title = "%s %s at %s: input slew %g ns, loads %s pF" % (
            cell.name, arc.key(), corner.name, slew, " ".join("%g" % load for load in loads))
    else:
        title = "%s %s at %s: input slew %g ns, load %g pF" % (cell.name, arc.key(), corner.name, slew, loads[0])
    lines = header(title, cell, corner, models)
    for pin, level in sorted(arc.side.items()):
        lines.append("Vside_%s %s 0 %g" % (pin, pin, vdd if level else 0))
    lines.append("Vin %s 0 pwl(%s)" % (related, ramp_points(halves[0])))
    lines.append("Cload %s 0 %gp" % (output, loads[0]))
    if tolerances:
        lines.append(".option %s" % tolerances)

    # Measure in the control block, because ngspice can stop with a time step too small
    # right at the stop time, and then only the control block still reads the waveforms.
    lines.append(".control")
    first_step = min(largest_step, step(max(rise, fall), min(loads))) / 2
    for index, (load, half) in enumerate(zip(loads, halves)):
        suffix = "_%d" % index if row else ""
        first = START_NS + half
        end = measured_until(half)
        if index:
            lines.append("destroy all")
            lines.append("alter cload = %gp" % load)
            lines.append("alter @vin[pwl] = [ %s ]" % ramp_points(half))
        lines.append("tran %.6gn %.6gn 0 %.6gn" % (first_step, end + 2 * largest_step, largest_step))

        # output edges: a positive arc rises first
        edges = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
        for input_edge, output_edge in zip(("rise", "fall"), edges):
            trigger = vdd * thresholds["input_threshold_pct_" + input_edge] / 100
            target = vdd * thresholds["output_threshold_pct_" + output_edge] / 100
            lower = vdd * thresholds["slew_lower_threshold_pct_" + output_edge] / 100
            upper = vdd * thresholds["slew_upper_threshold_pct_" + output_edge] / 100
            lines.append("meas tran delay_%s%s trig v(%s) val=%g %s=1 targ v(%s) val=%g %s=1"
                         % (output_edge, suffix, related, trigger, input_edge, output, target, output_edge))
            begin, finish = (lower, upper) if output_edge == "rise" else (upper, lower)
            lines.append("meas tran transition_%s%s trig v(%s) val=%g %s=1 targ v(%s) val=%g %s=1"
                         % (output_edge, suffix, output, begin, output_edge, output, finish, output_edge))
        for name, (begin, finish) in (("first", (START_NS, first)), ("second", (first, end))):
            lines.append("meas tran charge_supply_%s%s integ i(Vdd) from=%.6gn to=%.6gn" % (name, suffix, begin, finish))
            lines.append("meas tran charge_input_%s%s integ i(Vin) from=%.6gn to=%.6gn" % (name, suffix, begin, finish))
            lines.append("meas tran settled_%s%s find v(%s) at=%.6gn" % (name, suffix, output, finish))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_power(cell, pin, state, corner, template, models, slew, largest_step=COARSE_STEP_NS, tolerances=TOLERANCES):
    """Return a deck that walks an input with no arc up and down once, the others held at state."""
    vdd = corner.vdd
    rise, fall = template.ramp(slew, "rise"), template.ramp(slew, "fall")
    half = max(rise, fall) + PIN_WINDOW_NS
    first = START_NS + half
    end = measured_until(half)
    lines = header("%s pin %s at %s: input slew %g ns, %s" % (
        cell.name, pin, corner.name, slew, " ".join("%s=%d" % item for item in sorted(state.items()))),
        cell, corner, models)
    for other, level in sorted(state.items()):
        lines.append("Vside_%s %s 0 %g" % (other, other, vdd if level else 0))
    lines.append("Vin %s 0 pwl(0 0 %.6gn 0 %.6gn %g %.6gn %g %.6gn 0)"
                 % (pin, START_NS, START_NS + rise, vdd, first, vdd, first + fall))
    if tolerances:
        lines.append(".option %s" % tolerances)
    lines.append(".control")
    first_step = min(largest_step, step(max(rise, fall), 0)) / 2
    lines.append("tran %.6gn %.6gn 0 %.6gn" % (first_step, end + 2 * largest_step, largest_step))
    for name, (begin, finish) in (("first", (START_NS, first)), ("second", (first, end))):
        lines.append("meas tran charge_supply_%s integ i(Vdd) from=%.6gn to=%.6gn" % (name, begin, finish))
        lines.append("meas tran charge_input_%s integ i(Vin) from=%.6gn to=%.6gn" % (name, begin, finish))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", half


def states(cell):
    """Every input state, as a dict of pin levels and its when string."""
    found = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, levels))
        when = "&".join(pin if level else "!" + pin for pin, level in state.items())
        found.append((state, when))
    return found


def leakage(cell, corner, models, state):
    """Return a deck for the power that every source gives in one input state, the part that VDD
    gives, the output's level and the current into each input."""
    lines = header("%s leakage at %s" % (cell.name, corner.name), cell, corner, models)
    terms = ["vdd#branch * %g" % corner.vdd]
    for pin, level in state.items():
        lines.append("Vlevel_%s %s 0 %g" % (pin, pin, corner.vdd if level else 0))
        if level:
            terms.append("vlevel_%s#branch * %g" % (pin.lower(), corner.vdd))
    lines += [".control", "op", "let leakage_power = -(%s)" % " + ".join(terms), "print leakage_power",
              "let supply_power = -(%s)" % terms[0], "print supply_power",
              "let output_level = v(%s)" % cell.output, "print output_level"]
    for pin in state:
        lines += ["let current_%s = -vlevel_%s#branch" % (pin.lower(), pin.lower()), "print current_%s" % pin.lower()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_names(state):
    return LEAKAGE_NAMES + tuple("current_%s" % pin.lower() for pin in state)


def settled(values, arc, vdd, levels=None, share=0.02):
    """Tell whether the output reached its level after each edge before the next edge and at the end.

    levels holds the output's DC level in the arc's high and low input states; it defaults to
    the rails, and a test-mode state that fights its test nMOS settles short of them.
    """
    high_level, low_level = levels if levels is not None else (vdd, 0.0)
    first_high = arc.sense == "positive_unate"
    first = values["settled_first"]
    second = values["settled_second"]
    high, low = (first, second) if first_high else (second, first)
    return abs(high - high_level) <= vdd * share and abs(low - low_level) <= vdd * share
