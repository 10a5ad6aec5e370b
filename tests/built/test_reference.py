"""Kit cells characterised here, in the committed lib/kit Liberty, against the kit's own typical Liberty."""

from pathlib import Path

import pytest

from etlay import liberty
from etlay.characterize import cells, kit

ROOT = Path(__file__).resolve().parents[2]
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd3_1")
# the composite's mux, characterised from each data pin at the code that passes it
MUX = "sg13g2_mux4_1"

# Delays and slews agree within 5%, so a doubled figure or a swapped edge fails: at the
# chosen entries the kit's rise and fall differ by 13 to 34%.
TOLERANCE = 0.05
DELAY_ENTRY = (0, 6)
SLEW_ENTRY = (3, 3)

# Over the whole table the figures lie in a band of 10%. At the fastest input slews and
# light loads they are up to 8% below the kit's, which includes the entry of the Verilog
# delays. The cause is not established, because the kit's Liberty does not state its driver
# waveform, and a straight ramp is used here as in signoff's arcs check.
TABLE_BAND = (0.90, 1.10)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The extracted netlist carries the wiring on A (0.59 fF in sg13g2_dlygate4sd1_1), and the
# charge is taken over the whole edge, so the figure lies above the kit's. The band still
# fails a doubled or halved capacitance.
CAPACITANCE_BAND = (0.8, 1.6)


@pytest.fixture(scope="module")
def typical():
    return kit.corners(ROOT / "signoff" / "etlay.limits.toml")["tt"]


@pytest.fixture(scope="module")
def kit_library(typical):
    return liberty.read(kit.kit_liberty(typical))


@pytest.fixture(scope="module")
def ours(typical):
    """The kit cells as characterised here, from the committed Liberty that make kit-figures writes."""
    path = ROOT / "lib" / "kit" / ("kit_%s.lib" % typical.label())
    assert path.is_file(), "%s does not exist (make kit-figures)" % path
    return liberty.read(path)


def our_timing(ours, cell, related="A"):
    timings = [timing for timing in ours.one("cell", cell).one("pin", "X").all("timing")
               if timing.get("related_pin") == related and not timing.get("when")]
    assert len(timings) == 1
    return timings[0]


def near(ours, kits, own, other):
    print("reference: ours %.4f, kit %.4f (other edge %.4f)" % (ours, kits[own], kits[other]))
    assert abs(ours / kits[own] - 1) <= TOLERANCE
    assert abs(ours - kits[own]) < abs(ours - kits[other])


@pytest.mark.parametrize("cell", KIT_CELLS)
@pytest.mark.parametrize("pair,entry", [(("cell_rise", "cell_fall"), DELAY_ENTRY),
                                        (("rise_transition", "fall_transition"), SLEW_ENTRY)])
def test_table_entry_matches_kit(kit_library, ours, cell, pair, entry):
    timing = kit_library.one("cell", cell).one("pin", "X").one("timing")
    i, j = entry
    kits = {name: timing.one(name).table()[i][j] for name in pair}
    timing = our_timing(ours, cell)
    for own, other in (pair, pair[::-1]):
        near(timing.one(own).table()[i][j], kits, own, other)


@pytest.mark.parametrize("cell", KIT_CELLS)
@pytest.mark.parametrize("name", TABLES)
def test_whole_table_within_band(kit_library, ours, cell, name):
    kits = kit_library.one("cell", cell).one("pin", "X").one("timing").one(name).table()
    table = our_timing(ours, cell).one(name).table()
    assert len(table) == len(kits) and all(len(row) == len(kits[0]) for row in table)
    ratios = [(table[i][j] / kits[i][j], i, j) for i in range(len(kits)) for j in range(len(kits[0]))]
    low, high = min(ratios), max(ratios)
    print("reference: %s %s ratio %.3f at %s to %.3f at %s" % (cell, name, low[0], low[1:], high[0], high[1:]))
    assert TABLE_BAND[0] <= low[0] and high[0] <= TABLE_BAND[1]


@pytest.mark.parametrize("cell", KIT_CELLS)
@pytest.mark.parametrize("edge", ["rise_capacitance", "fall_capacitance"])
def test_input_capacitance_matches_kit(kit_library, ours, cell, edge):
    kits = kit_library.one("cell", cell).one("pin", "A").number(edge)
    figure = ours.one("cell", cell).one("pin", "A").number(edge)
    print("reference: %s %s ours %.5f pF, kit %.5f pF" % (cell, edge, figure, kits))
    low, high = CAPACITANCE_BAND
    assert low <= figure / kits <= high


def test_kit_cell_ports_are_in_kit_order(kit_library):
    extracted = ROOT / "build" / "extracted"
    words = (extracted / "sg13g2_buf_1.spice").read_text().split(".subckt", 1)[1].split()
    assert words[1:5] == ["X", "A", "VDD", "VSS"]
    assert cells.describe("sg13g2_buf_1", kit_library, extracted).ports == ["X", "A", "VDD", "VSS"]


@pytest.mark.parametrize("data", ["A0", "A1", "A2", "A3"])
@pytest.mark.parametrize("pair,entry", [(("cell_rise", "cell_fall"), DELAY_ENTRY),
                                        (("rise_transition", "fall_transition"), SLEW_ENTRY)])
def test_mux_data_arc_matches_kit(kit_library, ours, data, pair, entry):
    timings = [timing for timing in kit_library.one("cell", MUX).one("pin", "X").all("timing")
               if timing.get("related_pin").strip('"') == data and not timing.get("when")]
    assert len(timings) == 1
    timing = our_timing(ours, MUX, data)
    i, j = entry
    kits = {name: timings[0].one(name).table()[i][j] for name in pair}
    for own, other in (pair, pair[::-1]):
        near(timing.one(own).table()[i][j], kits, own, other)
