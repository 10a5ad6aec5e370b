"""The test-mode bench at ss against second simulations of its test nMOS alone."""

import re
from pathlib import Path

import pytest

from etlay.benches import testmode, toggle
from etlay.characterize import kit, spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CELL = "etl_dlyt2_1"
# the device alone leaves out the node's other loads and its extracted wiring
CURRENT_SHARE = 0.05
FOLLOWER_V = 0.03


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    corner = kit.corners(ROOT / "signoff" / "etlay.limits.toml")["ss"]
    extracted = ROOT / "build" / "extracted"
    cell = testmode.read_netlist(extracted / (CELL + ".spice"), CELL)
    header = toggle.model_header(corner, kit.models())
    kit_netlists = [testmode.kit_netlist(name, extracted) for name in (testmode.CAPTURE, testmode.D_DRIVER)]
    results, _ = testmode.simulate(cell, corner, header, kit_netlists, tmp_path_factory.mktemp("testmode"),
                                   kit.spiceinit())
    return corner, cell, results, tmp_path_factory.mktemp("second")


def second(corner, folder, deck, names, **values):
    text = (CASES / deck).read_text().format(models=kit.models(), process=corner.process, temp=corner.temp,
                                             vdd=corner.vdd, **values)
    found, _ = spice.run(spice.Job(folder / deck, text, names), kit.spiceinit())
    return found


def test_fight_current_of_x_high_is_that_of_the_device_alone(bench):
    corner, _, results, folder = bench
    good = results[(None, (1, 0))]
    found = second(corner, folder, "testmode_fight.sp", ("fight_ua",), node=good.x_v, d=good.d_v)
    print("testmode: A=1 D=0 at ss, bench %.3f uA into D, device alone %.3f uA" % (good.d_ua, found["fight_ua"]))
    assert good.d_ua < 0 < found["fight_ua"]
    assert abs(good.d_ua) == pytest.approx(found["fight_ua"], rel=CURRENT_SHARE)


def test_output_open_level_is_that_of_a_source_follower(bench):
    corner, cell, results, folder = bench
    output_nmos = [device for device in cell.path_devices()
                   if device.model == "sg13_lv_nmos" and "X" in (device.drain, device.source)]
    assert len(output_nmos) == 1
    faulty = results[(output_nmos[0].name, (0, 1))]
    good = results[(None, (0, 1))]
    found = second(corner, folder, "testmode_follower.sp", ("x_v",), d=good.d_v)
    print("testmode: output nMOS open, A=0 D=1 at ss, bench X %.4f V, follower alone %.4f V"
          % (faulty.x_v, found["x_v"]))
    assert faulty.x_v == pytest.approx(found["x_v"], abs=FOLLOWER_V)
    assert faulty.capture_v < testmode.FAULTY_SHARE * corner.vdd
