"""Characterise one cell at one corner."""

import itertools
import json
import shutil
import time
from pathlib import Path

from etlay import cells as library_cells
from etlay.characterize import decks, kit, pulse, spice
from etlay.characterize.cells import Arc
from etlay.characterize.kit import CharacterizeError

SETTLE_TRIES = 3
# one line a characterisation, emptied by the test stages before a build
LEDGER = "ledger.tsv"
# The fastest entry (smallest slew and load) has the sharpest edges, where the step matters most. Its
# second simulation at the fine step must agree within 1% or 1 ps.
CHECK_POINT = (0, 0)
CHECK_LIMIT = 0.01
CHECK_FLOOR_NS = 0.001
CHECKED = ("delay_rise", "delay_fall", "transition_rise", "transition_fall")
TABLES = {"delay_rise": "cell_rise", "delay_fall": "cell_fall",
          "transition_rise": "rise_transition", "transition_fall": "fall_transition"}


def agree(coarse, fine, limit=CHECK_LIMIT, floor_ns=CHECK_FLOOR_NS):
    """List every checked figure whose table value is more than limit, and more than floor_ns, off the
    fine one. Values are in seconds, as ngspice prints them."""
    faults = []
    for name in CHECKED:
        if name not in coarse or name not in fine:
            faults.append("%s is missing from the %s run" % (name, "table" if name not in coarse else "fine"))
            continue
        if abs(coarse[name] - fine[name]) > max(limit * abs(fine[name]), floor_ns * 1e-9):
            faults.append("%s is %.5g ns at the table's step and %.5g ns at the %g ps step"
                          % (name, coarse[name] * 1e9, fine[name] * 1e9, decks.FINE_STEP_NS * 1000))
    return faults


def capacitance_summary(rises, falls):
    """Return the pin capacitances: mean of both edges, each edge's mean, and each edge's range."""
    if not rises or not falls:
        raise CharacterizeError("no input charge was measured")
    if min(rises + falls) <= 0:
        raise CharacterizeError("an input charge has the wrong sign (%g pF)" % min(rises + falls))
    rise, fall = sum(rises) / len(rises), sum(falls) / len(falls)
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall,
            "rise_capacitance_range": [min(rises), max(rises)],
            "fall_capacitance_range": [min(falls), max(falls)]}


def slowest_tables(entries, rows, columns):
    """Tables of an arc from its side states' entries, keyed (label, i, j): each table takes at each entry
    the greatest value over the states, so that delay, slew and energy are each the worst; also how often
    each state gave the delay.
    """
    tables, chosen = {}, {}
    for (label, i, j), entry in sorted(entries.items()):
        for edge in ("rise", "fall"):
            for name in ("cell_" + edge, edge + "_transition", edge + "_power"):
                table = tables.setdefault(name, [[None] * columns for _ in range(rows)])
                if table[i][j] is None or entry[name] > table[i][j]:
                    table[i][j] = entry[name]
                    if name == "cell_" + edge:
                        chosen[(edge, i, j)] = label
    slowest = {}
    for (edge, _, _), label in chosen.items():
        slowest.setdefault(edge, {}).setdefault(label, 0)
        slowest[edge][label] += 1
    return tables, slowest


def _point(values, arc, corner, slew, load, half, leakage_of):
    """Turn one run's raw results into table entries, in ns, pF and pJ."""
    vdd = corner.vdd
    rising_first = arc.sense == "positive_unate"
    high = dict(arc.side, **{arc.related: 1})
    low = dict(arc.side, **{arc.related: 0})
    energy = {}
    for name, state in (("first", high), ("second", low)):
        joules = -vdd * values["charge_supply_" + name] - leakage_of(state) * half * 1e-9
        output_rises = (name == "first") == rising_first
        if output_rises:
            joules -= load * 1e-12 * vdd * vdd
        energy["rise_power" if output_rises else "fall_power"] = joules * 1e12
    entry = {TABLES[name]: values[name] * 1e9 for name in CHECKED}
    entry.update(energy)
    entry["rise_capacitance"] = -values["charge_input_first"] / vdd * 1e12
    entry["fall_capacitance"] = values["charge_input_second"] / vdd * 1e12
    return entry


