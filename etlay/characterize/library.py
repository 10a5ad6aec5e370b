"""Corner Liberty files from per-cell results."""

import argparse
import json
import sys
from pathlib import Path

from etlay import liberty
from etlay.cells import dlyt
from etlay.characterize import kit
from etlay.characterize.kit import CharacterizeError

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWERS = ("rise_power", "fall_power")
# pin-level internal power of an input with no arc, indexed by its own slew
PASSIVE = "passive_POWER_7x1ds1"
# the D pins of test-mode cells that may share one kit driver
SHARED_DRIVER = dlyt.D_DRIVER
SHARED_CELLS = dlyt.D_CELLS
UNITS = [
    "delay_model : table_lookup;",
    "capacitive_load_unit (1,pf);",
    "current_unit : \"1uA\";",
    "leakage_power_unit : \"1pW\";",
    "pulling_resistance_unit : \"1kohm\";",
    "time_unit : \"1ns\";",
    "voltage_unit : \"1V\";",
    "default_cell_leakage_power : 0;",
    "default_fanout_load : 1;",
    "default_inout_pin_cap : 0.006;",
    "default_input_pin_cap : 0.006;",
    "default_leakage_power_density : 0;",
    "default_output_pin_cap : 0;",
    "in_place_swap_mode : match_footprint;",
]


def number(value):
    return "%.6g" % value


def numbers(values):
    return "\"%s\"" % ", ".join(number(value) for value in values)


def sdf_condition(when):
    """Turn a Liberty when such as A&!T into its SDF form."""
    try:
        literals = liberty.when_literals(when)
    except liberty.LibertyError as error:
        raise CharacterizeError(str(error))
    return " && ".join("%s == 1'b%d" % literal for literal in literals)


def load(folder, corner, cell):
    path = Path(folder) / corner / cell / "result.json"
    if not path.is_file():
        raise CharacterizeError("%s has no characterisation result at %s (run python -m etlay.characterize %s)"
                                % (cell, path, cell))
    try:
        result = json.loads(path.read_text())
    except ValueError as error:
        raise CharacterizeError("result %s cannot be parsed: %s" % (path, error))
    if result.get("cell") != cell or result.get("corner") != corner:
        raise CharacterizeError("result %s is of %s at %s" % (path, result.get("cell"), result.get("corner")))
    return result


def _table(lines, name, template, slews, loads, values, indent):
    pad = " " * indent
    if len(values) != len(slews) or any(len(row) != len(loads) or None in row for row in values):
        raise CharacterizeError("table %s is not a full %d by %d table" % (name, len(slews), len(loads)))
    lines.append("%s%s (%s) {" % (pad, name, template))
    lines.append("%s  index_1 (%s);" % (pad, numbers(slews)))
    lines.append("%s  index_2 (%s);" % (pad, numbers(loads)))
    lines.append("%s  values ( \\" % pad)
    for index, row in enumerate(values):
        lines.append("%s    %s%s" % (pad, numbers(row), ", \\" if index < len(values) - 1 else " \\"))
    lines.append("%s  );" % pad)
    lines.append("%s}" % pad)


def normal_leakage(result):
    """Mean leakage over the states of normal operation, which for a test-mode cell leave out T=1."""
    normal = result.get("normal", {})
    states = [item for item in result["leakage"]
              if all(item["state"].get(pin) == level for pin, level in normal.items())]
    if not states:
        raise CharacterizeError("%s has no leakage state in normal operation %s" % (result["cell"], normal))
    return sum(item["power_pw"] for item in states) / len(states)


def test_current(result, pin):
    """A comment on the DC current of an input outside normal operation and how many cells may share a driver."""
    normal = result.get("normal", {})
    if not normal or pin in normal or pin not in result["pins"] or "internal_power" not in result["pins"][pin]:
        return []
    currents = [abs(item.get("input_ua", {}).get(pin, 0.0)) for item in result["leakage"]
                if any(item["state"].get(other) != level for other, level in normal.items())]
    if not currents:
        raise CharacterizeError("%s has no leakage state outside normal operation" % result["cell"])
    return ["      /* DC current in test mode at most %.3g uA; at most %d cells on one %s */"
            % (max(currents), SHARED_CELLS, SHARED_DRIVER)]


