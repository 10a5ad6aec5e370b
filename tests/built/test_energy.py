"""Switching energy of an Etlay cell and a kit gate against a second simulation."""

import json
from pathlib import Path

import pytest

from etlay import datasheet, liberty
from etlay.characterize import cells, kit, spice

ROOT = Path(__file__).resolve().parents[2]
# the comparison's entry: input slew 0.0966 ns (index 1) into 0.0234 pF (index 1)
ENTRY = (1, 1)
# Both edges are simulated in one run at a fixed 1 ps step, each settling for 5 ns, and the charge
# drawn from VDD is taken whole. The leakage over the windows, under 0.01 fJ for these cells, is
# left in. Rise and fall energy differ by 20% or more in both cells, so a swapped edge fails.
TOLERANCE = 0.05
SETTLE_NS = 5.0
START_NS = 1.0


def ramp_ns(slew, thresholds):
    """Full 0 to 100% duration of a straight ramp whose 20 to 80% time is the table's slew."""
    return slew * thresholds["slew_derate_from_library"] / (
        (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"]) / 100.0)


def deck(name, netlist, corner, slew, load_pf, thresholds):
    ramp = ramp_ns(slew, thresholds)
    ports = cells.ports(netlist, name)
    rise_end, fall_start = START_NS + ramp, START_NS + SETTLE_NS
    stop = fall_start + SETTLE_NS
    return "\n".join([
        "* %s switching energy, second simulation" % name,
        ".lib %s mos_%s" % (kit.models(), corner.process),
        ".include %s" % netlist,
        ".temp %g" % corner.temp,
        "Vdd VDD 0 %g" % corner.vdd,
        "Vss VSS 0 0",
        "Va A 0 PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" % (START_NS, rise_end, corner.vdd, fall_start, corner.vdd,
                                                        fall_start + ramp),
        "Xdut %s %s" % (" ".join(ports), name),
        "Cload X 0 %gp" % load_pf,
        ".control",
        "tran 1p %gn" % stop,
        "meas tran charge_supply_first integ i(Vdd) from=%gn to=%gn" % (START_NS * 0.5, fall_start),
        "meas tran charge_supply_second integ i(Vdd) from=%gn to=%gn" % (fall_start, stop),
        ".endc",
        ".end",
    ]) + "\n"


def kit_figures(corner):
    """The kit cells as characterised here, from the committed Liberty that make kit-figures writes."""
    path = ROOT / "lib" / "kit" / ("kit_%s.lib" % corner.label())
    assert path.is_file(), "%s does not exist (make kit-figures)" % path
    return liberty.read(path)


def characterised(name, corner):
    """Table indices, thresholds and rise and fall energy tables of a cell's arc from A: an Etlay cell's from
    its result in the build, a kit cell's from the committed Liberty."""
    if name.startswith("sg13g2_"):
        library = kit_figures(corner)
        template = kit.template(library)
        power = library.one("cell", name).one("pin", "X").one("internal_power")
        assert power.get("related_pin") == "A" and not power.get("when")
        tables = {table: power.one(table).table() for table in ("rise_power", "fall_power")}
        return template.slews, template.loads, template.thresholds, tables
    path = ROOT / "build" / "char" / corner.name / name / "result.json"
    assert path.is_file(), "%s is not characterised (make characterize)" % path
    result = json.loads(path.read_text())
    return result["slews"], result["loads"], result["thresholds"], result["arcs"][0]["tables"]


@pytest.mark.parametrize("name", ["etl_dly2_1", "sg13g2_dlygate4sd1_1"])
def test_energy_matches_a_second_simulation(name, tmp_path):
    corner = kit.corners(ROOT / "signoff" / "etlay.limits.toml")["tt"]
    slews, loads, thresholds, tables = characterised(name, corner)
    i, j = ENTRY
    slew, load = slews[i], loads[j]
    text = deck(name, ROOT / "build" / "extracted" / (name + ".spice"), corner, slew, load, thresholds)
    values, _ = spice.run(spice.Job(tmp_path / "energy", text, ("charge_supply_first", "charge_supply_second")),
                          kit.spiceinit())

    # the rising output charges the load from VDD, so its CV2 comes off the first edge
    rise = (-corner.vdd * values["charge_supply_first"] - load * 1e-12 * corner.vdd ** 2) * 1e12
    fall = -corner.vdd * values["charge_supply_second"] * 1e12
    ours = {"rise_power": tables["rise_power"][i][j], "fall_power": tables["fall_power"][i][j]}
    print("energy: %s second simulation rise %.5f pJ, fall %.5f pJ; characterised %.5f and %.5f pJ"
          % (name, rise, fall, ours["rise_power"], ours["fall_power"]))
    assert abs(ours["rise_power"] / ours["fall_power"] - 1) > 2 * TOLERANCE
    assert ours["rise_power"] == pytest.approx(rise, rel=TOLERANCE)
    assert ours["fall_power"] == pytest.approx(fall, rel=TOLERANCE)

    # the figure that the documents print, from the Liberty that they read
    if name.startswith("sg13g2_"):
        library = kit_figures(corner)
    else:
        library = liberty.read(ROOT / "build" / "lib" / ("etlay_%s.lib" % corner.label()))
    printed = datasheet.energy(library, name, liberty.normal_timing(library, name, "X"), slew, load)
    print("energy: %s prints %.2f fJ against %.2f fJ" % (name, printed, (rise + fall) * 1e3))
    assert printed == pytest.approx((rise + fall) * 1e3, rel=TOLERANCE)


# The composite's energy is summed from its cells' tables, with each unselected data pin of the mux
# walked alone, so the whole composite is run once in one deck as its second simulation. The sum must
# agree within 10%, which a missing gate (about a fifth of the total) or a doubled term leaves.
COMPOSITE_TOLERANCE = 0.10


def composite_deck(corner, code, slew, load_pf, thresholds):
    ramp = ramp_ns(slew, thresholds)
    extracted = ROOT / "build" / "extracted"
    gate, mux = datasheet.COMPOSITE_GATE, datasheet.COMPOSITE_MUX
    nodes = {"A0": "A", "A1": "t1", "A2": "t2", "A3": "t3", "S0": "s0", "S1": "s1", "X": "X",
             "VDD": "VDD", "VSS": "VSS"}
    fall_start = START_NS + SETTLE_NS
    stop = fall_start + SETTLE_NS
    lines = ["* kit composite at code %d, second simulation of its energy" % code,
             ".lib %s mos_%s" % (kit.models(), corner.process),
             ".include %s" % (extracted / (gate + ".spice")), ".include %s" % (extracted / (mux + ".spice")),
             ".temp %g" % corner.temp, "Vdd VDD 0 %g" % corner.vdd, "Vss VSS 0 0",
             "Vs0 s0 0 %g" % (corner.vdd * (code & 1)), "Vs1 s1 0 %g" % (corner.vdd * (code >> 1)),
             "Va A 0 PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" % (START_NS, START_NS + ramp, corner.vdd, fall_start,
                                                            corner.vdd, fall_start + ramp)]
    for index, (source, target) in enumerate((("A", "t1"), ("t1", "t2"), ("t2", "t3"))):
        ports = {"A": source, "X": target, "VDD": "VDD", "VSS": "VSS"}
        lines.append("Xgate%d %s %s" % (index + 1, " ".join(ports[port] for port in cells.ports(
            extracted / (gate + ".spice"), gate)), gate))
    lines += ["Xmux %s %s" % (" ".join(nodes[port] for port in cells.ports(extracted / (mux + ".spice"), mux)), mux),
              "Cload X 0 %gp" % load_pf, ".control", "tran 1p %gn" % stop,
              "meas tran charge_supply integ i(Vdd) from=%gn to=%gn" % (START_NS * 0.5, stop), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("code", [0, 3])
def test_composite_energy_matches_a_second_simulation(code, tmp_path):
    corner = kit.corners(ROOT / "signoff" / "etlay.limits.toml")["tt"]
    library = kit_figures(corner)
    text = composite_deck(corner, code, datasheet.SLEW_NS, datasheet.LOAD_PF, kit.template(library).thresholds)
    values, _ = spice.run(spice.Job(tmp_path / "composite", text, ("charge_supply",)), kit.spiceinit())

    # X rises once in the cycle, so the load's CV2 comes off once
    simulated = (-corner.vdd * values["charge_supply"] - datasheet.LOAD_PF * 1e-12 * corner.vdd ** 2) * 1e15
    summed = datasheet.composite(library, code).energy_fj
    print("energy: kit composite at code %d, summed %.2f fJ, one deck %.2f fJ" % (code, summed, simulated))
    assert summed == pytest.approx(simulated, rel=COMPOSITE_TOLERANCE)