def table_entry(cell, variant, corner, template, i, j, folder, kit_name=kit.KIT, count=None, leakage_of=None,
                levels=None, largest_step=decks.COARSE_STEP_NS, tolerances=decks.TOLERANCES):
    """Simulate one table entry of one side state as the characteriser does, with its settle retries.

    Returns the entry's delays and slews in ns under their table names. Given leakage_of, the power that
    VDD alone gives in an input state in W, it returns the whole entry as the tables take it: with the
    rise and fall energy in pJ and the input's rise and fall capacitance in pF.
    """
    slew, load = template.slews[i], template.loads[j]
    ramp = max(template.ramp(slew, "rise"), template.ramp(slew, "fall"))
    key = (variant.key(), variant.label(), i, j)
    point = {"arc": variant, "slew": slew, "load": load, "half": ramp + max(decks.window(load), cell.settle_ns)}
    raw, _, _ = table_runs(cell, corner, template, kit.models(kit_name), kit.spiceinit(kit_name), {key: point},
                           Path(folder), kit_name, count, levels, lambda text: None, largest_step, tolerances)
    if leakage_of is not None:
        return _point(raw[key], variant, corner, slew, load, point["half"], leakage_of)
    return {TABLES[name]: raw[key][name] * 1e9 for name in CHECKED}


def table_runs(cell, corner, template, models, init, points, runs, kit_name=kit.KIT, count=None, levels=None,
               log=print, largest_step=decks.COARSE_STEP_NS, tolerances=decks.TOLERANCES):
    """Simulate table points, keyed (arc key, side label, slew index, load index), each a dict of its arc,
    slew, load and window (half), with the window doubled where the output had not settled.

    levels, if given, tells an arc's output levels for the settle check. Returns each point's figures,
    the run count and the runs' seconds.
    """
    count_runs = 0
    seconds = 0.0
    pending = list(points)
    raw = {}
    for attempt in range(1, SETTLE_TRIES + 1):
        # one run a row of loads at each slew, each point with its own window
        rows = {}
        for key in pending:
            rows.setdefault(key[:3], []).append(key)
        jobs = []
        for (arc_key, label, i), keys in rows.items():
            point = points[keys[0]]
            deck = decks.grid_row(cell, point["arc"], corner, template, models, point["slew"],
                                  [points[key]["load"] for key in keys], [points[key]["half"] for key in keys],
                                  largest_step, tolerances)
            jobs.append(spice.Job(runs / arc_key / label / ("slew%d_try%d" % (i, attempt)), deck,
                                  decks.row_names(len(keys))))
        log("characterize: %s at %s, %d table points in %d row runs (try %d) on %d workers"
            % (cell.name, corner.name, len(pending), len(jobs), attempt, count or spice.workers()))
        outcomes = spice.run_each(jobs, init, count, kit_name)
        count_runs += len(jobs)
        found, retry = {}, []
        for keys, outcome in zip(rows.values(), outcomes):
            if isinstance(outcome, spice.SimulationError):
                log("characterize: %s at %s, a row run failed and its points run one by one: %s"
                    % (cell.name, corner.name, outcome))
                retry += keys
                continue
            values, spent = outcome
            seconds += spent
            for index, key in enumerate(keys):
                found[key] = decks.row_values(values, index)

        # Run the points of a failed row one by one, where a time step too small after the last
        # measured window is accepted.
        jobs = []
        for key in retry:
            point = points[key]
            deck = decks.grid(cell, point["arc"], corner, template, models, point["slew"], point["load"],
                              point["half"], largest_step, tolerances)
            jobs.append(spice.Job(runs / key[0] / key[1] / ("slew%d_load%d_try%d" % (key[2], key[3], attempt)),
                                  deck, decks.GRID_NAMES, decks.measured_until(point["half"])))
        outcomes = spice.run_all(jobs, init, count, kit_name) if jobs else []
        count_runs += len(jobs)
        for key, (values, spent) in zip(retry, outcomes):
            seconds += spent
            found[key] = values

        unsettled = []
        for key in pending:
            arc = points[key]["arc"]
            if decks.settled(found[key], arc, corner.vdd, levels(arc) if levels else None):
                raw[key] = found[key]
            else:
                points[key]["half"] *= 2
                unsettled.append(key)
        pending = unsettled
        if not pending:
            break
    if pending:
        arc_key, label, i, j = pending[0]
        raise CharacterizeError("%s at %s, arc %s with %s: the output had not settled after %d tries at slew %g ns, load %g pF"
                                % (cell.name, corner.name, arc_key, label, SETTLE_TRIES, template.slews[i], template.loads[j]))
    return raw, count_runs, seconds


