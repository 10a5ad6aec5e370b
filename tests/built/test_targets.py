"""The input-capacitance target of every drawn cell, on the kit gates as characterised here."""

from pathlib import Path

from etlay import cells, datasheet

ROOT = Path(__file__).resolve().parents[2]


def test_input_capacitance_within_the_target():
    own, measured, theirs = datasheet.libraries(ROOT / "lib", ROOT / "lib" / "kit")
    pairs = datasheet.capacitance_pairs(sorted(cells.CELLS), own, measured, theirs)
    for name, gate, corner, ours, kits in pairs:
        print("target: %s at %s has %.2f fF on A against %.2f fF of %s, %.2f times"
              % (name, corner, ours * 1e3, kits * 1e3, gate, ours / kits))
    assert len(pairs) == 2 * len(cells.CELLS)
    assert datasheet.capacitance_misses(pairs) == []
