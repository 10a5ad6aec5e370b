"""The comparison table with the kit's gates and the one-page datasheets."""

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from etlay import cells, documents, liberty, netlist, plot
from etlay.benches import hold, testmode
from etlay.characterize import kit

CORNERS = ("tt", "ss")
# the point that names a cell's typical delay: input slew 0.0966 ns, load 0.0234 pF; the kit's larger
# buffers index their tables by other loads, so each table is read at this point by its own indices
SLEW_NS = 0.0966
LOAD_PF = 0.0234
# the kit gates that a delay cell is compared with
KIT_FAMILIES = ("sg13g2_dlygate", "sg13g2_buf_")
# the chain length of the toggle bench's chain rows, and its per-corner rows of signoff/etlay.toml
# (KEY_toggle_CORNER and KEY_chain8_toggle_CORNER), by the cell they measure
CHAIN = 8
TOGGLE_ROWS = {"dly2": "etl_dly2_1", "hold": "etl_hold_1", "dlyt2": "etl_dlyt2_1",
               "kit_dlygate4sd1": "sg13g2_dlygate4sd1_1",
               "kit_dlygate4sd2": "sg13g2_dlygate4sd2_1", "kit_dlygate4sd3": "sg13g2_dlygate4sd3_1",
               "kit_buf1": "sg13g2_buf_1"}


class DatasheetError(Exception):
    pass


@dataclass
class Figures:
    """What the documents print of one cell at one corner."""
    name: str
    area: float
    delay_rise: float
    delay_fall: float
    capacitance: float
    per_area: float
    leakage_pw: float
    energy_fj: float
    toggle_mhz: float = None
    chain_mhz: float = None

    def delay(self):
        return (self.delay_rise + self.delay_fall) / 2


def _timing(library, name, output="X"):
    return library.one("cell", name), liberty.normal_timing(library, name, output)


def entry(timing, table, slew=SLEW_NS, load=LOAD_PF):
    return liberty.value_at(timing, table, slew, load)


def energy(library, name, timing, slew=SLEW_NS, load=LOAD_PF):
    """Rise plus fall internal energy (fJ) of a timing group's arc, from the internal_power group of the
    same related pin and when."""
    try:
        pin = library.one("cell", name).one("pin", "X")
        related, when = timing.get("related_pin", ""), timing.get("when", "")
        groups = [group for group in pin.all("internal_power")
                  if group.get("related_pin", "") == related and group.get("when", "") == when]
        if len(groups) != 1:
            raise DatasheetError("%s has %d internal_power groups of X from %s%s" % (
                name, len(groups), related.strip('"'), " when " + when if when else ""))
        joules = sum(liberty.value_at(groups[0], table, slew, load) for table in ("rise_power", "fall_power"))
    except liberty.LibertyError as error:
        raise DatasheetError("%s: %s" % (name, error))
    return joules * 1e3


def pin_energy(library, name, pin, levels, slew=SLEW_NS):
    """Rise plus fall internal energy (fJ) of an input walked while the others hold levels, from its
    pin-level internal_power group whose when names exactly those levels."""
    try:
        groups = []
        for group in library.one("cell", name).one("pin", pin).all("internal_power"):
            found = dict(liberty.when_literals(group.get("when", "").strip('"')))
            if found == levels:
                groups.append(group)
        if len(groups) != 1:
            raise DatasheetError("%s has %d internal_power groups of pin %s when %s" % (
                name, len(groups), pin, " ".join("%s=%d" % item for item in sorted(levels.items()))))
        joules = 0.0
        for table in ("rise_power", "fall_power"):
            values = groups[0].one(table)
            slews, row = values.vector("index_1"), values.table()[0]
            found = [value for index, value in zip(slews, row) if abs(index - slew) < 1e-9]
            if len(found) != 1 or len(row) != len(slews):
                raise DatasheetError("%s of pin %s of %s holds no entry at input slew %g ns" % (table, pin, name, slew))
            joules += found[0]
    except liberty.LibertyError as error:
        raise DatasheetError("%s: %s" % (name, error))
    return joules * 1e3


def figures(library, name, toggle=None, chain=None):
    try:
        cell, timing = _timing(library, name)
        return Figures(name, cell.number("area"), entry(timing, "cell_rise"), entry(timing, "cell_fall"),
                       cell.one("pin", "A").number("capacitance"), hold.figure(library, name).per_area(),
                       cell.number("cell_leakage_power"), energy(library, name, timing), toggle, chain)
    except (liberty.LibertyError, kit.CharacterizeError, hold.HoldError) as error:
        raise DatasheetError("%s: %s" % (name, error))


def kit_gates(library):
    return sorted(group.name() for group in library.all("cell") if group.name().startswith(KIT_FAMILIES))


