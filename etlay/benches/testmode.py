"""Test-mode bench."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from etlay.benches import toggle
from etlay.cells import dlyt
from etlay.characterize import cells, kit, spice
from etlay.characterize.kit import CharacterizeError

CAPTURE = "sg13g2_inv_1"
# the bench puts as many cells on D, through the same kit driver, as a cell's D may share
D_DRIVER = dlyt.D_DRIVER
D_CELLS = dlyt.D_CELLS
PERIOD_NS = 100.0
# the slowest detection the rows allow: half the test period, so that the capture can be strobed before
# the period ends
DETECT_LIMIT_NS = PERIOD_NS / 2
# logic monitoring at the capture stage, as shares of VDD
GOOD_SHARE = 0.7
FAULTY_SHARE = 0.3
# the fault model's least stuck-open resistance, the hardest for the test path
OPEN_OHMS = 10e6
EDGE_NS = 0.1
STEP_NS = 0.05
# T rises this long after the start. The transient starts from the DC state of normal mode with the
# vector's A and D, so a longer normal-mode period changes no figure.
TEST_EDGE_NS = 1.0
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
VECTORS = ((0, 0), (0, 1), (1, 0), (1, 1))


class ModeBenchError(CharacterizeError):
    pass


@dataclass(frozen=True)
class Device:
    """A transistor line of an extracted subcircuit."""
    index: int
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: str


@dataclass(frozen=True)
class Netlist:
    """One subcircuit of an extracted netlist, kept as lines so that a fault can be written into it.

    A device's drain is its first terminal, unless drains names its drain net in a (device, net) pair,
    because the extractor may write drain and source either way round.
    """
    name: str
    ports: tuple
    lines: tuple
    drains: tuple = ()

    def devices(self):
        drains = dict(self.drains)
        found = []
        for index, line in enumerate(self.lines):
            words = line.split()
            if not words or not words[0][0] in "Xx" or len(words) < 6 or words[5] not in MOS_MODELS:
                continue
            width = next((word[2:] for word in words[6:] if word.startswith("w=")), "")
            drain, source = words[1], words[3]
            if drains:
                if words[0] not in drains:
                    raise ModeBenchError("%s of %s has no drain net named" % (words[0], self.name))
                if drains[words[0]] not in (drain, source):
                    raise ModeBenchError("%s of %s has no channel terminal on its drain net %s"
                                         % (words[0], self.name, drains[words[0]]))
                if drains[words[0]] != drain:
                    drain, source = source, drain
            found.append(Device(index, words[0], drain, words[2], source, words[4], words[5], width))
        return found

    def test_devices(self):
        return [device for device in self.devices() if device.gate == "T"]

    def path_devices(self):
        return [device for device in self.devices() if device.gate != "T"]

    def text(self, name=None, open_device=None, ohms=OPEN_OHMS):
        """The subcircuit under a new name, with a resistor in series with one device's drain."""
        out = [".subckt %s %s" % (name or self.name, " ".join(self.ports))]
        for index, line in enumerate(self.lines):
            if open_device is not None and index == open_device.index:
                words = line.split()
                if open_device.drain not in (words[1], words[3]):
                    raise ModeBenchError("%s of %s has no channel terminal on %s"
                                         % (open_device.name, self.name, open_device.drain))
                words[1 if words[1] == open_device.drain else 3] = "fault_open"
                out.append("Rfault %s fault_open %g" % (open_device.drain, ohms))
                line = " ".join(words)
            out.append(line)
        out.append(".ends %s" % (name or self.name))
        return "\n".join(out) + "\n"


