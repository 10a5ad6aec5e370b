"""Delay chain family with the test path."""

from dataclasses import dataclass

from etlay import primitives as p
from etlay import rules, template
from etlay.cells import dly

STAGES = ("2", "4")
DRIVES = ("1",)


@dataclass(frozen=True)
class Sizing:
    """Devices of a two-stage cell with one test nMOS on each stage output, widths and lengths in um.

    The delay path is that of the dly family; test_width and test_length size MT_n1 and MT_X alike.
    """
    path: dly.Sizing
    test_width: float
    test_length: float


SIZING = {("2", "1"): Sizing(path=dly.SIZING[("2", "1")], test_width=0.15, test_length=0.50)}
BUILT = set(SIZING)

# stage outputs, each served by its test nMOS MT_<node>
NODES = ("n1", "X")


def parse(stages, drive):
    """Check the string parameters and return them."""
    stages = str(stages).strip()
    drive = str(drive).strip()
    if stages not in STAGES:
        raise ValueError("dlyt: parameter stages=%r must be one of %s" % (stages, ", ".join(STAGES)))
    if drive not in DRIVES:
        raise ValueError("dlyt: parameter drive=%r must be one of %s" % (drive, ", ".join(DRIVES)))
    if (stages, drive) not in BUILT:
        raise ValueError("dlyt: stages=%r with drive=%r is not drawn yet" % (stages, drive))
    return stages, drive


def name(stages, drive):
    return "etl_dlyt%s_%s" % parse(stages, drive)


def summary(stages="2", drive="1"):
    """One line on the cell for its datasheet."""
    parse(stages, drive)
    return ("Delay cell of two stages with a test nMOS from each stage output to D, "
            "switched on by T for the single-vector stuck-open test")


def liberty(stages="2", drive="1"):
    """Return the function, arcs and footprint that the Liberty view carries.

    D is free in both arcs, so each is characterised at both levels of D and keeps the slower.
    """
    stages, drive = parse(stages, drive)
    return {
        "inputs": ["A", "T", "D"],
        "output": "X",
        "function": "A",
        "footprint": "DLY%s" % stages,
        "arcs": [
            {"related": "A", "sense": "positive_unate", "when": "!T", "side": {"T": 0, "D": [0, 1]}},
            {"related": "A", "sense": "positive_unate", "when": "T", "side": {"T": 1, "D": [0, 1]}},
        ],
        "normal": {"T": 0},
    }


def area(sizing):
    """The area of the cell that a sizing draws, um2."""
    raise NotImplementedError


def build(stages="2", drive="1", sizing=None):
    """Draw the delay path and the test strip."""
    raise NotImplementedError