def nearest(library, delay):
    """The kit delay gate or buffer whose typical delay is closest; a tie fails."""
    ranked = sorted((abs(figures(library, name).delay() - delay), name) for name in kit_gates(library))
    if not ranked:
        raise DatasheetError("the kit Liberty has no delay gate or buffer")
    if len(ranked) > 1 and ranked[1][0] - ranked[0][0] < 1e-9:
        raise DatasheetError("%s and %s are equally near" % (ranked[0][1], ranked[1][1]))
    return ranked[0][1]


# the kit composite that does a four-tap cell's job: a 4:1 mux fed by a chain of delay gates
COMPOSITE_MUX = "sg13g2_mux4_1"
COMPOSITE_GATE = "sg13g2_dlygate4sd1_1"


def programmable(name):
    return cells.CELLS.get(name, ("", {}))[0] == "pdly"


def code_timings(library, name):
    """A programmable cell's A to X timing groups by select code, from their when strings."""
    try:
        timings = library.one("cell", name).one("pin", "X").all("timing")
        found = {}
        for timing in timings:
            levels = dict(liberty.when_literals(timing.get("when", "").strip('"')))
            code = 2 * levels["S1"] + levels["S0"]
            if code in found:
                raise DatasheetError("%s has two timing groups of select code %d" % (name, code))
            found[code] = timing
    except (liberty.LibertyError, KeyError) as error:
        raise DatasheetError("%s: the timing groups of X do not each name S1 and S0: %s" % (name, error))
    if sorted(found) != list(range(len(found))) or len(found) < 2:
        raise DatasheetError("%s has timing groups of select codes %s" % (name, sorted(found)))
    return found


@dataclass
class Composite:
    """The kit composite's figures at one select code."""
    delay: float
    capacitance: float
    area: float
    leakage_pw: float
    energy_fj: float


def composite(library, code, unselected=True):
    """The kit composite at a select code. Its delay (mean of rise and fall, ns) is that of code delay
    gates in series, gate k loading the next gate's pin A and the mux's data pin Ak (the last gate Ak
    alone), then the mux from data pin A<code> into the typical load, every table read at the typical
    input slew. Its energy adds every gate's internal energy at its load, the CV2 of the nets between the
    cells, the mux's energy from A<code> and that of each other data pin walked with the output held,
    because an edge of A runs through the whole chain whatever the code (unselected=False leaves those
    pins out, for a Liberty that gives no such energy). Its leakage is the mux's and the three gates'
    cell_leakage_power."""
    try:
        mux = library.one("cell", COMPOSITE_MUX)
        gate = library.one("cell", COMPOSITE_GATE)
        vdd = library.number("nom_voltage")
        data = "A%d" % code
        path = [timing for timing in mux.one("pin", "X").all("timing")
                if timing.get("related_pin", "").strip('"') == data and not timing.get("when")]
        if len(path) != 1:
            raise DatasheetError("%s has %d timing groups from %s with no when" % (COMPOSITE_MUX, len(path), data))
        gate_timing = liberty.normal_timing(library, COMPOSITE_GATE, "X")
        gate_pin = gate.one("pin", "A").number("capacitance")
        loads = [gate_pin + mux.one("pin", "A%d" % index).number("capacitance") for index in (1, 2)]
        loads.append(mux.one("pin", "A3").number("capacitance"))
        delay = 0.0
        for index in range(code):
            delay += (entry(gate_timing, "cell_rise", SLEW_NS, loads[index])
                      + entry(gate_timing, "cell_fall", SLEW_NS, loads[index])) / 2
        delay += (entry(path[0], "cell_rise") + entry(path[0], "cell_fall")) / 2
        joules = energy(library, COMPOSITE_MUX, path[0])
        selects = {"S0": code & 1, "S1": code >> 1}
        for other in range(4) if unselected else ():
            if other != code:
                levels = dict({"A%d" % pin: 0 for pin in range(4) if pin != other}, **selects)
                joules += pin_energy(library, COMPOSITE_MUX, "A%d" % other, levels)
        for load in loads:
            joules += energy(library, COMPOSITE_GATE, gate_timing, SLEW_NS, load) + load * vdd * vdd * 1e3
        capacitance = mux.one("pin", "A0").number("capacitance") + gate_pin
        area = mux.number("area") + 3 * gate.number("area")
        leakage = mux.number("cell_leakage_power") + 3 * gate.number("cell_leakage_power")
    except liberty.LibertyError as error:
        raise DatasheetError("the kit composite: %s" % error)
    return Composite(delay, capacitance, area, leakage, joules)