def cell_lines(result):
    name = result["cell"]
    slews, loads = result["slews"], result["loads"]
    lines = ["  cell (%s) {" % name, "    area : %s;" % number(result["area"])]
    if result.get("footprint"):
        lines.append("    cell_footprint : \"%s\";" % result["footprint"])
    leakage = result["leakage"]
    if not leakage:
        raise CharacterizeError("%s has no leakage state" % name)
    lines.append("    cell_leakage_power : %s;" % number(normal_leakage(result)))
    for item in leakage:
        lines += ["    leakage_power () {", "      value : %s;" % number(item["power_pw"]),
                  "      when : \"%s\";" % item["when"], "    }"]
    for pin in result["inputs"]:
        if pin not in result["pins"]:
            raise CharacterizeError("input %s of %s has no measured capacitance" % (pin, name))
        summary = result["pins"][pin]
        lines += ["    pin (%s) {" % pin] + test_current(result, pin) + ["      direction : \"input\";",
                  "      max_transition : %s;" % number(slews[-1]),
                  "      capacitance : %s;" % number(summary["capacitance"]),
                  "      rise_capacitance : %s;" % number(summary["rise_capacitance"]),
                  "      rise_capacitance_range (%s, %s);" % tuple(map(number, summary["rise_capacitance_range"])),
                  "      fall_capacitance : %s;" % number(summary["fall_capacitance"]),
                  "      fall_capacitance_range (%s, %s);" % tuple(map(number, summary["fall_capacitance_range"]))]
        for group in summary.get("internal_power", []):
            lines += ["      internal_power () {", "        when : \"%s\";" % group["when"]]
            for table in POWERS:
                values = group[table]
                if len(values) != len(slews) or None in values:
                    raise CharacterizeError("%s of pin %s of %s when %s is not a full row of %d"
                                            % (table, pin, name, group["when"], len(slews)))
                lines += ["        %s (%s) {" % (table, PASSIVE), "          index_1 (%s);" % numbers(slews),
                          "          values (%s);" % numbers(values), "        }"]
            lines.append("      }")
        lines.append("    }")
    lines += ["    pin (%s) {" % result["output"], "      direction : \"output\";",
              "      function : \"%s\";" % result["function"],
              "      min_capacitance : %s;" % number(loads[0]),
              "      max_capacitance : %s;" % number(loads[-1])]
    for arc in result["arcs"]:
        lines += ["      timing () {", "        related_pin : \"%s\";" % arc["related"]]
        if arc["when"]:
            lines += ["        when : \"%s\";" % arc["when"], "        sdf_cond : \"%s\";" % sdf_condition(arc["when"])]
        lines += ["        timing_sense : %s;" % arc["sense"], "        timing_type : combinational;"]
        for table in TABLES:
            _table(lines, table, result["template"], slews, loads, arc["tables"][table], 8)
        lines.append("      }")
    for arc in result["arcs"]:
        lines += ["      internal_power () {", "        related_pin : \"%s\";" % arc["related"]]
        if arc["when"]:
            lines.append("        when : \"%s\";" % arc["when"])
        for table in POWERS:
            _table(lines, table, result["power_template"], slews, loads, arc["tables"][table], 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def write(corner, results, command, prefix="etlay", made_by=None):
    """Return the Liberty text of one corner holding every result; made_by names the make target that
    wrote a committed file."""
    if not results:
        raise CharacterizeError("no cell to write at corner %s" % corner.name)
    first = results[0]
    for result in results:
        for key in ("template", "power_template", "thresholds", "slews", "loads", "vdd", "temp", "process"):
            if result[key] != first[key]:
                raise CharacterizeError("%s and %s differ in %s" % (first["cell"], result["cell"], key))
    if (first["vdd"], first["temp"], first["process"]) != (corner.vdd, corner.temp, corner.process):
        raise CharacterizeError("results of %s are not at corner %s of the limits file" % (first["cell"], corner.name))
    name = "%s_%s" % (prefix, corner.label())
    if made_by:
        title = "/* Generated by %s with etlay/characterize/library.py from build/char/%s; do not edit." % (
            made_by, corner.name)
    else:
        title = "/* Generated by etlay/characterize/library.py from build/char/%s; do not edit." % corner.name
    lines = [
        title,
        "   Command: %s */" % command,
        "library (%s) {" % name,
        "  comment : \"%s, ngspice on extracted netlists, corner %s\";"
        % ("Etlay delay cells" if prefix == "etlay" else "kit cells characterised by Etlay", corner.name),
    ]
    lines += ["  " + line for line in UNITS]
    for key, value in sorted(first["thresholds"].items()):
        lines.append("  %s : %s;" % (key, number(value)))
    lines += [
        "  nom_process : 1;",
        "  nom_temperature : %s;" % number(corner.temp),
        "  nom_voltage : %s;" % number(corner.vdd),
        "  operating_conditions (%s) {" % name,
        "    process : 1;",
        "    temperature : %s;" % number(corner.temp),
        "    voltage : %s;" % number(corner.vdd),
        "  }",
        "  default_operating_conditions : %s;" % name,
        "  default_max_transition : %s;" % number(first["slews"][-1]),
    ]
    for group, template in (("lu_table_template", first["template"]), ("power_lut_template", first["power_template"])):
        variable = "input_transition_time" if group == "power_lut_template" else "input_net_transition"
        lines += ["  %s (%s) {" % (group, template), "    variable_1 : %s;" % variable,
                  "    variable_2 : total_output_net_capacitance;",
                  "    index_1 (%s);" % numbers(first["slews"]), "    index_2 (%s);" % numbers(first["loads"]), "  }"]
    if any("internal_power" in pin for result in results for pin in result["pins"].values()):
        lines += ["  power_lut_template (%s) {" % PASSIVE, "    variable_1 : input_transition_time;",
                  "    index_1 (%s);" % numbers(first["slews"]), "  }"]
    for result in results:
        lines += cell_lines(result)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etlay.characterize.library",
                                     description="Assemble a corner Liberty file from per-cell results.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--limits", default=str(kit.LIMITS))
    parser.add_argument("--results", default="build/char")
    parser.add_argument("--name", default="etlay", help="the library name's prefix (etlay, or kit for the kit cells)")
    parser.add_argument("--made-by", help="the make target that writes a committed file, named in its header")
    args = parser.parse_args(argv)
    command = "python -m etlay.characterize.library --corner %s%s%s -o %s %s" % (
        args.corner, "" if args.name == "etlay" else " --name " + args.name,
        " --made-by '%s'" % args.made_by if args.made_by else "", args.output, " ".join(args.cells))
    try:
        corners = kit.corners(args.limits)
        if args.corner not in corners:
            raise CharacterizeError("corner %s is not in %s" % (args.corner, args.limits))
        results = [load(args.results, args.corner, cell) for cell in args.cells]
        text = write(corners[args.corner], results, command, args.name, args.made_by)
    except CharacterizeError as error:
        print("library: error: %s" % error, file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print("library: wrote %s with %d cells" % (args.output, len(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