def read_netlist(path, name):
    """Read one subcircuit; it must hold transistors, test nMOS on T among them."""
    path = Path(path)
    if not path.is_file():
        raise ModeBenchError("the netlist %s of %s does not exist" % (path, name))
    inside, ports, lines = False, None, []
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, tuple(words[2:])
            continue
        if inside and words and words[0].lower().startswith(".ends"):
            break
        if inside and words and not words[0].startswith("*"):
            lines.append(line.strip())
    if ports is None:
        raise ModeBenchError("%s has no .subckt line for %s" % (path, name))
    found = Netlist(name, ports, tuple(lines))
    for port in ("A", "T", "D", "X", "VDD", "VSS"):
        if port not in ports:
            raise ModeBenchError("%s in %s has no port %s" % (name, path, port))
    if not found.test_devices():
        raise ModeBenchError("%s in %s has no transistor with its gate on T" % (name, path))
    if not found.path_devices():
        raise ModeBenchError("%s in %s has no transistor in its delay path" % (name, path))
    return found


def kit_instance(label, name, kit_netlists, nets):
    """An instance of a kit cell connected by the port names of its extracted .subckt line."""
    path = next((path for path in kit_netlists if Path(path).stem == name), None)
    if path is None:
        raise ModeBenchError("no netlist of %s was given" % name)
    ports = cells.ports(path, name)
    nets = dict(nets, VDD="VDD", VSS="VSS")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ModeBenchError("%s has ports %s that the bench does not connect" % (name, " ".join(missing)))
    return "X%s %s %s" % (label, " ".join(nets[port] for port in ports), name)