def composite_rows(name, own, measured, theirs):
    """For each corner and select code: the cell's figures, and the composite's from the kit cells as
    characterised here and from the kit's Liberty."""
    rows = []
    for corner in CORNERS:
        timings = code_timings(own[corner], name)
        try:
            cell = own[corner].one("cell", name)
            area, capacitance = cell.number("area"), cell.one("pin", "A").number("capacitance")
            leakage = cell.number("cell_leakage_power")
        except liberty.LibertyError as error:
            raise DatasheetError("%s: %s" % (name, error))
        for code, timing in sorted(timings.items()):
            delay = (entry(timing, "cell_rise") + entry(timing, "cell_fall")) / 2
            ours = Composite(delay, capacitance, area, leakage, energy(own[corner], name, timing))
            rows.append((corner, code, ours, composite(measured[corner], code), composite(theirs[corner], code, False)))
    return rows


def _pair(form, ours, kits, liberty_value, scale=1.0):
    """Etlay / kit = ratio, with the kit Liberty's figure beside it."""
    return ("     - " + form + " / " + form + " = %s (" + form + ")") % (
        ours * scale, kits * scale, _ratio(ours, kits), liberty_value * scale)


def composite_table(name, rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - S1 S0", "     - delay (ns)", "     - input capacitance (fF)",
             "     - leakage (pW)", "     - switching energy (fJ)", "     - area (um²)"]
    for corner, code, ours, kits, listed in rows:
        lines += ["   * - %s" % corner, "     - %d %d" % (code >> 1, code & 1),
                  _pair("%.3f", ours.delay, kits.delay, listed.delay),
                  _pair("%.2f", ours.capacitance, kits.capacitance, listed.capacitance, 1e3),
                  _pair("%.1f", ours.leakage_pw, kits.leakage_pw, listed.leakage_pw),
                  _pair("%.2f", ours.energy_fj, kits.energy_fj, listed.energy_fj),
                  "     - %.2f / %.2f = %s" % (ours.area, kits.area, _ratio(ours.area, kits.area))]
    return lines


def run_figures(path):
    """The toggle rates of a signoff run's spec/values.csv, by corner, cell and chain length (1 or CHAIN)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError("signoff values %s do not exist (run signoff run first)" % path)
    rates = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError("signoff values %s lack the columns row, where and value" % path)
        for row in reader:
            match = re.match(r"^(?P<key>\w+?)(?P<chain>_chain%d)?_toggle_(?P<corner>tt|ss)$" % CHAIN, row["row"])
            if not match:
                continue
            if match.group("key") not in TOGGLE_ROWS:
                raise DatasheetError("signoff values %s hold a toggle row %s of no known cell" % (path, row["row"]))
            if row["where"] != match.group("corner"):
                raise DatasheetError("row %s of %s is at %s" % (row["row"], path, row["where"]))
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise DatasheetError("row %s of %s has the value %r" % (row["row"], path, row["value"]))
            key = (TOGGLE_ROWS[match.group("key")], CHAIN if match.group("chain") else 1)
            if key in rates.get(match.group("corner"), {}):
                raise DatasheetError("signoff values %s hold row %s twice" % (path, row["row"]))
            rates.setdefault(match.group("corner"), {})[key] = value
    for corner in CORNERS:
        if not rates.get(corner):
            raise DatasheetError("signoff values %s have no toggle rate at %s" % (path, corner))
    return rates


def run_values(path):
    """Every row of a signoff run's spec/values.csv, as {row: {corner: value}}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError("signoff values %s do not exist (run signoff run first)" % path)
    found = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                found.setdefault(row["row"], {})[row["where"]] = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError("signoff values %s hold a row that cannot be read: %r" % (path, row))
    return found


# test-mode rows of signoff/etlay.toml by cell: KEY_ROW, where a row that names no corner holds both
TEST_ROWS = (
    ("level_good", "good capture-stage level, from the rail a fault pulls it to (V)", "%.3f"),
    ("level_faulty", "faulty capture-stage level, counted the same way (V)", "%.3f"),
    ("detect", "detection time after T rises (ns)", "%.2f"),
    ("x_good", "good X from its rail in test mode (% of VDD)", "%.2f"),
    ("fight", "least fighting current of a test nMOS (uA)", "%.1f"),
    ("d_offset", "D from its rail, %s cells on one %s (%% of VDD)", "%.2f"),
    ("stuck_open", "stuck-open faults detected by one vector, every transistor (%)", "%.0f"),
    ("stuck_open_delay_path", "stuck-open faults detected by one vector, delay path (%)", "%.0f"),
    ("stuck_on", "stuck-on faults detected by one vector, every transistor (%)", "%.0f"),
    ("delay_penalty", "normal-mode delay over the cell without the test path, worst entry (%)", "%.1f"),
    ("delay_penalty_rise", "the same, worst on the rising edge of X (%)", "%.1f"),
    ("delay_penalty_fall", "the same, worst on the falling edge of X (%)", "%.1f"),
    ("delay_penalty_slew", "input slew of the worst entry (ns)", "%g"),
    ("delay_penalty_load", "load of the worst entry (pF)", "%g"),
    ("area_penalty", "area over the cell without the test path (%)", "%.0f"),
)


