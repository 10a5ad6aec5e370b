"""Pulse limits of etl_dly2_1 against a fine fixed-step run."""

import json
from pathlib import Path

import pytest

from etlay import liberty
from etlay.characterize import cells, kit, pulse, spice

ROOT = Path(__file__).resolve().parents[2]
CELL = "etl_dly2_1"
# a bracket of 10 ps around each limit must split into a fail and a pass
MARGIN_NS = 0.005


@pytest.fixture(scope="module")
def setting():
    corner = kit.corners(ROOT / "signoff" / "etlay.limits.toml")["tt"]
    template = kit.template(liberty.read(kit.kit_liberty(corner)))
    cell = cells.describe(CELL, extracted=ROOT / "build" / "extracted", layouts=ROOT / "build" / "gds")
    limits = json.loads((ROOT / "build" / "char" / "tt" / CELL / "result.json").read_text())["pulses"][0]
    return corner, template, cell, limits


@pytest.mark.parametrize("criterion,key", [("reject", "reject_ns"), ("error", "error_ns")])
def test_limit_splits_a_fine_bracket(setting, criterion, key, tmp_path):
    corner, template, cell, limits = setting
    verdicts = []
    for offset in (-MARGIN_NS, MARGIN_NS):
        width = limits[key] + offset
        text, end = pulse.deck(cell, cell.arcs[0], corner, template, kit.models(), width,
                               template.loads[pulse.LOAD_ENTRY])
        # rewrite the step to a fixed 1 ps
        lines = [line if not line.startswith("tran ") else "tran 1p %.6gn 0 1p" % (end + 0.01)
                 for line in text.splitlines()]
        values, _ = spice.run(spice.Job(tmp_path / ("w%+d" % round(offset * 1000)), "\n".join(lines) + "\n",
                                        pulse.NAMES, end), kit.spiceinit())
        verdicts.append(pulse.reached(values, "positive_unate", corner.vdd)[criterion])
        print("pulse: %s limit %.4f ns, width %.4f ns reached: %s" % (criterion, limits[key], width, verdicts[-1]))
    assert verdicts == [False, True]
