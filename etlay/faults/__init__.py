"""Stuck-open and stuck-on fault injection."""

import dataclasses
import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path

from etlay import netlist
from etlay.benches import testmode
from etlay.characterize import spice
from etlay.characterize.kit import CharacterizeError

PERIOD_NS = testmode.PERIOD_NS
EDGE_NS = testmode.EDGE_NS
CAPTURE = testmode.CAPTURE
D_DRIVER = testmode.D_DRIVER
D_CELLS = testmode.D_CELLS

# the fault models and both ends of each range that are simulated
OPEN_LEAST_OHMS = 10e6
ON_MOST_OHMS = 10e3
RESISTANCES = {"open": (10e6, 1e9), "on": (1.0, 10e3)}
KIND_NAMES = {"open": "stuck-open", "on": "stuck-on"}

# logic monitoring at the capture stage, as shares of VDD
GOOD_SHARE = testmode.GOOD_SHARE
FAULTY_SHARE = testmode.FAULTY_SHARE

# current monitoring on the supply of the cell under test
CURRENT_RATIO = 100.0
CURRENT_LEAST_A = 1e-6

# every input state (A, T, D), and the normal-mode states with A=0 and A=1 that precede each
VECTORS = tuple(itertools.product((0, 1), repeat=3))
PRIORS = (0, 1)

# Strobe 1 ns before the next edge, when the levels and the supply current have settled.
STROBE_NS = 1.0
STEP_NS = PERIOD_NS / 20


class FaultError(CharacterizeError):
    pass


@dataclass(frozen=True)
class Fault:
    """One transistor of the extracted netlist, stuck open or stuck on through a resistance."""
    device: testmode.Device
    kind: str
    ohms: float

    def __post_init__(self):
        if self.kind not in RESISTANCES:
            raise FaultError("fault kind %r is neither open nor on" % self.kind)
        if not math.isfinite(self.ohms) or self.ohms <= 0:
            raise FaultError("a fault of %s cannot have %r ohm" % (self.device.name, self.ohms))
        if self.kind == "open" and self.ohms < OPEN_LEAST_OHMS:
            raise FaultError("a stuck-open fault of %s needs at least %g ohm, not %g"
                             % (self.device.name, OPEN_LEAST_OHMS, self.ohms))
        if self.kind == "on" and self.ohms > ON_MOST_OHMS:
            raise FaultError("a stuck-on fault of %s needs at most %g ohm, not %g"
                             % (self.device.name, ON_MOST_OHMS, self.ohms))

    def label(self):
        return "%s_%s_%s" % (self.kind, self.device.name, ohm_text(self.ohms))


def ohm_text(ohms):
    """A resistance as the report prints it, such as 10 Mohm or 1 ohm."""
    for scale, unit in ((1e9, "Gohm"), (1e6, "Mohm"), (1e3, "kohm")):
        if ohms >= scale:
            return "%g %s" % (ohms / scale, unit)
    return "%g ohm" % ohms


