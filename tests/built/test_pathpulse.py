"""PATHPULSE$ limits of the committed Verilog models against the extracted cells at tt.

Each side state of each arc from A gets a high and a low pulse on A, one run each, at the input slew
and load that the user guide gives for the limits. A pulse just under the reject limit must leave X on
its side of the middle, and one just over the error limit must take X past 90% and back past 10% of
VDD (or the other way round). The decks are written here, apart from the characteriser's, with a fixed
1 ps step.
"""

import re
from pathlib import Path

import pytest

from etlay import cells as library_cells
from etlay import liberty
from etlay.characterize import cells, decks, kit, spice

ROOT = Path(__file__).resolve().parents[2]
# the slew (20-80%) and load that the user guide gives for the limits
SLEW_NS, LOAD_PF = 0.0186, 0.0234
# how far under the reject limit and over the error limit the pulses lie
MARGIN_NS = 0.002
# a pulse starts once the operating point holds, and the run lasts past the slowest cell's answer
START_NS, SETTLE_NS = 0.2, 3.0
PATHPULSE = re.compile(r"specparam PATHPULSE\$A\$X = \(([0-9.]+), ([0-9.]+)\);")
NAMES = ("before", "peak_max", "peak_min", "after")


def model_limits(name):
    """The reject and error limits of A to X in the committed model."""
    found = PATHPULSE.findall((ROOT / "cells" / name / (name + ".v")).read_text())
    assert len(found) == 1, "%s has %d PATHPULSE$ pairs for A to X" % (name, len(found))
    return tuple(float(value) for value in found[0])


@pytest.fixture(scope="module")
def setting():
    corner = kit.corners(ROOT / "signoff" / "etlay.limits.toml")["tt"]
    template = kit.template(liberty.read(kit.kit_liberty(corner)))
    assert round(template.slews[0], 4) == SLEW_NS
    assert LOAD_PF in template.loads
    return corner, template


def deck(cell, arc, corner, template, width, high):
    """One pulse of width ns at the 50% points on A, high from low or low from high."""
    vdd = corner.vdd
    ramp = template.ramp(SLEW_NS, "rise")
    rest, top = (0, vdd) if high else (vdd, 0)
    end = START_NS + width + ramp + SETTLE_NS
    points = [(0, rest), (START_NS, rest), (START_NS + ramp, top), (START_NS + width, top),
              (START_NS + width + ramp, rest)]
    lines = decks.header("%s %s %s pulse of %.4g ns" % (cell.name, arc.label(), "high" if high else "low", width),
                         cell, corner, kit.models())
    for pin, level in sorted(arc.side.items()):
        lines.append("Vside_%s %s 0 %g" % (pin, pin, vdd if level else 0))
    lines.append("Vin %s 0 pwl(%s)" % (arc.related, " ".join("%.6gn %g" % point for point in points)))
    lines.append("Cload %s 0 %gp" % (cell.output, LOAD_PF))
    lines += [".control", "tran 1p %.6gn 0 1p" % end,
              "meas tran before find v(%s) at=%.6gn" % (cell.output, START_NS),
              "meas tran peak_max max v(%s) from=%.6gn to=%.6gn" % (cell.output, START_NS, end),
              "meas tran peak_min min v(%s) from=%.6gn to=%.6gn" % (cell.output, START_NS, end),
              "meas tran after find v(%s) at=%.6gn" % (cell.output, end - 0.01),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", end


def swing(values, vdd, rising):
    """The share of VDD by which X moved away from its level before the pulse."""
    return (values["peak_max"] - values["before"]) / vdd if rising else (values["before"] - values["peak_min"]) / vdd


@pytest.mark.parametrize("name", sorted(library_cells.CELLS))
def test_pulses_outside_the_limits_keep_to_the_model(name, setting, tmp_path):
    corner, template = setting
    cell = cells.describe(name, extracted=ROOT / "build" / "extracted", layouts=ROOT / "build" / "gds")
    reject, error = model_limits(name)
    states = [variant for arc in cell.arcs if arc.related == "A" for variant in arc.variants()]
    assert states, "%s has no arc from A" % name
    cases, jobs = [], []
    for state in states:
        for high in (True, False):
            for kind, width in (("under reject", reject - MARGIN_NS), ("over error", error + MARGIN_NS)):
                text, end = deck(cell, state, corner, template, width, high)
                folder = tmp_path / ("%s_%s_%s" % (state.label(), "high" if high else "low", kind.replace(" ", "_")))
                jobs.append(spice.Job(folder, text, NAMES, end))
                # X rises on a high pulse through a positive arc
                cases.append((state, high, kind, width, high == (state.sense == "positive_unate")))
    outcomes = spice.run_all(jobs, kit.spiceinit())
    wrong = []
    for (state, high, kind, width, rising), (values, _) in zip(cases, outcomes):
        for moment in ("before", "after"):
            level = values[moment] / corner.vdd
            assert (level < 0.1) if rising else (level > 0.9), "%s with %s: X is not at rest %s the pulse" % (
                name, state.label(), moment)
        moved = swing(values, corner.vdd, rising)
        print("pathpulse: %s with %s, %s pulse of %.3f ns (%s): X moves %.1f%% of VDD"
              % (name, state.label(), "high" if high else "low", width, kind, 100 * moved))
        crossed = values["peak_max"] > 0.5 * corner.vdd if rising else values["peak_min"] < 0.5 * corner.vdd
        if kind == "under reject" and crossed:
            wrong.append("%s with %s: a %s pulse of %.3f ns, under the reject limit %.3f, takes X %.1f%% of VDD"
                         % (name, state.label(), "high" if high else "low", width, reject, 100 * moved))
        if kind == "over error":
            whole = values["peak_max"] > 0.9 * corner.vdd if rising else values["peak_min"] < 0.1 * corner.vdd
            if not whole:
                wrong.append("%s with %s: a %s pulse of %.3f ns, over the error limit %.3f, moves X only %.1f%% of VDD"
                             % (name, state.label(), "high" if high else "low", width, error, 100 * moved))
    assert not wrong, "\n".join(wrong)