def test_rows(values, key):
    """The test-mode figures of a cell by corner, from rows named KEY_ROW or KEY_ROW_CORNER."""
    rows = []
    for row, label, form in TEST_ROWS:
        found = []
        for corner in CORNERS:
            by_corner = values.get("%s_%s_%s" % (key, row, corner), values.get("%s_%s" % (key, row), {}))
            if corner not in by_corner and row == "area_penalty" and "tt" in by_corner:
                by_corner = {corner: by_corner["tt"]}
            if corner not in by_corner:
                raise DatasheetError("the run has no row %s_%s at %s" % (key, row, corner))
            found.append(form % by_corner[corner])
        rows.append((label, found))
    return rows


def libraries(lib_dir="lib", kit_dir="lib/kit"):
    """Etlay's Liberty, the kit cells as characterised here (committed by make kit-figures), and the kit's
    own Liberty, by corner."""
    corners = kit.corners()
    own, measured, theirs = {}, {}, {}
    for name in CORNERS:
        corner = corners[name]
        own[name] = liberty.read(Path(lib_dir) / ("etlay_%s.lib" % corner.label()))
        path = Path(kit_dir) / ("kit_%s.lib" % corner.label())
        if not path.is_file():
            raise DatasheetError("the kit cells characterised here, %s, do not exist (run make kit-figures)" % path)
        measured[name] = liberty.read(path)
        theirs[name] = liberty.read(kit.kit_liberty(corner))
    return own, measured, theirs


def comparison_rows(cells, own, measured, theirs, rates):
    """For each Etlay cell and corner: its figures and those of its nearest kit gate, as characterised
    here and from the kit's Liberty. The gate is picked by the kit Liberty's typical delay."""
    rows = []
    for name in cells:
        gate = nearest(theirs["tt"], figures(own["tt"], name).delay())
        for corner in CORNERS:
            for cell in (name, gate):
                for chain in (1, CHAIN):
                    if (cell, chain) not in rates[corner]:
                        raise DatasheetError("the run has no toggle rate of %s%s at %s"
                                             % (cell, " in a chain" if chain > 1 else "", corner))
            here = rates[corner]
            rows.append((corner, figures(own[corner], name, here[(name, 1)], here[(name, CHAIN)]),
                         figures(measured[corner], gate, here[(gate, 1)], here[(gate, CHAIN)]),
                         figures(theirs[corner], gate)))
    return rows


# the input-capacitance target: at most this many times the nearest kit gate's or composite's, both
# characterised here
CAPACITANCE_TARGET = 1.5


def capacitance_pairs(cells, own, measured, theirs):
    """For each cell and corner: the input capacitance of pin A and that of its nearest kit gate or
    composite, as characterised here."""
    pairs = []
    for name in cells:
        if programmable(name):
            kits = {corner: composite(measured[corner], 0).capacitance for corner in CORNERS}
            gate = "the kit composite"
        else:
            gate = nearest(theirs["tt"], figures(own["tt"], name).delay())
            kits = {corner: figures(measured[corner], gate).capacitance for corner in CORNERS}
        for corner in CORNERS:
            try:
                ours = own[corner].one("cell", name).one("pin", "A").number("capacitance")
            except liberty.LibertyError as error:
                raise DatasheetError("%s: %s" % (name, error))
            pairs.append((name, gate, corner, ours, kits[corner]))
    return pairs


def capacitance_misses(pairs, target=CAPACITANCE_TARGET):
    """The pairs whose cell has more than target times its kit gate's input capacitance."""
    return [pair for pair in pairs if pair[3] > target * pair[4]]


def _ratio(a, b):
    return "%.2f" % (a / b)


def comparison_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - cell", "     - kit gate",
             "     - delay (ns)", "     - input capacitance (fF)", "     - leakage (pW)",
             "     - switching energy (fJ)", "     - area (um²)",
             "     - hold delay per area (ps/um²)", "     - toggle rate (MHz)",
             "     - toggle rate, chain of %d (MHz)" % CHAIN]
    for corner, ours, gate, listed in rows:
        lines += [
            "   * - %s" % corner,
            "     - %s" % ours.name,
            "     - %s" % gate.name,
            _pair("%.3f", ours.delay(), gate.delay(), listed.delay()),
            _pair("%.2f", ours.capacitance, gate.capacitance, listed.capacitance, 1e3),
            _pair("%.1f", ours.leakage_pw, gate.leakage_pw, listed.leakage_pw),
            _pair("%.2f", ours.energy_fj, gate.energy_fj, listed.energy_fj),
            "     - %.2f / %.2f = %s" % (ours.area, gate.area, _ratio(ours.area, gate.area)),
            _pair("%.1f", ours.per_area, gate.per_area, listed.per_area),
            "     - %.0f / %.0f = %s" % (ours.toggle_mhz, gate.toggle_mhz, _ratio(ours.toggle_mhz, gate.toggle_mhz)),
            "     - %.0f / %.0f = %s" % (ours.chain_mhz, gate.chain_mhz, _ratio(ours.chain_mhz, gate.chain_mhz)),
        ]
    return lines