@dataclass(frozen=True)
class SchematicDevice:
    """A transistor of the cell's schematic, with its width in um."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float


def microns(text):
    """A width such as 0.35u, 350n or 3.5e-07 in um."""
    scales = {"u": 1.0, "n": 1e-3}
    try:
        if text[-1:].lower() in scales:
            return float(text[:-1]) * scales[text[-1].lower()]
        return float(text) * 1e6
    except ValueError:
        raise FaultError("cannot read the width %r" % text)


def schematic_devices(path, name):
    """Every transistor of one subcircuit of a CDL schematic."""
    try:
        lines, inside = netlist.device_lines(path, name)
    except netlist.NetlistError as error:
        raise FaultError("%s, the schematic of %s" % (error, name))
    found = []
    for words in lines:
        width = next((word[2:] for word in words[6:] if word.lower().startswith("w=")), None)
        if len(words) < 6 or width is None:
            raise FaultError("cannot read the transistor line %r of %s in %s" % (" ".join(words), name, path))
        found.append(SchematicDevice(*words[:6], microns(width)))
    if not inside:
        raise FaultError("%s has no .subckt line for %s" % (path, name))
    if not found:
        raise FaultError("%s in %s has no transistor" % (name, path))
    return found


def schematic_device(device, schematic):
    """The one schematic device of an extracted transistor.

    It is found by gate, bulk and both channel nets in either order, and by model and width where those
    nets leave more than one.
    """
    by_nets = [item for item in schematic if item.gate == device.gate and item.bulk == device.bulk
               and {item.drain, item.source} == {device.drain, device.source}]
    found = by_nets
    if len(by_nets) > 1:
        found = [item for item in by_nets if item.model == device.model
                 and abs(item.width - microns(device.width)) < 1e-6]
    if len(found) == 1:
        return found[0]
    if not by_nets:
        how = "no device of the schematic by its gate, bulk and channel nets"
    elif not found:
        how = "%s of the schematic by its nets, and none of them by model and width" % ", ".join(
            item.name for item in by_nets)
    else:
        how = "%s of the schematic alike" % ", ".join(item.name for item in found)
    raise FaultError("extracted transistor %s (%s %s %s %s %s w=%s) matches %s"
                     % (device.name, device.model, device.drain, device.gate, device.source, device.bulk,
                        device.width, how))


def oriented(cell, schematic):
    """The extracted cell with each transistor's drain on the net of its schematic device's drain.

    Returns the cell and the schematic device of each transistor by name.
    """
    matched = {device.name: schematic_device(device, schematic) for device in cell.devices()}
    drains = tuple((name, item.drain) for name, item in matched.items())
    return dataclasses.replace(cell, drains=drains), matched


def faults(cell):
    """Every fault of every transistor at both ends of its range, in netlist order."""
    found = []
    for device in cell.devices():
        for kind in RESISTANCES:
            for ohms in RESISTANCES[kind]:
                found.append(Fault(device, kind, ohms))
    return found


def faulty_text(cell, name, fault):
    """The subcircuit under a new name with the fault written into it."""
    if fault is None:
        return cell.text(name)
    if fault.kind == "open":
        return cell.text(name, fault.device, fault.ohms)
    out = [".subckt %s %s" % (name, " ".join(cell.ports))]
    for index, line in enumerate(cell.lines):
        out.append(line)
        if index == fault.device.index:
            out.append("Rfault %s %s %g" % (fault.device.drain, fault.device.source, fault.ohms))
    out.append(".ends %s" % name)
    return "\n".join(out) + "\n"


def sequence():
    """The periods of one transient: each vector after a prior state with A=0 and again after A=1.

    A prior state is normal mode (T=0) with D already at the vector's level. Returns each period's
    state (A, T, D) and, for a vector's period, its key (vector, prior).
    """
    periods = []
    for vector in VECTORS:
        for prior in PRIORS:
            periods.append(((prior, 0, vector[2]), None))
            periods.append((vector, (vector, prior)))
    return periods


def pwl(levels, vdd):
    """A piecewise-linear source that takes each period's level, with edges at the period boundaries."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * PERIOD_NS
            points += [(start, levels[index - 1]), (start + EDGE_NS, levels[index])]
    return "pwl(%s)" % " ".join("%.6gn %g" % (time, vdd if level else 0) for time, level in points)


def measure_names():
    """The names of the strobed capture level, supply current and D level of each vector period."""
    names = []
    for index, (_, key) in enumerate(sequence()):
        if key is not None:
            names += ["cap_%d" % index, "idd_%d" % index, "d_%d" % index]
    return tuple(names)


