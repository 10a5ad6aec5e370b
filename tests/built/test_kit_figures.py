"""Committed kit figures against one table entry simulated again."""

from pathlib import Path

import pytest

from etlay import liberty
from etlay.characterize import cells, kit, kitfigures

ROOT = Path(__file__).resolve().parents[2]
CORNERS = kit.corners(ROOT / "signoff" / "etlay.limits.toml")
# the composite's mux is compared from each of its data pins
ARCS = {"sg13g2_mux4_1": ["A0", "A1", "A2", "A3"]}


@pytest.fixture(scope="module")
def libraries():
    """The kit's own Liberty and the committed one of each corner, each read once."""
    found = {}

    def read(corner):
        if corner.name not in found:
            print("kit figures: reading the Liberty files of %s" % corner.name)
            found[corner.name] = (liberty.read(kit.kit_liberty(corner)),
                                  kitfigures.read(corner, ROOT / kitfigures.FOLDER))
        return found[corner.name]
    return read


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", kitfigures.CELLS)
def test_entry_matches_committed_liberty(libraries, corner, name, tmp_path):
    kit_library, committed = libraries(CORNERS[corner])
    cell = cells.describe(name, kit_library, ROOT / "build" / "extracted")
    compared, faults = kitfigures.check(cell, CORNERS[corner], kit.template(kit_library), committed, tmp_path)
    assert compared == ARCS.get(name, ["A"])
    assert faults == []
