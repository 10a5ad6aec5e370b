"""The toggle rates of etl_dly2_1 at tt, alone and at the end of a chain, against a second simulation,
and the rate alone against a hand estimate."""

from pathlib import Path

import pytest

from etlay import liberty
from etlay.benches import toggle
from etlay.characterize import kit, spice

ROOT = Path(__file__).resolve().parents[2]
CELL = "etl_dly2_1"
# the second simulation: twice as many periods, the last twenty judged, at a fixed 1 ps step,
# 2% below the bench's rate and 2% above the lowest frequency at which the bench saw it fail
PERIODS, JUDGED = 40, 20
FIXED_STEP_NS = 0.001
MARGIN = 0.02


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    corner = kit.corners(ROOT / "signoff" / "etlay.limits.toml")["tt"]
    extracted = ROOT / "build" / "extracted"
    dut = toggle.part(CELL, extracted / (CELL + ".spice"), "A", "X")
    driver = toggle.part(toggle.DRIVER, extracted / (toggle.DRIVER + ".spice"), "A", "X")
    load = toggle.part(toggle.LOAD, extracted / (toggle.LOAD + ".spice"), "A", "Y")
    header = toggle.model_header(corner, kit.models())
    kit_library = liberty.read(kit.kit_liberty(corner))
    own = liberty.read(ROOT / "lib" / ("etlay_%s.lib" % corner.label()))
    load_pf = toggle.load_capacitance(kit_library)
    estimates = {CELL: toggle.estimate_mhz(own, CELL, "X", load_pf)}
    folder = tmp_path_factory.mktemp("toggle")
    items = toggle.search([dut], driver, load, corner, header, estimates, folder, kit.spiceinit(),
                          chains=(1, toggle.CHAIN))
    for item in items:
        print("toggle: %s at tt passes %.1f MHz and fails %.1f MHz" % (item.label(), item.passed, item.failed))
    return corner, dut, driver, load, header, own, load_pf, {item.chain: item for item in items}, folder


@pytest.mark.parametrize("chain", [1, toggle.CHAIN])
@pytest.mark.parametrize("side", ["below", "above"])
def test_long_fixed_step_run_agrees(found, chain, side):
    corner, dut, driver, load, header, _, _, items, folder = found
    item = items[chain]
    frequency = item.passed * (1 - MARGIN) if side == "below" else item.failed * (1 + MARGIN)
    text = toggle.deck(dut, driver, load, corner, header, 1e3 / frequency, PERIODS, JUDGED, FIXED_STEP_NS, chain)
    values, _ = spice.run(spice.Job(folder / ("long_%d_%s" % (chain, side)), text,
                                    toggle.measure_names(PERIODS, JUDGED)), kit.spiceinit())
    verdict = toggle.swings(values, corner.vdd, PERIODS, JUDGED)
    print("toggle: %s, %.1f MHz, %d periods at a 1 ps step: %s"
          % (item.label(), frequency, PERIODS, "passes" if verdict else "fails"))
    assert verdict == (side == "below")


def test_hand_estimate_from_the_delay(found):
    """A hand estimate: the rate of the two-stage cell comes out near 1 / (2 delay), with the slower
    of its Liberty delays at the bench's load (four inv_1) and the fastest input slew. This is a rule
    of thumb read off this cell's runs, not a law; a doubled or halved rate leaves the band of 0.75
    to 1.33 about it. An estimate from the output slew alone (X swinging from 10% to 90%, 4/3 of its
    20% to 80% slew, in each half period) gave 6019 MHz against the bench's 3693.5 MHz at commit
    3f52770, 1.63 times too high, so it is not used."""
    _, _, _, _, _, own, load_pf, items, _ = found
    item = items[1]
    timing = liberty.only_timing(own, CELL, "X")
    delay = max(toggle.table_at(timing, "cell_rise", load_pf), toggle.table_at(timing, "cell_fall", load_pf))
    estimate = 1e3 / (2 * delay)
    print("toggle: hand estimate %.1f MHz from a delay of %.4f ns, bench %.1f MHz" % (estimate, delay, item.passed))
    assert 0.75 <= item.passed / estimate <= 1.33
