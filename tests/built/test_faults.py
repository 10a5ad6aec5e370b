"""The fault bench against a hand-written deck of one detected and one missed fault."""

from pathlib import Path

import pytest

from etlay import faults
from etlay.benches import testmode, toggle
from etlay.characterize import kit, spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CELL = "etl_dlyt2_1"
VECTOR = (1, 1, 0)
# the hand deck leaves out the extracted wiring and the junction areas, which move no DC level
LEVEL_V = 0.02
CURRENT_SHARE = 0.05
NAMES = ("good_v", "open_v", "on_v", "good_ua", "open_ua", "on_ua")


def extracted_device(cell, model, drain_or_source, gate):
    """The one extracted transistor of a kind whose channel touches a net and whose gate is on another."""
    found = [device for device in cell.devices() if device.model == model and device.gate == gate
             and drain_or_source in (device.drain, device.source)]
    assert len(found) == 1, found
    return found[0]


@pytest.fixture(scope="module", params=("tt", "ss"))
def bench(request, tmp_path_factory):
    corner = kit.corners(ROOT / "signoff" / "etlay.limits.toml")[request.param]
    extracted = ROOT / "build" / "extracted"
    cell = testmode.read_netlist(extracted / (CELL + ".spice"), CELL)
    kit_netlists = [testmode.kit_netlist(name, extracted) for name in (faults.CAPTURE, faults.D_DRIVER)]
    header = toggle.model_header(corner, kit.models())
    # the output pMOS, detected, and the first-stage nMOS at VSS, missed
    chosen = {"open": faults.Fault(extracted_device(cell, "sg13_lv_pmos", "X", "n1"), "open", 10e6),
              "on": faults.Fault(extracted_device(cell, "sg13_lv_nmos", "VSS", "A"), "on", 1.0)}
    folder = tmp_path_factory.mktemp("faults_" + corner.name)
    jobs = [spice.Job(folder / "good", faults.deck(cell, corner, header, kit_netlists), faults.measure_names())]
    for name, fault in chosen.items():
        jobs.append(spice.Job(folder / name, faults.deck(cell, corner, header, kit_netlists, fault),
                              faults.measure_names()))
    outcomes = spice.run_all(jobs, kit.spiceinit())
    good, open_, on = (faults.readings(values) for values, _ in outcomes)
    print("faults: %s at %s, %s and %s against the hand deck"
          % (CELL, corner.name, chosen["open"].label(), chosen["on"].label()))
    return corner, {"good": good, "open": open_, "on": on}, folder


def hand(corner, folder, d_v, prior):
    text = (CASES / "faults_second.sp").read_text().format(
        models=kit.models(), process=corner.process, temp=corner.temp, vdd=corner.vdd, d=d_v)
    found, _ = spice.run(spice.Job(folder / ("hand_%d" % prior), text, NAMES), kit.spiceinit())
    return found


@pytest.mark.parametrize("prior", faults.PRIORS)
def test_hand_deck_levels_agree_with_the_bench(bench, prior):
    corner, readings, folder = bench
    key = (VECTOR, prior)
    found = hand(corner, folder, readings["good"][key].d_v, prior)
    for name in ("good", "open", "on"):
        reading = readings[name][key]
        print("faults: %s after A=%d at %s, capture %.4f V against %.4f V, supply %.4g uA against %.4g uA"
              % (name, prior, corner.name, reading.capture_v, found[name + "_v"], reading.idd_a * 1e6,
                 found[name + "_ua"]))
        assert reading.capture_v == pytest.approx(found[name + "_v"], abs=LEVEL_V)
        assert reading.idd_a * 1e6 == pytest.approx(found[name + "_ua"], rel=CURRENT_SHARE)


@pytest.mark.parametrize("prior", faults.PRIORS)
def test_hand_deck_shows_the_open_and_hides_the_stuck_on_stack_device(bench, prior):
    corner, readings, folder = bench
    found = hand(corner, folder, readings["good"][(VECTOR, prior)].d_v, prior)
    good = faults.Reading(found["good_v"], found["good_ua"] * 1e-6, 0.0)
    opened = faults.Reading(found["open_v"], found["open_ua"] * 1e-6, 0.0)
    shown = faults.way(good, opened, corner.vdd)
    hidden = faults.way(good, faults.Reading(found["on_v"], found["on_ua"] * 1e-6, 0.0), corner.vdd)
    assert shown == "logic"
    assert faults.current_change(good.idd_a, opened.idd_a) == "fall"
    assert hidden == ""
