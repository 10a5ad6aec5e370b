"""ngspice decks for table points and leakage."""

import itertools

START_NS = 0.05
FINE_STEP_NS = 0.005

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


def grid(cell, arc, corner, template, models, slew, load, half, largest_step):
    """Return a deck for one table point that walks the input up and down once."""
    vdd = corner.vdd
    thresholds = template.thresholds
    rise, fall = template.ramp(slew, "rise"), template.ramp(slew, "fall")
    first = START_NS + half
    end = measured_until(half)
    stop = end + 2 * largest_step
    related, output = arc.related, cell.output
    lines = header("%s %s at %s: input slew %g ns, load %g pF" % (cell.name, arc.key(), corner.name, slew, load),
                    cell, corner, models)
    for pin, level in sorted(arc.side.items()):
        lines.append("Vside_%s %s 0 %g" % (pin, pin, vdd if level else 0))
    lines.append("Vin %s 0 pwl(0 0 %.6gn 0 %.6gn %g %.6gn %g %.6gn 0)"
                 % (related, START_NS, START_NS + rise, vdd, first, vdd, first + fall))
    lines.append("Cload %s 0 %gp" % (output, load))

    # Measure in the control block, because ngspice can stop with a time step too small
    # right at the stop time, and then only the control block still reads the waveforms.
    lines.append(".control")
    lines.append("tran %.6gn %.6gn 0 %.6gn" % (largest_step / 2, stop, largest_step))

    # output edges: a positive arc rises first
    edges = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    for input_edge, output_edge in zip(("rise", "fall"), edges):
        trigger = vdd * thresholds["input_threshold_pct_" + input_edge] / 100
        target = vdd * thresholds["output_threshold_pct_" + output_edge] / 100
        lower = vdd * thresholds["slew_lower_threshold_pct_" + output_edge] / 100
        upper = vdd * thresholds["slew_upper_threshold_pct_" + output_edge] / 100
        lines.append("meas tran delay_%s trig v(%s) val=%g %s=1 targ v(%s) val=%g %s=1"
                     % (output_edge, related, trigger, input_edge, output, target, output_edge))
        begin, finish = (lower, upper) if output_edge == "rise" else (upper, lower)
        lines.append("meas tran transition_%s trig v(%s) val=%g %s=1 targ v(%s) val=%g %s=1"
                     % (output_edge, output, begin, output_edge, output, finish, output_edge))
    for name, (begin, finish) in (("first", (START_NS, first)), ("second", (first, end))):
        lines.append("meas tran charge_supply_%s integ i(Vdd) from=%.6gn to=%.6gn" % (name, begin, finish))
        lines.append("meas tran charge_input_%s integ i(Vin) from=%.6gn to=%.6gn" % (name, begin, finish))
        lines.append("meas tran settled_%s find v(%s) at=%.6gn" % (name, output, finish))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_power(cell, pin, state, corner, template, models, slew):
    """Return a deck that walks an input with no arc up and down once, the others held at state."""
    vdd = corner.vdd
    rise, fall = template.ramp(slew, "rise"), template.ramp(slew, "fall")
    half = max(rise, fall) + PIN_WINDOW_NS
    first = START_NS + half
    end = measured_until(half)
    largest_step = step(max(rise, fall), 0)
    lines = header("%s pin %s at %s: input slew %g ns, %s" % (
        cell.name, pin, corner.name, slew, " ".join("%s=%d" % item for item in sorted(state.items()))),
        cell, corner, models)
    for other, level in sorted(state.items()):
        lines.append("Vside_%s %s 0 %g" % (other, other, vdd if level else 0))
    lines.append("Vin %s 0 pwl(0 0 %.6gn 0 %.6gn %g %.6gn %g %.6gn 0)"
                 % (pin, START_NS, START_NS + rise, vdd, first, vdd, first + fall))
    lines.append(".control")
    lines.append("tran %.6gn %.6gn 0 %.6gn" % (largest_step / 2, end + 2 * largest_step, largest_step))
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