def generated(command, sources):
    return [".. Generated by `%s`" % command, "   from %s; do not edit." % ", ".join(sources), ""]


COMPOSITE_TEXT = [
    "A programmable cell is set beside the kit composite that does its job, %s fed by a chain" % COMPOSITE_MUX,
    "of three %s, whose code k passes k delay gates and the mux. Each figure is shown as" % COMPOSITE_GATE,
    "Etlay / composite = ratio, with the composite's figure from the kit's Liberty in parentheses.",
    "Both cells of the composite are characterised here like Etlay's, the mux from each data pin at the",
    "select code that passes it. The composite's delay adds each gate's delay into its load (the next",
    "gate's pin A and the mux's data pin) and the mux's delay into 0.0234 pF, every table read at input",
    "slew 0.0966 ns. Its switching energy adds every gate's internal energy at its load, the CV² of the",
    "nets between the cells, the mux's energy from the chosen data pin and that of each other data pin",
    "switching while X holds (with the other data pins low), because an edge of A runs through the whole",
    "chain at every code. The kit's Liberty gives no energy of an unselected data pin, so its energy in",
    "parentheses leaves those pins out. The composite's leakage is that of the four cells, its input",
    "capacitance that of the mux's A0 and the first gate's A, which its input drives, and its area the",
    "four cells' areas.",
]

METHOD_TEXT = [
    "Every figure of both cells comes from the same characterisation, ngspice on the extracted netlist",
    "with the kit's models, and the kit Liberty's figure of the gate is printed in parentheses. The gate",
    "is picked by the kit Liberty's typical delay.",
    "Delay is the mean of the rising and falling delay at input slew 0.0966 ns and load 0.0234 pF, and",
    "input capacitance is that of pin A, charge over swing. Leakage is the cell_leakage_power, the mean",
    "over the input states of normal operation (T low for a test-mode cell). Switching energy is the rise",
    "plus fall internal energy of the arc from A at input slew 0.0966 ns and load 0.0234 pF, drawn from",
    "the supplies less leakage and the load's CV².",
]


def comparison(cells, own, measured, theirs, rates, run, command):
    fixed = [name for name in cells if not programmable(name)]
    rows = comparison_rows(fixed, own, measured, theirs, rates)
    lines = generated(command, ["lib/etlay_*.lib", "lib/kit/kit_*.lib", "the kit's sg13g2_stdcell Liberty",
                                "the signoff run's spec/values.csv"])
    lines += ["Comparison with the kit's gates", "===============================", "",
              "Each Etlay cell beside its nearest kit gate, the sg13g2 delay gate or buffer closest in typical",
              "delay. Each figure is shown as Etlay / kit = ratio (kit Liberty)."] + METHOD_TEXT + [
              "The hold delay per area is the lesser of the rise and fall delay at input slew 0.0186 ns into a",
              "load of the cell's own pin A, over its area. OpenROAD's hold repair ranks buffers by this figure",
              "at an input slew of its own.",
              "The toggle rates of both cells come from the toggle bench (A driven by sg13g2_buf_4, X loading",
              "four sg13g2_inv_1, every period of the last ten of twenty past 10% and 90% of VDD), on extracted",
              "netlists of both, for one cell and for the last of a chain of %d alike. The kit gates' rates are" % CHAIN,
              "those of make kit-figures (lib/kit/kit_toggle.csv), and the signoff run simulates one point of",
              "each again and prints them only when its swing agrees within 1%.", "",
              "Figures of: %s." % run, ""]
    lines += comparison_table(rows)
    for name in cells:
        if programmable(name):
            lines += ["", name, "-" * len(name), ""] + COMPOSITE_TEXT + [""]
            lines += composite_table(name, composite_rows(name, own, measured, theirs))
    return "\n".join(lines) + "\n"


def lef_size(path, name):
    text = Path(path).read_text()
    match = re.search(r"MACRO %s\b.*?SIZE ([0-9.]+) BY ([0-9.]+) ;" % re.escape(name), text, re.S)
    if not match:
        raise DatasheetError("%s has no SIZE for %s" % (path, name))
    return float(match.group(1)), float(match.group(2))


def leakage(library, name):
    try:
        groups = library.one("cell", name).all("leakage_power")
        found = {group.get("when", ""): group.number("value") for group in groups}
    except liberty.LibertyError as error:
        raise DatasheetError("%s: %s" % (name, error))
    if not found:
        raise DatasheetError("%s has no leakage_power groups" % name)
    return found


