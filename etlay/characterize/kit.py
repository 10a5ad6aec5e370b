"""Kit paths, corners and the table template."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from etlay import liberty, rules

KIT = "ihp-sg13g2"
LIMITS = Path("signoff/etlay.limits.toml")
PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}
TEMPLATE = "TIMING_DELAY_7x7ds1"
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class CharacterizeError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def label(self):
        """Return the kit's name for the corner, such as typ_1p20V_25C."""
        if self.process not in PROCESS_NAMES:
            raise CharacterizeError("corner %s has process %r, which has no kit Liberty name"
                                    % (self.name, self.process))
        volts = ("%.2f" % self.vdd).replace(".", "p")
        temp = ("m%d" % -self.temp) if self.temp < 0 else "%d" % self.temp
        return "%s_%sV_%sC" % (PROCESS_NAMES[self.process], volts, temp)


def corners(path=LIMITS):
    """Read the corners of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError("limits file %s does not exist" % path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacterizeError("limits file %s cannot be parsed: %s" % (path, error))
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]),
                            float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterizeError("a corner of %s lacks name, process, vdd or temp: %s" % (path, error))
        found[corner.name] = corner
    if not found:
        raise CharacterizeError("limits file %s has no [[corner]]" % path)
    return found


def corner(name, path=LIMITS):
    """One corner of the limits file by name; a missing name asks for SIGNOFF_CORNER."""
    if not name:
        raise CharacterizeError("no corner: give --corner or set SIGNOFF_CORNER")
    found = corners(path)
    if name not in found:
        raise CharacterizeError("corner %s is not in %s" % (name, path))
    return found[name]


def kit_dir(kit=KIT):
    try:
        return rules.kit_root(kit)
    except rules.DeckError as error:
        raise CharacterizeError(str(error))


def kit_liberty(corner, kit=KIT):
    """Return the kit's standard-cell Liberty file of a corner."""
    path = kit_dir(kit) / "libs.ref" / "sg13g2_stdcell" / "lib" / ("sg13g2_stdcell_%s.lib" % corner.label())
    if not path.is_file():
        raise CharacterizeError("the kit has no standard-cell Liberty %s for corner %s" % (path, corner.name))
    return path


def models(kit=KIT):
    path = kit_dir(kit) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise CharacterizeError("the kit's MOS corner library %s does not exist" % path)
    return path


def spiceinit(kit=KIT):
    """Return the kit's .spiceinit with one thread and a fixed seed added."""
    path = kit_dir(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CharacterizeError("the kit's ngspice start-up file %s does not exist" % path)
    return path.read_text().rstrip() + "\nset num_threads=1\nset rndseed=1\n"


@dataclass(frozen=True)
class Template:
    name: str
    slews: tuple
    loads: tuple
    thresholds: dict
    power_template: str

    def ramp(self, slew, edge):
        """Full 0 to 100% duration of a straight input ramp of table slew."""
        span = (self.thresholds["slew_upper_threshold_pct_" + edge]
                - self.thresholds["slew_lower_threshold_pct_" + edge]) / 100.0
        return slew * self.thresholds["slew_derate_from_library"] / span


def template(library):
    """Read the delay template, its power twin and the thresholds of a kit library."""
    table = library.one("lu_table_template", TEMPLATE)
    if table.get("variable_1") != "input_net_transition" or table.get("variable_2") != "total_output_net_capacitance":
        raise CharacterizeError("template %s is not indexed by input slew and output load" % TEMPLATE)
    thresholds = {}
    for name in THRESHOLDS:
        try:
            thresholds[name] = library.number(name)
        except liberty.LibertyError as error:
            raise CharacterizeError(str(error))
    power = "POWER_" + TEMPLATE.split("_", 2)[2]
    power_table = library.one("power_lut_template", power)
    slews, loads = tuple(table.vector("index_1")), tuple(table.vector("index_2"))
    if (tuple(power_table.vector("index_1")), tuple(power_table.vector("index_2"))) != (slews, loads):
        raise CharacterizeError("power template %s has other indices than %s" % (power, TEMPLATE))
    return Template(TEMPLATE, slews, loads, thresholds, power)
