"""Gate-matrix placement and routing."""

import pytest

from etlay import matrix
from etlay.cells import pdly
from etlay.matrix import Bridge, Contact, Gate, RoutingError


def route(strips, pins=()):
    placed, _ = matrix.place(strips, 0.11)
    columns = matrix.levels(matrix.slots(placed))
    router = matrix.Router(columns, pins)
    nets = matrix.terminals(columns)
    try:
        routes = router.route(nets)
    except matrix.UnsettledError:
        routes = matrix.repair(router, nets, router.last[0], router.last[2])
    return router, nets, routes


def joined(router, nets, routes):
    """Tell whether each net's nodes join all its terminals."""
    graph = matrix.route_graph(router)
    for net, groups in nets.items():
        tree = routes[net][0]
        reached = matrix._component(next(iter(sorted(groups[0], key=str))), tree, graph)
        if not all(group & reached for group in groups):
            return False
    return True


def test_bridge_lets_two_nets_swap_rows():
    """a is on the nMOS row left and the pMOS row right, b the other way, so one must cross the other."""
    print("test_matrix: routing two nets that swap rows across a bridge")
    router, nets, routes = route([
        [Contact("a", "b"), Gate("c", 0.13, 0.30, 0.30), Contact("VSS", "VDD")], Bridge(),
        [Contact("VSS", "VDD"), Gate("d", 0.13, 0.30, 0.30), Contact("b", "a")]])
    assert joined(router, nets, routes)
    used = {}
    for net, (tree, _) in routes.items():
        for node in tree:
            used.setdefault(node, set()).add(net)
    assert not router.crowded(used)


def test_gate_with_no_contact_level_fails():
    """A gate 1.10 um wide on the nMOS row leaves no track for a contact Cnt_e clear of its Activ."""
    with pytest.raises(RoutingError, match="net g cannot reach its terminal"):
        route([[Contact("VSS", "VDD"), Gate("g", 0.13, 1.10, 1.12), Contact("VSS", "VDD")],
               [Contact("VSS", "VDD"), Gate("g", 0.13, 1.10, 1.12), Contact("VSS", "VDD")]])


@pytest.mark.parametrize("width, vias", [(1.00, (3,)), (1.01, ())])
def test_contact_level_just_inside_and_past_cnt_e(width, vias):
    """At 1.00 um the contact of track 3 keeps exactly Cnt_e from the gate's Activ, at 1.01 um none fits."""
    placed, _ = matrix.place([[Contact("VSS", "VDD"), Gate("g", 0.13, width, 1.12), Contact("VSS", "VDD")]], 0.11)
    columns = matrix.levels(matrix.slots(placed))
    assert [slot.vias for slot in columns if slot.kind == "gate"] == [vias]


def test_strip_must_end_on_contacts():
    with pytest.raises(matrix.p.LayoutError, match="starts and ends with a contact column"):
        matrix.place([[Gate("g", 0.13, 0.3, 0.3), Contact("VSS", "VDD")]], 0.11)


def test_pin_on_another_net_fails():
    placed, _ = matrix.place([[Contact("a", "a"), Gate("g", 0.13, 0.3, 0.3), Contact("VSS", "VDD")]], 0.11)
    columns = matrix.levels(matrix.slots(placed))
    tall = [index for index, slot in enumerate(columns) if slot.kind == "contact" and slot.n == "a"][0]
    with pytest.raises(RoutingError, match="pin g at slot"):
        matrix.Router(columns, [("g", tall, 0, "centre")])


@pytest.mark.parametrize("gap, pieces", [(0.175, 1), (0.18, 2)])
def test_close_fills_gaps_narrower_than_the_space_only(gap, pieces):
    shapes = [matrix.p.box("Metal1", 0, 0, 1, 0.16), matrix.p.box("Metal1", 0, 0.16 + gap, 1, 0.32 + gap)]
    assert len(matrix._close(shapes, 0.18, "Metal1")) == pieces


def test_pdly_arcs_one_a_select_code():
    description = pdly.liberty("4", "1")
    assert [arc["when"] for arc in description["arcs"]] == ["!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"]
    assert [arc["side"] for arc in description["arcs"]] == [
        {"S0": 0, "S1": 0}, {"S0": 1, "S1": 0}, {"S0": 0, "S1": 1}, {"S0": 1, "S1": 1}]
    assert description["inputs"] == ["A", "S0", "S1"]


@pytest.mark.parametrize("taps, drive, message", [
    ("8", "1", "not drawn yet"), ("3", "1", "must be one of"), ("4", "2", "must be one of")])
def test_pdly_parameters_outside_the_family_fail(taps, drive, message):
    with pytest.raises(ValueError, match=message):
        pdly.parse(taps, drive)


def test_pdly_name():
    assert pdly.name("4", "1") == "etl_pdly2_1"