def delay_plot(own, name, command):
    if programmable(name):
        series = []
        for corner in CORNERS:
            for code, timing in sorted(code_timings(own[corner], name).items()):
                loads, rises = liberty.row_at_slew(timing, "cell_rise", SLEW_NS)
                _, falls = liberty.row_at_slew(timing, "cell_fall", SLEW_NS)
                series.append({"label": "%s S1 S0 = %d %d" % (corner, code >> 1, code & 1), "dashed": corner == "ss",
                               "colour": plot.COLOURS[code],
                               "points": [(load * 1e3, (rise + fall) / 2) for load, rise, fall in zip(loads, rises, falls)]})
        return plot.svg(series, "load (fF)", "delay (ns)",
                        "%s: mean delay at input slew 0.0966 ns" % name, command)
    series = []
    for corner in CORNERS:
        _, timing = _timing(own[corner], name)
        for table, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            loads, row = liberty.row_at_slew(timing, table, SLEW_NS)
            series.append({"label": "%s %s" % (corner, edge), "dashed": edge == "fall",
                           "colour": plot.COLOURS[0 if corner == "tt" else 1],
                           "points": [(load * 1e3, value) for load, value in zip(loads, row)]})
    return plot.svg(series, "load (fF)", "delay (ns)", "%s: delay at input slew 0.0966 ns" % name, command)


def test_mode(name, own, values):
    """The datasheet's test-mode section of a cell with pins T and D."""
    key = {cell: key for key, cell in TOGGLE_ROWS.items()}.get(name)
    if key is None:
        raise DatasheetError("%s has no rows of its own in signoff/etlay.toml" % name)
    lines = ["Test mode", "---------", "",
             "With T high, a test nMOS joins each stage output to D. A good cell still drives every node, so X",
             "follows A more slowly (the arc when T), while a stuck-open transistor leaves its node to D. Hold A",
             "and D at one vector for the test period and read X through a capture gate: a good cell and a",
             "faulty one read opposite levels. Keep T low in normal operation, where D may take any level.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - tt", "     - ss"]
    delays, currents = [], []
    for corner in CORNERS:
        try:
            cell = own[corner].one("cell", name)
            timing = [item for item in cell.one("pin", "X").all("timing") if item.get("when", "") == "T"]
            if len(timing) != 1:
                raise DatasheetError("%s has %d timing groups when T at %s" % (name, len(timing), corner))
            delays.append((entry(timing[0], "cell_rise") + entry(timing[0], "cell_fall")) / 2)
            vdd = own[corner].number("nom_voltage")
        except liberty.LibertyError as error:
            raise DatasheetError("%s: %s" % (name, error))
        test_states = {when: value for when, value in leakage(own[corner], name).items()
                       if ("T", 1) in liberty.when_literals(when)}
        if not test_states:
            raise DatasheetError("%s has no leakage state with T high at %s" % (name, corner))
        currents.append(max(test_states.values()) * 1e-12 / vdd * 1e6)
    lines += ["   * - delay when T, mean of rise and fall (ns)"] + ["     - %.3f" % value for value in delays]
    lines += ["   * - greatest supply current with T high (uA)"] + ["     - %.1f" % value for value in currents]
    for label, found in test_rows(values, key):
        if "%s cells" in label:
            label = label % (testmode.D_CELLS, testmode.D_DRIVER)
        lines += ["   * - %s" % label] + ["     - %s" % value for value in found]
    lines += ["", "The capture-stage figures cover every delay-path transistor opened by %g Mohm, each at its"
              % (testmode.OPEN_OHMS / 1e6),
              "best vector, with %d cells on D (the one under test and %d good ones) through one %s."
              % (testmode.D_CELLS, testmode.D_CELLS - 1, testmode.D_DRIVER),
              "Give D at most %d cells on one %s." % (testmode.D_CELLS, testmode.D_DRIVER),
              "The fault figures count every transistor stuck open (10 Mohm and 1 Gohm) and stuck on (1 ohm",
              "and 10 kohm), each detected when one vector shows it after both prior states at both",
              "resistances, at the capture stage or by a rise of the cell's supply current. A fall of that",
              "current detects nothing. The fault report (doc/faults_%s.rst) lists every fault and miss." % key,
              "The delay penalty is the greatest over every input slew and load of the tables and both",
              "edges of X, in normal mode at the slower level of D, from the penalty bench's own runs.", ""]
    return lines