def deck(cell, corner, header, kit_netlists, fault=None, others=D_CELLS - 1, step_ns=STEP_NS):
    """One transient that walks every vector from both prior states, the cell under test faulty or good.

    The cell under test has its own VDD source, whose current is the supply current that current
    monitoring reads. D comes through the kit driver that carries it in a block, with the other good
    cells that may share it.
    """
    periods = sequence()
    vdd = corner.vdd
    end = len(periods) * PERIOD_NS
    lines = ["* fault bench: %s at %s, %s" % (
        cell.name, corner.name,
        "%s %s of %s" % (KIND_NAMES[fault.kind], ohm_text(fault.ohms), fault.device.name) if fault else "good")]
    lines += header
    for path in kit_netlists:
        lines.append(".include %s" % Path(path).resolve())
    lines.append(cell.text())
    lines.append(faulty_text(cell, cell.name + "_dut", fault))
    states = [state for state, _ in periods]
    lines += [
        "Vdd VDD 0 %g" % vdd,
        "Vss VSS 0 0",
        "Vdut vdd_dut 0 %g" % vdd,
        "Va a 0 %s" % pwl([state[0] for state in states], vdd),
        "Vt t 0 %s" % pwl([state[1] for state in states], vdd),
        "Vdsource dsource 0 %s" % pwl([state[2] for state in states], vdd),
        testmode.kit_instance("driver", D_DRIVER, kit_netlists, {"A": "dsource", "X": "d"}),
    ]
    ports = {"A": "a", "T": "t", "D": "d", "X": "x", "VDD": "VDD", "VSS": "VSS"}
    dut = dict(ports, VDD="vdd_dut")
    lines.append("Xdut %s %s_dut" % (" ".join(dut[port] for port in cell.ports), cell.name))
    for index in range(others):
        nets = dict(ports, X="x_other%d" % index)
        lines.append("Xother%d %s %s" % (index, " ".join(nets[port] for port in cell.ports), cell.name))
    lines.append(testmode.kit_instance("capture", CAPTURE, kit_netlists, {"A": "x", "Y": "y"}))
    # Integrate by Gear's method, because the trapezoidal rule rings in the supply current of a settled cell.
    lines += [".option method=gear", ".control", "tran %.6gn %.6gn" % (step_ns, end)]
    for index, (_, key) in enumerate(periods):
        if key is None:
            continue
        at = (index + 1) * PERIOD_NS - STROBE_NS
        lines += ["meas tran cap_%d find v(y) at=%.6gn" % (index, at),
                  "meas tran idd_%d find i(Vdut) at=%.6gn" % (index, at),
                  "meas tran d_%d find v(d) at=%.6gn" % (index, at)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Reading:
    """The capture-stage level, the supply current of the cell under test and D, strobed in one period."""
    capture_v: float
    idd_a: float
    d_v: float


def readings(values):
    """The strobed readings of one transient by (vector, prior), from its measured values."""
    found = {}
    for index, (_, key) in enumerate(sequence()):
        if key is None:
            continue
        try:
            level, current, d = values["cap_%d" % index], values["idd_%d" % index], values["d_%d" % index]
        except KeyError as missing:
            raise FaultError("the transient gave no %s" % missing)
        # The source's current flows into its positive node, so the drawn current is its negative.
        found[key] = Reading(level, -current, d)
    return found


def logic_margin(good, faulty, vdd):
    """How far, in V, both capture levels lie inside opposite bands; at zero or above the fault shows."""
    if good >= faulty:
        return min(good - GOOD_SHARE * vdd, FAULTY_SHARE * vdd - faulty)
    return min(faulty - GOOD_SHARE * vdd, FAULTY_SHARE * vdd - good)


def logic_detected(good, faulty, vdd):
    """Good above 70% and faulty below 30% of VDD, or the reverse."""
    return ((good > GOOD_SHARE * vdd and faulty < FAULTY_SHARE * vdd)
            or (good < FAULTY_SHARE * vdd and faulty > GOOD_SHARE * vdd))


def current_change(good, faulty):
    """'rise' when the faulty supply current is over 100 times the good one and at least 1 uA above it,
    'fall' for the reverse, else ''.

    Currents are taken by magnitude.
    """
    good, faulty = abs(good), abs(faulty)
    if faulty > CURRENT_RATIO * good and faulty - good >= CURRENT_LEAST_A:
        return "rise"
    if good > CURRENT_RATIO * faulty and good - faulty >= CURRENT_LEAST_A:
        return "fall"
    return ""


def way(good, faulty, vdd):
    """How one application of a vector shows the fault: by logic, by a current rise, both or neither ('').

    A fall of the supply current shows nothing, because an IDDQ test flags only a raised current and
    every other cell of a block fights its test nMOS at the same time.
    """
    by = []
    if logic_detected(good.capture_v, faulty.capture_v, vdd):
        by.append("logic")
    if current_change(good.idd_a, faulty.idd_a) == "rise":
        by.append("current rise")
    return " and ".join(by)


@dataclass
class Application:
    """One vector after one prior state at one resistance."""
    vector: tuple
    prior: int
    ohms: float
    good: Reading
    faulty: Reading
    by: str
    margin: float
    current: str


@dataclass
class Verdict:
    """A fault's best vector, the weakest application of it at each resistance, and whether it is detected."""
    device: testmode.Device
    kind: str
    vector: tuple
    applications: list
    detected: bool

    @property
    def test_device(self):
        return self.device.gate == "T"


def judge(cell, good, faulty, vdd):
    """Judge every fault of every transistor.

    good holds the good cell's readings by (vector, prior), and faulty the faulty cell's by fault
    label. A vector detects a fault when it shows at both ends of the fault's range after both prior
    states. The best vector is the one that shows in the most of those four applications, then the one
    with the largest least logic margin; a fault that no vector detects keeps its best vector too.
    """
    if not cell.devices():
        raise FaultError("%s has no transistor" % cell.name)
    verdicts = []
    for device in cell.devices():
        for kind in RESISTANCES:
            best = None
            for vector in VECTORS:
                applications = []
                for ohms in RESISTANCES[kind]:
                    label = Fault(device, kind, ohms).label()
                    if label not in faulty:
                        raise FaultError("no transient of %s was judged" % label)
                    for prior in PRIORS:
                        key = (vector, prior)
                        if key not in good or key not in faulty[label]:
                            raise FaultError("no reading of vector %s after A=%d for %s" % (vector, prior, label))
                        first, second = good[key], faulty[label][key]
                        applications.append(Application(
                            vector, prior, ohms, first, second, way(first, second, vdd),
                            logic_margin(first.capture_v, second.capture_v, vdd),
                            current_change(first.idd_a, second.idd_a)))
                shown = sum(1 for application in applications if application.by)
                rank = (shown, min(application.margin for application in applications))
                if best is None or rank > best[0]:
                    best = (rank, vector, applications)
            (shown, _), vector, applications = best
            weakest = []
            for ohms in RESISTANCES[kind]:
                at = [application for application in applications if application.ohms == ohms]
                weakest.append(min(at, key=lambda application: (bool(application.by), application.margin)))
            verdicts.append(Verdict(device, kind, vector, weakest, shown == len(applications)))
    return verdicts


def share(verdicts, kind, path_only=False):
    """The detected share of one kind of fault, in percent."""
    chosen = [verdict for verdict in verdicts
              if verdict.kind == kind and not (path_only and verdict.test_device)]
    if not chosen:
        raise FaultError("no %s fault was judged" % KIND_NAMES.get(kind, kind))
    return 100.0 * sum(1 for verdict in chosen if verdict.detected) / len(chosen)


def figures(verdicts):
    return {
        "stuck_open_pct": share(verdicts, "open"),
        "stuck_open_delay_path_pct": share(verdicts, "open", path_only=True),
        "stuck_on_pct": share(verdicts, "on"),
    }


def simulate(cell, corner, header, kit_netlists, folder, spiceinit, count=None, step_ns=STEP_NS):
    """Run the good cell and every fault, one transient each, through the worker pool.

    Returns the good readings, the faulty readings by fault label, the run count and the summed wall seconds of the runs.
    """
    names = measure_names()
    every = faults(cell)
    jobs = [spice.Job(Path(folder) / "good", deck(cell, corner, header, kit_netlists, step_ns=step_ns), names)]
    for fault in every:
        jobs.append(spice.Job(Path(folder) / fault.label().replace(" ", ""),
                              deck(cell, corner, header, kit_netlists, fault, step_ns=step_ns), names))
    outcomes = spice.run_all(jobs, spiceinit, count)
    good = readings(outcomes[0][0])
    faulty = {fault.label(): readings(values) for fault, (values, _) in zip(every, outcomes[1:])}
    return good, faulty, len(jobs), sum(seconds for _, seconds in outcomes)


def record(verdicts, found, corner, runs, seconds):
    """The judged faults and figures as the report reads them."""
    rows = []
    for verdict in verdicts:
        device = verdict.device
        rows.append({
            "device": device.name, "model": device.model, "terminals": [device.drain, device.gate, device.source],
            "width": device.width, "test_device": verdict.test_device, "kind": verdict.kind,
            "vector": list(verdict.vector), "detected": verdict.detected,
            "applications": [{"ohms": application.ohms, "prior": application.prior,
                              "good_v": application.good.capture_v, "faulty_v": application.faulty.capture_v,
                              "good_a": application.good.idd_a, "faulty_a": application.faulty.idd_a,
                              "by": application.by, "current": application.current}
                             for application in verdict.applications],
        })
    return {"corner": corner.name, "vdd": corner.vdd, "runs": runs, "run_seconds": round(seconds, 1),
            "figures": found, "faults": rows}


def write_record(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