def leakage_lookup(leakage):
    """From the leakage items, the power that VDD alone gives in an input state (which the energies are
    taken beyond) and the output's high and low DC levels in an arc's two input states.

    An input at one in test mode feeds a fighting node too, but its source is no supply.
    """
    def leakage_item(state):
        for item in leakage:
            if all(item["state"][pin] == level for pin, level in state.items()):
                return item
        raise CharacterizeError("no leakage run matches state %s" % state)

    def leakage_of(state):
        return leakage_item(state)["supply_pw"] * 1e-12

    def levels(arc):
        found = [leakage_item(dict(arc.side, **{arc.related: level}))["output_v"] for level in (0, 1)]
        return max(found), min(found)

    return leakage_of, levels


def pin_energies(values, pin, state, vdd, half, leakage_of):
    """The rise and fall energy in pJ of a walk of an input with no arc, the others held at state."""
    high, low = dict(state, **{pin: 1}), dict(state, **{pin: 0})
    return ((-vdd * values["charge_supply_first"] - leakage_of(high) * half * 1e-9) * 1e12,
            (-vdd * values["charge_supply_second"] - leakage_of(low) * half * 1e-9) * 1e12)


def leakage_states(cell, corner, models, init, runs, count=None, kit_name=kit.KIT):
    """Simulate every input state at DC: the leakage items, the run count and the core-seconds."""
    states = decks.states(cell)
    jobs = [spice.Job(Path(runs) / ("leakage_%d" % index), decks.leakage(cell, corner, models, state),
                      decks.leakage_names(state)) for index, (state, _) in enumerate(states)]
    outcomes = spice.run_all(jobs, init, count, kit_name)
    leakage = []
    for (state, when), (values, _) in zip(states, outcomes):
        leakage.append({"when": when, "state": state, "power_pw": values["leakage_power"] * 1e12,
                        "supply_pw": values["supply_power"] * 1e12,
                        "output_v": values["output_level"],
                        "input_ua": {pin: values["current_%s" % pin.lower()] * 1e6 for pin in state}})
    return leakage, len(jobs), sum(spent for _, spent in outcomes)