def code_section(name, own, plot_name):
    """A programmable cell's delays at each select code."""
    lines = ["Delay at each select code", "-------------------------", "",
             "The code S1 S0 picks the tap, and the delay rises with the code. Delays at input slew 0.0966 ns",
             "and load 0.0234 pF; the Liberty holds the whole 7 by 7 table of each code.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - S1 S0", "     - tt rise (ns)", "     - tt fall (ns)", "     - ss rise (ns)", "     - ss fall (ns)"]
    timings = {corner: code_timings(own[corner], name) for corner in CORNERS}
    if sorted(timings["tt"]) != sorted(timings["ss"]):
        raise DatasheetError("%s has other select codes at tt than at ss" % name)
    for code in sorted(timings["tt"]):
        lines += ["   * - %d %d" % (code >> 1, code & 1)]
        for corner in CORNERS:
            lines += ["     - %.3f" % entry(timings[corner][code], table) for table in ("cell_rise", "cell_fall")]
    lines += ["", ".. image:: %s" % plot_name, "",
              "Change S1 and S0 only after A has been stable for the longest tap delay, and let them settle",
              "before the next edge of A, because a code changed while an edge is in the chain gives X an",
              "extra pulse. The Liberty and the Verilog model do not carry this rule as a constraint yet.", ""]
    return lines


def programmable_sheet(name, own, measured, theirs, run, command, cdl, lef, plot_name):
    lines = _head(name, own, run, command, cdl, lef, "the extracted cell")
    lines += code_section(name, own, plot_name)
    lines += ["Capacitance and leakage", "-----------------------", "",
              "The switching energy of each code is in the table beside the kit composite.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - tt", "     - ss"]
    lines += _leakage_rows(own, name)
    lines += ["", "Beside the kit composite", "------------------------", ""] + COMPOSITE_TEXT + [""]
    lines += composite_table(name, composite_rows(name, own, measured, theirs))
    return "\n".join(lines) + "\n"


def _leakage_rows(own, name):
    lines = []
    try:
        means = [own[c].one("cell", name).number("cell_leakage_power") for c in CORNERS]
    except liberty.LibertyError as error:
        raise DatasheetError("%s: %s" % (name, error))
    lines += ["   * - leakage, mean over normal operation (pW)"] + ["     - %.1f" % value for value in means]
    states = sorted(leakage(own["tt"], name))
    if any(sorted(leakage(own[c], name)) != states for c in CORNERS):
        raise DatasheetError("%s has other leakage states at tt than at ss" % name)
    for state in states:
        values = [leakage(own[c], name)[state] for c in CORNERS]
        lines += ["   * - leakage, %s (pW)" % (state or "any")] + ["     - %.1f" % value for value in values]
    return lines