def deck(cell, corner, header, kit_netlists, vector, open_device=None, others=D_CELLS - 1):
    """One transient: normal mode, then T rises and the vector is held for a test period."""
    a, d = vector
    vdd = corner.vdd
    end = TEST_EDGE_NS + PERIOD_NS
    lines = ["* test-mode bench: %s at %s, A=%d D=%d, %s" % (
        cell.name, corner.name, a, d, "open %s" % open_device.name if open_device else "good")]
    lines += header
    for path in kit_netlists:
        lines.append(".include %s" % Path(path).resolve())
    lines.append(cell.text())
    lines.append(cell.text(cell.name + "_dut", open_device))
    lines += [
        "Vdd VDD 0 %g" % vdd,
        "Vss VSS 0 0",
        "Va a 0 %g" % (vdd if a else 0),
        "Vt t 0 pwl(0 0 %.6gn 0 %.6gn %g)" % (TEST_EDGE_NS, TEST_EDGE_NS + EDGE_NS, vdd),
        "Vdsource dsource 0 %g" % (vdd if d else 0),
        kit_instance("driver", D_DRIVER, kit_netlists, {"A": "dsource", "X": "d"}),
        "Vdsense d d_dut 0",
    ]
    ports = {"A": "a", "T": "t", "X": "x", "VDD": "VDD", "VSS": "VSS"}
    lines.append("Xdut %s %s_dut" % (" ".join(dict(ports, D="d_dut")[port] for port in cell.ports), cell.name))
    for index in range(others):
        nets = dict(ports, D="d", X="x_other%d" % index)
        lines.append("Xother%d %s %s" % (index, " ".join(nets[port] for port in cell.ports), cell.name))
    lines.append(kit_instance("capture", CAPTURE, kit_netlists, {"A": "x", "Y": "y"}))
    lines += [".control", "tran %.6gn %.6gn" % (STEP_NS, end)]
    at = end - STEP_NS
    lines += ["meas tran capture_v find v(y) at=%.6gn" % at,
              "meas tran x_v find v(x) at=%.6gn" % at,
              "meas tran d_v find v(d) at=%.6gn" % at,
              "meas tran d_ua find i(Vdsense) at=%.6gn" % at,
              "wrdata capture.txt v(y)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


NAMES = ("capture_v", "x_v", "d_v", "d_ua")


def read_wave(path):
    """Pairs of time in ns and level in V written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise ModeBenchError("the waveform %s was not written" % path)
    wave = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            wave.append((float(words[0]) * 1e9, float(words[1])))
        except (ValueError, IndexError):
            raise ModeBenchError("cannot read the waveform line %r of %s" % (line, path))
    if not wave:
        raise ModeBenchError("the waveform %s is empty" % path)
    return wave


def good_high(vector):
    """Whether a good capture output is high: X follows A, and the capture stage inverts it."""
    return vector[0] == 0


def oriented(level, high, vdd):
    """A capture level counted from the rail that a detected fault pulls it to."""
    return level if high else vdd - level


def detected(good, faulty, vdd):
    """Logic monitoring: good above 70% and faulty below 30% of VDD, or the reverse."""
    return ((good >= GOOD_SHARE * vdd and faulty <= FAULTY_SHARE * vdd)
            or (good <= FAULTY_SHARE * vdd and faulty >= GOOD_SHARE * vdd))


def detect_time(wave, high, vdd, start_ns=TEST_EDGE_NS):
    """Time from the test edge until the faulty capture output last enters the faulty band.

    The output must end in that band; a wave that never leaves the good side fails.
    """
    threshold = FAULTY_SHARE * vdd if high else GOOD_SHARE * vdd
    faulty = [(time, (level <= threshold) if high else (level >= threshold)) for time, level in wave
              if time >= start_ns]
    if not faulty or not faulty[-1][1]:
        raise ModeBenchError("the faulty capture output does not end past %.4f V" % threshold)
    entered = start_ns
    for (time, inside), (_, before) in zip(faulty[1:], faulty[:-1]):
        if inside and not before:
            entered = time
    return max(entered - start_ns - EDGE_NS / 2, 0.0)


@dataclass
class Outcome:
    vector: tuple
    capture_v: float
    x_v: float
    d_v: float
    d_ua: float
    wave: list = None


def simulate(cell, corner, header, kit_netlists, folder, spiceinit, count=None):
    """Run the good cell and every delay-path open in every test vector."""
    faults = [None] + cell.path_devices()
    jobs, keys = [], []
    for fault in faults:
        for vector in VECTORS:
            label = "good" if fault is None else "open_%s" % fault.name
            jobs.append(spice.Job(Path(folder) / label / ("a%d_d%d" % vector),
                                  deck(cell, corner, header, kit_netlists, vector, fault), NAMES))
            keys.append((fault, vector))
    outcomes = spice.run_all(jobs, spiceinit, count)
    results = {}
    for (fault, vector), job, (values, _) in zip(keys, jobs, outcomes):
        outcome = Outcome(vector, values["capture_v"], values["x_v"], values["d_v"], values["d_ua"] * 1e6)
        outcome.wave = read_wave(job.folder / "capture.txt")
        results[(fault.name if fault else None, vector)] = outcome
    return results, len(jobs)


def judge(cell, results, vdd):
    """Each open's best vector: the one whose good and faulty capture levels lie furthest inside their bands.

    An open that no vector detects keeps its best vector, and its detection time is the whole test period.
    """
    rows = []
    for device in cell.path_devices():
        best = None
        for vector in VECTORS:
            good = results[(None, vector)]
            faulty = results[(device.name, vector)]
            high = good_high(vector)
            margin = min(oriented(good.capture_v, high, vdd) - GOOD_SHARE * vdd,
                         FAULTY_SHARE * vdd - oriented(faulty.capture_v, high, vdd))
            if best is None or margin > best[0]:
                best = (margin, vector, good, faulty, high)
        margin, vector, good, faulty, high = best
        row = {"device": device, "vector": vector, "good_v": good.capture_v, "faulty_v": faulty.capture_v,
               "x_good_v": good.x_v, "x_faulty_v": faulty.x_v, "high": high,
               "detected": detected(good.capture_v, faulty.capture_v, vdd)}
        row["detect_ns"] = detect_time(faulty.wave, high, vdd) if row["detected"] else PERIOD_NS
        rows.append(row)
    return rows


def figures(cell, results, rows, vdd):
    """The bench's figures, which the rows of the specification judge; a missed open shows in them.

    The good level is the least over every vector, and the faulty level the greatest over the opens.
    """
    if not rows:
        raise ModeBenchError("no open of %s was judged" % cell.name)
    good = [results[(None, vector)] for vector in VECTORS]
    x_distance = [min(outcome.x_v, vdd - outcome.x_v) for outcome in good]
    return {
        "level_good_v": min(oriented(outcome.capture_v, good_high(vector), vdd)
                            for vector, outcome in zip(VECTORS, good)),
        "level_faulty_v": max(oriented(row["faulty_v"], row["high"], vdd) for row in rows),
        "detect_ns": max(row["detect_ns"] for row in rows),
        "x_good_pct": max(x_distance) / vdd * 100,
        "fight_ua": min(abs(outcome.d_ua) for outcome in good),
        "d_current_ua": max(abs(outcome.d_ua) for outcome in good),
        "d_offset_pct": max(min(outcome.d_v, vdd - outcome.d_v) for outcome in good) / vdd * 100,
    }


def kit_netlist(name, extracted):
    path = Path(extracted) / (name + ".spice")
    if not path.is_file():
        raise ModeBenchError("the netlist %s of %s does not exist (run make extract)" % (path, name))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.benches.testmode", description=__doc__.split("\n")[0])
    parser.add_argument("cell", help="the Etlay test-mode cell")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="a corner of the limits file (default: SIGNOFF_CORNER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the netlist that holds the cell (default: SIGNOFF_NETLIST, else build/extracted)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--cdl", help="the schematic whose drains the opens go on (default: cells/CELL/CELL.cdl)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/bench/testmode")
    parser.add_argument("--limits", default=str(kit.LIMITS))
    args = parser.parse_args(argv)
    try:
        corner = kit.corner(args.corner, args.limits)
        netlist = args.netlist or str(Path(args.extracted) / (args.cell + ".spice"))
        # Put each open on its schematic device's drain, as the fault bench does. The import is here
        # because the fault bench imports this module.
        from etlay import faults
        cdl = args.cdl or str(Path("cells") / args.cell / (args.cell + ".cdl"))
        cell, _ = faults.oriented(read_netlist(netlist, args.cell), faults.schematic_devices(cdl, args.cell))
        kit_netlists = [kit_netlist(name, args.extracted) for name in (CAPTURE, D_DRIVER)]
        print("testmode: %s at %s, %d delay-path opens of %g Mohm, %d good cells on D through %s"
              % (args.cell, corner.name, len(cell.path_devices()), OPEN_OHMS / 1e6, D_CELLS, D_DRIVER))
        header_file = os.environ.get("SIGNOFF_HEADER")
        header = toggle.signoff_header(header_file) if header_file else toggle.model_header(corner, kit.models())
        before = spice.child_seconds()
        results, runs = simulate(cell, corner, header, kit_netlists,
                                 Path(args.out) / "testmode" / corner.name, kit.spiceinit())
        core_seconds = spice.child_seconds() - before
        rows = judge(cell, results, corner.vdd)
        for row in rows:
            print("testmode: open %s (%s %s-%s, w=%s) A=%d T=1 D=%d: capture good %.4f V faulty %.4f V, "
                  "X good %.4f V faulty %.4f V, %s"
                  % (row["device"].name, row["device"].model, row["device"].drain, row["device"].source,
                     row["device"].width, row["vector"][0], row["vector"][1], row["good_v"], row["faulty_v"],
                     row["x_good_v"], row["x_faulty_v"],
                     "detected in %.3f ns" % row["detect_ns"] if row["detected"] else "missed in the test period"))
        for vector in VECTORS:
            outcome = results[(None, vector)]
            print("testmode: good A=%d T=1 D=%d: X %.4f V, capture %.4f V, D %.4f V, current into D %.3f uA"
                  % (vector + (outcome.x_v, outcome.capture_v, outcome.d_v, outcome.d_ua)))
        found = figures(cell, results, rows, corner.vdd)
    except CharacterizeError as error:
        print("testmode: error: %s" % error, file=sys.stderr)
        return 1
    print("testmode: %d runs, %.1f core-seconds" % (runs, core_seconds))
    for name, value in found.items():
        print("%s = %.4f" % (name, value))
    print("testmode_runs = %d" % runs)
    print("testmode_core_seconds = %.1f" % core_seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