def characterize(cell, corner, template, out="build/char", kit_name=kit.KIT, count=None, log=print):
    """Simulate every table point, the leakage states and the step check, and write result.json."""
    models = kit.models(kit_name)
    init = kit.spiceinit(kit_name)
    folder = Path(out) / corner.name / cell.name
    runs = folder / "runs"
    shutil.rmtree(runs, ignore_errors=True)
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)
    started = time.perf_counter()
    core_before = spice.child_seconds()
    seconds = 0.0
    count_runs = 0
    stages = {}
    last = [core_before]

    def mark(stage):
        """Book the core-seconds since the last mark to a stage."""
        now = spice.child_seconds()
        stages[stage] = round(stages.get(stage, 0.0) + now - last[0], 2)
        last[0] = now

    # leakage in every input state
    leakage, runs_used, spent = leakage_states(cell, corner, models, init, runs, count, kit_name)
    count_runs += runs_used
    seconds += spent

    mark("leakage")
    leakage_of, levels = leakage_lookup(leakage)

    # table points of every side state, with the settle window widened where the output had not settled
    points = {}
    for arc in cell.arcs:
        for variant in arc.variants():
            for i, slew in enumerate(template.slews):
                for j, load in enumerate(template.loads):
                    ramp = max(template.ramp(slew, "rise"), template.ramp(slew, "fall"))
                    points[(arc.key(), variant.label(), i, j)] = {
                        "arc": variant, "slew": slew, "load": load, "ramp": ramp,
                        "half": ramp + max(decks.window(load), cell.settle_ns)}
    raw, runs_used, spent = table_runs(cell, corner, template, models, init, points, runs, kit_name, count, levels,
                                       log)
    count_runs += runs_used
    seconds += spent

    mark("tables")

    # step check: the fastest entry of every side state again at the fine step and default tolerances
    checked = [(arc, variant) for arc in cell.arcs for variant in arc.variants()]
    jobs = []
    for arc, variant in checked:
        key = (arc.key(), variant.label()) + CHECK_POINT
        point = points[key]
        deck = decks.grid(cell, variant, corner, template, models, point["slew"], point["load"], point["half"],
                          decks.FINE_STEP_NS)
        jobs.append(spice.Job(runs / key[0] / key[1] / "step_check", deck, decks.GRID_NAMES,
                              decks.measured_until(point["half"])))
    outcomes = spice.run_all(jobs, init, count, kit_name)
    count_runs += len(jobs)
    seconds += sum(spent for _, spent in outcomes)
    checks = []
    for (arc, variant), (fine, _) in zip(checked, outcomes):
        key = (arc.key(), variant.label()) + CHECK_POINT
        faults = agree(raw[key], fine)
        if faults:
            raise CharacterizeError("%s at %s, arc %s with %s: the step check failed: %s"
                                    % (cell.name, corner.name, arc.key(), variant.label(), "; ".join(faults)))
        # Record the energies of both runs beside the judged delays and slews, unjudged, because at
        # a light load they are a small difference of the supply charge and leakage over the window.
        point = points[key]
        energies = {}
        for label, values in (("table", raw[key]), ("fine", fine)):
            entry = _point(values, variant, corner, point["slew"], point["load"], point["half"], leakage_of)
            energies[label] = {name: entry[name] for name in ("rise_power", "fall_power")}
        checks.append({"arc": arc.key(), "side": variant.side, "slew": point["slew"], "load": point["load"],
                       "table": {name: raw[key][name] * 1e9 for name in CHECKED},
                       "fine": {name: fine[name] * 1e9 for name in CHECKED},
                       "energy_pj": energies})
        log("characterize: %s at %s, arc %s with %s, step check passed; energy at the fine step: rise %.5g "
            "against %.5g pJ, fall %.5g against %.5g pJ (not judged)"
            % (cell.name, corner.name, arc.key(), variant.label(), energies["table"]["rise_power"],
               energies["fine"]["rise_power"], energies["table"]["fall_power"], energies["fine"]["fall_power"]))

    mark("step check")

    # pulse limits of the Verilog model, which is timed at the typical corner
    pulses = []
    if cell.name in library_cells.CELLS and corner.process == "tt":
        widest, folders = [], []
        for arc, variant in checked:
            values = raw[(arc.key(), variant.label(), 0, pulse.LOAD_ENTRY)]
            widest.append(2 * max(values["delay_rise"], values["delay_fall"]) * 1e9
                          + template.ramp(template.slews[0], "rise"))
            folders.append(runs / arc.key() / variant.label() / "pulse")
        log("characterize: %s at %s, pulse limits of %d side states in %d rounds"
            % (cell.name, corner.name, len(checked), pulse.ROUNDS))
        found, runs_used, spent = pulse.limits(cell, [variant for _, variant in checked], corner, template, models,
                                               init, folders, kit_name, count, widest)
        count_runs += runs_used
        seconds += spent
        for (arc, variant), item in zip(checked, found):
            item.update(arc=arc.key(), related=arc.related, side=variant.side)
            pulses.append(item)

    mark("pulses")

    # tables from the worst side state of each entry, edge and table, and pin capacitance
    arcs = []
    rises, falls = {}, {}
    for arc in cell.arcs:
        entries = {}
        for (key, label, i, j), values in sorted(raw.items()):
            if key != arc.key():
                continue
            point = points[(key, label, i, j)]
            entry = _point(values, point["arc"], corner, point["slew"], point["load"], point["half"], leakage_of)
            rises.setdefault(arc.related, []).append(entry.pop("rise_capacitance"))
            falls.setdefault(arc.related, []).append(entry.pop("fall_capacitance"))
            entries[(label, i, j)] = entry
        tables, slowest = slowest_tables(entries, len(template.slews), len(template.loads))
        arcs.append({"related": arc.related, "sense": arc.sense, "when": arc.when, "side": arc.side,
                     "tables": tables, "slowest": slowest})
    pins = {pin: capacitance_summary(rises.get(pin, []), falls.get(pin, [])) for pin in rises}

    # inputs with no arc: capacitance and internal power at each level of the arcs' input
    quiet = {}
    related = sorted({arc.related for arc in cell.arcs})
    walks = []
    for pin in cell.quiet():
        if cell.quiet_states is None:
            related_states = [dict(zip(related, levels)) for levels in itertools.product((1, 0), repeat=len(related))]
        else:
            related_states = cell.quiet_states
        for related_state in related_states:
            state = dict(related_state)
            for other in cell.quiet():
                if other != pin:
                    state[other] = cell.normal.get(other, 0)
            walks.append((pin, state, "&".join(name if state[name] else "!" + name for name in related), True))

    # inputs walked while the output holds, such as a mux's unselected data pins
    for pin, state in cell.idle:
        walks.append((pin, dict(state), "&".join(name if state[name] else "!" + name
                                                   for name in cell.inputs if name in state), False))
    jobs, keys = [], []
    for pin, state, when, counted in walks:
        for i, slew in enumerate(template.slews):
            deck, half = decks.pin_power(cell, pin, state, corner, template, models, slew)
            jobs.append(spice.Job(runs / ("pin_" + pin) / ("%s_slew%d" % (Arc("", "", side=state).label(), i)), deck,
                                  decks.PIN_NAMES, decks.measured_until(half)))
            keys.append((pin, dict(state), when, counted, i, half))
    if jobs:
        log("characterize: %s at %s, %d runs of inputs with no arc or a held output" % (cell.name, corner.name, len(jobs)))
    outcomes = spice.run_all(jobs, init, count, kit_name) if jobs else []
    count_runs += len(jobs)
    seconds += sum(spent for _, spent in outcomes)
    for (pin, state, when, counted, i, half), (values, _) in zip(keys, outcomes):
        group = quiet.setdefault(pin, {}).setdefault(when, {"when": when, "side": state,
                                                            "rise_power": [None] * len(template.slews),
                                                            "fall_power": [None] * len(template.slews)})
        vdd = corner.vdd
        group["rise_power"][i], group["fall_power"][i] = pin_energies(values, pin, state, vdd, half, leakage_of)
        if counted:
            rises.setdefault(pin, []).append(-values["charge_input_first"] / vdd * 1e12)
            falls.setdefault(pin, []).append(values["charge_input_second"] / vdd * 1e12)
    mark("pins")
    for pin in quiet:
        if pin in cell.quiet():
            pins[pin] = capacitance_summary(rises[pin], falls[pin])
        pins[pin]["internal_power"] = list(quiet[pin].values())

    core_seconds = spice.child_seconds() - core_before
    result = {
        "cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
        "temp": corner.temp, "netlist": str(cell.netlist), "ports": cell.ports, "inputs": cell.inputs,
        "output": cell.output, "function": cell.function, "footprint": cell.footprint, "area": cell.area,
        "template": template.name, "power_template": template.power_template,
        "thresholds": template.thresholds, "slews": list(template.slews), "loads": list(template.loads),
        "arcs": arcs, "pins": pins, "leakage": leakage, "normal": cell.normal, "step_checks": checks, "pulses": pulses,
        "runs": count_runs, "core_seconds": round(core_seconds, 2), "run_seconds": round(seconds, 2),
        "stage_core_seconds": stages,
    }
    folder.mkdir(parents=True, exist_ok=True)
    result_path.write_text(json.dumps(result, indent=1) + "\n")
    with open(Path(out) / LEDGER, "a") as ledger:
        ledger.write("%s\t%s\t%d\t%.2f\n" % (corner.name, cell.name, count_runs, core_seconds))
    log("characterize: %s at %s, %d runs, %.1f core-seconds (%.1f s of the runs' wall time added up) in %.1f s, wrote %s"
        % (cell.name, corner.name, count_runs, core_seconds, seconds, time.perf_counter() - started, result_path))
    log("characterize: %s at %s, core-seconds by stage: %s"
        % (cell.name, corner.name, ", ".join("%s %.1f" % item for item in stages.items())))
    return result