def _head(name, own, run, command, cdl, lef, source):
    """Title, summary, pins, schematic and size of a datasheet."""
    width, height = lef_size(lef, name)
    function = {}
    for corner in CORNERS:
        try:
            cell = own[corner].one("cell", name)
            function[corner] = (cell.get("cell_footprint", ""), cell.one("pin", "X").get("function", ""))
        except liberty.LibertyError as error:
            raise DatasheetError("%s: %s" % (name, error))
    footprint, logic = function["tt"]
    try:
        summary = cells.summary(name)
    except ValueError as error:
        raise DatasheetError(str(error))
    lines = generated(command, ["lib/etlay_*.lib", "lib/kit/kit_*.lib", "the kit's sg13g2_stdcell Liberty",
                                str(cdl), str(lef), "the signoff run's spec/values.csv"])
    lines += [name, "=" * len(name), "",
              "%s: X follows A" % summary,
              "(function %s, footprint %s). Figures at tt (1.20 V, 25 °C) and ss (1.08 V, 125 °C), from"
              % (logic.strip('"'), footprint.strip('"')),
              "the Liberty of Etlay's own ngspice runs on %s." % source, "",
              "Figures of: %s." % run, ""]
    lines += ["Pins", "----", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - pin", "     - direction", "     - capacitance tt (fF)", "     - capacitance ss (fF)"]
    for pin in [port for port in netlist.subckt(cdl, name)[0] if port not in netlist.SUPPLIES]:
        caps = []
        for corner in CORNERS:
            group = own[corner].one("cell", name).one("pin", pin)
            caps.append("%.2f" % (group.number("capacitance") * 1e3) if group.get("direction") == "input" else "")
        direction = own["tt"].one("cell", name).one("pin", pin).get("direction")
        lines += ["   * - %s" % pin, "     - %s" % direction] + [("     - %s" % cap).rstrip() for cap in caps]
    lines += ["   * - VDD, VSS", "     - supply", "     -", "     -", ""]
    lines += ["Schematic", "---------", "", "From %s, drain gate source; widths and lengths in um." % cdl, "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - device", "     - kind", "     - drain", "     - gate", "     - source", "     - W / L"]
    for device, kind, drain, gate, source, w, l in netlist.devices(cdl, name):
        lines += ["   * - %s" % device, "     - %s" % kind, "     - %s" % drain, "     - %s" % gate,
                  "     - %s" % source, "     - %s / %s" % (w.rstrip("u"), l.rstrip("u"))]
    lines += ["", "Size", "----", "",
              "%.2f um by %.2f um (%d sites of the kit's CoreSite), %.4f um²." % (
                  width, height, round(width / 0.48), width * height), ""]
    return lines


def sheet(name, own, measured, theirs, rates, run, command, cdl, lef, plot_name, run_rows=None):
    if programmable(name):
        return programmable_sheet(name, own, measured, theirs, run, command, cdl, lef, plot_name)
    rows = comparison_rows([name], own, measured, theirs, rates)
    lines = _head(name, own, run, command, cdl, lef, "the extracted cell and the toggle bench")
    lines += ["Delay against load", "------------------", "",
              ".. image:: %s" % plot_name, "", ".. list-table::", "   :header-rows: 1", "",
              "   * - load (pF)"]
    _, timing = _timing(own["tt"], name)
    loads, _ = liberty.row_at_slew(timing, "cell_rise", SLEW_NS)
    lines += ["     - %g" % load for load in loads]
    for corner in CORNERS:
        _, timing = _timing(own[corner], name)
        for table, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            these, row = liberty.row_at_slew(timing, table, SLEW_NS)
            if these != loads:
                raise DatasheetError("%s has other loads at %s than at tt" % (name, corner))
            lines += ["   * - %s %s (ns)" % (corner, edge)] + ["     - %.3f" % value for value in row]
    lines += ["", "Delays at input slew 0.0966 ns; the Liberty holds the whole 7 by 7 table.", ""]
    lines += ["Toggle rate, capacitance, leakage and energy", "--------------------------------------------", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - tt", "     - ss"]
    by_corner = {corner: ours for corner, ours, _, _ in rows}
    lines += ["   * - toggle rate (MHz)"] + ["     - %.0f" % by_corner[c].toggle_mhz for c in CORNERS]
    lines += ["   * - toggle rate, end of a chain of %d (MHz)" % CHAIN] + [
        "     - %.0f" % by_corner[c].chain_mhz for c in CORNERS]
    lines += ["   * - input capacitance (fF)"] + ["     - %.2f" % (by_corner[c].capacitance * 1e3) for c in CORNERS]
    lines += ["   * - hold delay per area (ps/um²)"] + ["     - %.1f" % by_corner[c].per_area for c in CORNERS]
    lines += ["   * - switching energy, rise plus fall at input slew 0.0966 ns and load 0.0234 pF (fJ)"] + [
        "     - %.2f" % by_corner[c].energy_fj for c in CORNERS]
    lines += _leakage_rows(own, name)
    if "T" in netlist.subckt(cdl, name)[0]:
        lines += [""] + test_mode(name, own, run_rows or {})
    else:
        lines.append("")
    lines += ["Beside the nearest kit gate", "---------------------------", "",
              "Each figure is shown as Etlay / kit = ratio (kit Liberty)."] + METHOD_TEXT + [""]
    lines += comparison_table(rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.datasheet", description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=("comparison", "sheet"))
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--values", default="build/signoff/etlay/spec/values.csv")
    parser.add_argument("--run", help="the run that made the figures, as the documents name it")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--kit-dir", default="lib/kit", help="the folder of the kit cells' Liberty characterised here")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed document instead of writing it (numbers within 1%%)")
    args = parser.parse_args(argv)
    command = "python -m etlay.datasheet %s %s --run ... -o %s" % (args.what, " ".join(args.cells), args.out)
    if args.check and not args.run:
        args.run = "the run being checked"
    try:
        if not args.run:
            raise DatasheetError("give --run, the run that made the figures")
        own, measured, theirs = libraries(args.lib_dir, args.kit_dir)
        rates = run_figures(args.values)
        out = Path(args.out)
        if args.what == "comparison":
            found = documents.emit(out, comparison(args.cells, own, measured, theirs, rates, args.run, command), args.check)
        else:
            if len(args.cells) != 1:
                raise DatasheetError("a datasheet is of one cell")
            name = args.cells[0]
            plot_path = out.with_name(name + "_delay.svg")
            found = documents.emit(plot_path, delay_plot(own, name, command), args.check)
            found += documents.emit(out, sheet(name, own, measured, theirs, rates, args.run, command,
                                     Path("cells") / name / (name + ".cdl"), Path("cells") / name / (name + ".lef"),
                                     plot_path.name, run_values(args.values)), args.check)
        if found:
            raise DatasheetError("the committed documents differ from the fresh ones (make docs RUN=...):\n  "
                                 + "\n  ".join(found))
    except (DatasheetError, liberty.LibertyError, kit.CharacterizeError, netlist.NetlistError) as error:
        print("datasheet: error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
