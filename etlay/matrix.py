"""Gate-matrix rows: device placement and band routing."""

import heapq
import math
import random
from dataclasses import dataclass, field

import gdstk

from etlay import primitives as p
from etlay import rules, template

SUPPLIES = ("VSS", "VDD")
TRACKS = 6
PAD = rules.Cnt_a + 2 * rules.Cnt_c
N_BOTTOM = template.SUBSTRATE_TAP_PSD[1] + rules.pSD_j
P_TOP = template.PMOS_PSD[1] - rules.pSD_i
WIRE = rules.M1_a / 2
VIA_METAL = rules.Cnt_a / 2 + rules.M1_c1
VIA_POLY = rules.Cnt_a / 2 + rules.Cnt_d

# PathFinder weights: the cost of a crowded node grows by GROWTH every round, and a node crowded in
# one round keeps HISTORY more for the rest
PRESENT = 0.5
GROWTH = 1.3
HISTORY = 5.0
ROUNDS = 300
SEED = 0


class RoutingError(p.LayoutError):
    pass


class UnsettledError(RoutingError):
    """Negotiation ended with crowded nodes; Router.last holds its best round for repair()."""


@dataclass
class Contact:
    """A diffusion contact column: the net on the nMOS row and on the pMOS row."""
    n: str
    p: str
    space: float = 0.0


@dataclass
class Gate:
    """A gate shared by the nMOS and pMOS row, widths and length in um."""
    net: str
    length: float
    wn: float
    wp: float
    space: float = 0.0


@dataclass
class Bridge:
    """A free poly line across the band between two strips, which one net may take to cross another."""
    space: float = 0.0


# a bridge keeps its via metal M1_b from a contact row's metal beside it
BRIDGE_SPACE = VIA_METAL + rules.M1_b + WIRE


# a gate beside a supply column takes its contact on a poly flag reaching over that column, so that the
# contact's Metal1 keeps M1_b from the drain on the gate's other side
FLAG = VIA_METAL + rules.M1_b + WIRE - (rules.Gat_a / 2 + rules.Cnt_f + rules.Cnt_a / 2)


@dataclass
class Slot:
    """One routing column: a contact column or a gate, or a stacked pair of gates of one net."""
    kind: str
    x: float
    poly: int = None
    n: str = None
    p: str = None
    gates: list = field(default_factory=list)
    n_top: float = 0.0
    p_bottom: float = 0.0
    levels: dict = field(default_factory=dict)
    vias: tuple = ()


def track_y(level):
    """Centre of a band track, counted from 1 above the nMOS contacts."""
    contacts, strip = p.contact_row(0, N_BOTTOM, N_BOTTOM + PAD)
    first = strip[3] + rules.M1_b + WIRE
    return round(first + (level - 1) * (rules.M1_a + rules.M1_b), 6)


def _height(widths):
    return max([PAD] + [w for w in widths if w])


def place(strips, left):
    """Give every contact and gate of the strips its x range.

    A contact column is widened to a pad where its gates are narrower than a contact needs, and the pad
    keeps Gat_d from those gates. Returns the placed items of each strip and the right Activ edge.
    """
    placed = []
    x = left
    for strip in strips:
        if isinstance(strip, Bridge):
            if not placed or isinstance(placed[-1], Bridge):
                raise p.LayoutError("a bridge stands between two strips")
            x += BRIDGE_SPACE - rules.Act_b - rules.Cnt_c + strip.space
            placed.append(Bridge(p.snap(x)))
            x += BRIDGE_SPACE - rules.Cnt_c
            continue
        if not strip or not isinstance(strip[0], Contact) or not isinstance(strip[-1], Contact):
            raise p.LayoutError("a diffusion strip starts and ends with a contact column")
        items = []
        for index, item in enumerate(strip):
            before = strip[index - 1] if index else None
            if isinstance(item, Contact):
                if before is None:
                    x += rules.Cnt_c + item.space
                else:
                    if isinstance(before, Contact):
                        raise p.LayoutError("two contact columns in a row")
                    x += _gap(before, strip, index) + item.space
                items.append((item, (p.snap(x), p.snap(x + rules.Cnt_a))))
                x += rules.Cnt_a
            else:
                if isinstance(before, Gate):
                    if (before.wn, before.wp) != (item.wn, item.wp):
                        raise p.LayoutError("stacked gates of %s and %s differ in width" % (before.net, item.net))
                    x += rules.Gat_b + item.space
                else:
                    x += _gap(item, strip, index - 1) + item.space
                items.append((item, (p.snap(x), p.snap(x + item.length))))
                x += item.length
        x += rules.Cnt_c
        placed.append(items)
        x += rules.Act_b
    return placed, p.snap(x - rules.Act_b)


def _gap(gate, strip, contact_index):
    """Space from a gate to its neighbouring contact: Cnt_f, or Gat_d and the pad's enclosure at a step."""
    widths = _contact_widths(strip, contact_index)
    if _height(widths[0]) > gate.wn + 1e-9 or _height(widths[1]) > gate.wp + 1e-9:
        return max(rules.Cnt_f, rules.Gat_d + rules.Cnt_c)
    return rules.Cnt_f


def _contact_widths(strip, index):
    """Widths of the gates beside a contact column, on the nMOS and on the pMOS row."""
    neighbours = [strip[i] for i in (index - 1, index + 1) if 0 <= i < len(strip) and isinstance(strip[i], Gate)]
    return [g.wn for g in neighbours], [g.wp for g in neighbours]


def slots(placed):
    """Routing columns of the placed strips, with each contact column's heights."""
    found = []
    for strip_index, items in enumerate(placed):
        if isinstance(items, Bridge):
            found.append(Slot("bridge", items.space, n_top=N_BOTTOM + PAD, p_bottom=P_TOP - PAD))
            continue
        strip = [item for item, _ in items]
        index = 0
        while index < len(items):
            item, (x0, x1) = items[index]
            if isinstance(item, Contact):
                widths = _contact_widths(strip, index)
                found.append(Slot("contact", (x0 + x1) / 2, n=item.n, p=item.p,
                                  gates=[(x0, x1)], n_top=N_BOTTOM + _height(widths[0]),
                                  p_bottom=P_TOP - _height(widths[1])))
                index += 1
                continue
            group = [(item, (x0, x1))]
            while index + len(group) < len(items) and isinstance(items[index + len(group)][0], Gate) \
                    and items[index + len(group)][0].net == item.net:
                group.append(items[index + len(group)])
            left, right = group[0][1][0], group[-1][1][1]
            found.append(Slot("gate", (left + right) / 2, n=item.net, p=item.net,
                              gates=[span for _, span in group],
                              n_top=N_BOTTOM + item.wn, p_bottom=P_TOP - item.wp))
            index += len(group)
    return _flags(found)


def _flags(found):
    """Add a flag slot between each gate and a supply column beside it."""
    flagged = []
    for index, slot in enumerate(found):
        flagged.append(slot)
    result = []
    for index, slot in enumerate(found):
        before = found[index - 1] if index else None
        if slot.kind == "gate" and before is not None and _supply(before):
            result.append(Slot("flag", slot.x - FLAG, n=slot.n, p=slot.p, gates=slot.gates,
                               n_top=slot.n_top, p_bottom=slot.p_bottom))
        result.append(slot)
        after = found[index + 1] if index + 1 < len(found) else None
        if slot.kind == "gate" and after is not None and _supply(after):
            result.append(Slot("flag", slot.x + FLAG, n=slot.n, p=slot.p, gates=slot.gates,
                               n_top=slot.n_top, p_bottom=slot.p_bottom))
    for index, slot in enumerate(result):
        if slot.kind == "flag":
            slot.poly = index + 1 if index + 1 < len(result) and result[index + 1].kind == "gate" \
                and abs(result[index + 1].x - slot.x - FLAG) < 1e-6 else index - 1
    return result


def _supply(slot):
    return slot.kind == "contact" and slot.n == "VSS" and slot.p == "VDD"


def _strip_edges(slot):
    """Metal of the contact rows of a contact column: top of the nMOS one, bottom of the pMOS one."""
    _, n_strip = p.contact_row(0, N_BOTTOM, slot.n_top)
    _, p_strip = p.contact_row(0, slot.p_bottom, P_TOP)
    return n_strip[3], p_strip[1]


def levels(columns):
    """Fill each slot's level table: which net owns a level, or None where any net may route.

    Levels 0 and TRACKS+1 are the contact rows. A track that a tall contact row reaches belongs to that
    row's net. Gates take a via only where the poly pad keeps Gat_d and the contact keeps Cnt_e from
    the Activ of the gate and of both neighbours.
    """
    top = TRACKS + 1
    for index, slot in enumerate(columns):
        if slot.kind == "bridge":
            slot.levels = {level: None for level in range(0, top + 1)}
            slot.vias = tuple(level for level in range(1, top)
                              if track_y(level) - rules.Cnt_a / 2 >= N_BOTTOM + PAD + rules.Cnt_e - 1e-9
                              and track_y(level) + rules.Cnt_a / 2 <= P_TOP - PAD - rules.Cnt_e + 1e-9)
        elif slot.kind == "contact":
            n_edge, p_edge = _strip_edges(slot)
            slot.levels = {0: slot.n, top: slot.p}
            for level in range(1, top):
                y = track_y(level)
                if y - WIRE < n_edge + rules.M1_b - 1e-9:
                    slot.levels[level] = slot.n
                elif y + WIRE > p_edge - rules.M1_b + 1e-9:
                    slot.levels[level] = slot.p
                else:
                    slot.levels[level] = None
        else:
            slot.levels = {level: None for level in range(1, top)}
            n_top, p_bottom = slot.n_top, slot.p_bottom
            for other in columns[max(index - 1, 0):index + 2]:
                n_top, p_bottom = max(n_top, other.n_top), min(p_bottom, other.p_bottom)
            slot.vias = tuple(
                level for level in range(1, top)
                if track_y(level) - VIA_POLY >= n_top + rules.Gat_d - 1e-9
                and track_y(level) - rules.Cnt_a / 2 >= n_top + rules.Cnt_e - 1e-9
                and track_y(level) + VIA_POLY <= p_bottom - rules.Gat_d + 1e-9
                and track_y(level) + rules.Cnt_a / 2 <= p_bottom - rules.Cnt_e + 1e-9)
    return columns


def half_width(slot):
    return WIRE if slot.kind == "contact" else VIA_METAL


def poly_index(index, slot):
    """The slot whose poly a via at this slot lands on."""
    return slot.poly if slot.kind == "flag" else index


# Via1 pads: Metal1 reaches past the via at its ends along the wire and is tall enough for M1_d, and
# Metal2 is long enough for Mn_d
VIA1_M1 = (rules.V1_a / 2 + rules.V1_c1, p.snap_up(rules.M1_d / (rules.V1_a + 2 * rules.V1_c1) / 2))
VIA1_M2 = (p.snap_up(rules.Mn_d / rules.Mn_a / 2), rules.Mn_a / 2)
METAL2_COST = 1.5
VIA1_COST = 3.0


def _space(a, b):
    """Euclidean space between two rectangles (x0, y0, x1, y1), zero where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


class Router:
    """Negotiated-congestion routing of every signal net over the slots and band tracks.

    Nodes are ("m1", slot, level) on Metal1, ("v1", slot, level) for a Via1 with its pads, ("m2", slot,
    level) on Metal2 at the height of a Metal1 track, and ("poly", slot) for a gate's poly, which only
    the gate's net may use and which joins every via level of that gate, or a bridge's poly, which one
    net may take. Two nodes of one layer whose shapes come closer than the layer's space conflict, so a
    net pays for the nodes of other nets around each node it takes. Metal2 costs more than Metal1, so
    that it carries only what Metal1 and poly cannot.
    """

    def __init__(self, columns, pins=()):
        self.columns = columns
        self.top = TRACKS + 1
        self.shape = {}
        self.upper = {}
        self.owner = {}
        self.forbidden = set()
        for index, slot in enumerate(columns):
            for level, net in slot.levels.items():
                self.shape[("m1", index, level)] = self._m1(index, level)
                if net is not None:
                    self.owner[("m1", index, level)] = net
                if 0 < level < self.top:
                    self.shape[("v1", index, level)] = self._pad(index, level, VIA1_M1)
                    self.shape[("m2", index, level)] = self._pad(index, level, (rules.Mn_a / 2, rules.Mn_a / 2))
                    self.upper[("v1", index, level)] = self._pad(index, level, VIA1_M2)
            if slot.kind == "gate":
                self.owner[("poly", index)] = slot.n
        self.flags = {}
        for index, slot in enumerate(columns):
            if slot.kind == "flag":
                self.flags.setdefault(slot.poly, []).append(index)
        self.pins = {}
        for net, index, level, anchor in pins:
            self.reserve(net, index, level, anchor)
        self.near = {}
        nodes = sorted(self.shape, key=str)
        for position, node in enumerate(nodes):
            for other in nodes[position + 1:]:
                if self._clash(node, other):
                    self.near.setdefault(node, []).append(other)
                    self.near.setdefault(other, []).append(node)
        self.history = {}

    def _m1(self, index, level):
        slot = self.columns[index]
        if level == 0:
            edge = _strip_edges(slot)[0] if slot.kind in ("contact", "bridge") else N_BOTTOM
            return (slot.x - WIRE, N_BOTTOM, slot.x + WIRE, edge)
        if level == self.top:
            edge = _strip_edges(slot)[1] if slot.kind in ("contact", "bridge") else P_TOP
            return (slot.x - WIRE, edge, slot.x + WIRE, P_TOP)
        y = track_y(level)
        half = half_width(slot)
        return (slot.x - half, y - WIRE, slot.x + half, y + WIRE)

    def _pad(self, index, level, size):
        x, y = self.columns[index].x, track_y(level)
        return (x - size[0], y - size[1], x + size[0], y + size[1])

    @staticmethod
    def layer(node):
        return "m2" if node[0] == "m2" else ("poly" if node[0] == "poly" else "m1")

    def _clash(self, a, b):
        """Tell whether two nodes' shapes come closer than their layer's space.

        A Via1 node has a Metal1 pad, which meets Metal1, and a Metal2 pad, which meets Metal2.
        """
        kinds = {a[0], b[0]}
        if kinds == {"v1", "m2"}:
            via, wire = (a, b) if a[0] == "v1" else (b, a)
            return _space(self.upper[via], self.shape[wire]) < rules.Mn_b - 1e-9
        if a[0] == "v1" and b[0] == "v1":
            return (_space(self.shape[a], self.shape[b]) < max(rules.V1_b, rules.M1_b) - 1e-9
                    or _space(self.upper[a], self.upper[b]) < rules.Mn_b - 1e-9)
        layer_a, layer_b = self.layer(a), self.layer(b)
        if layer_a != layer_b or layer_a == "poly":
            return False
        space = rules.Mn_b if layer_a == "m2" else rules.M1_b
        if a[0] == "m1" and b[0] == "m1" and a[1] == b[1]:
            return False
        return _space(self.shape[a], self.shape[b]) < space - 1e-9

    def reserve(self, net, index, level, anchor="centre"):
        """Place a pin bar of net on a level at a slot: centred on it, or starting at its left edge and
        reaching right (anchor "left"), or ending at its right edge (anchor "right")."""
        x, y = self.columns[index].x, track_y(level)
        half = template.PIN_BAR_WIDTH / 2
        if anchor == "left":
            left = x - half_width(self.columns[index])
        elif anchor == "right":
            left = x + half_width(self.columns[index]) - template.PIN_BAR_WIDTH
        else:
            left = x - half
        bar = (left, y - template.PIN_BAR_HEIGHT / 2, left + template.PIN_BAR_WIDTH, y + template.PIN_BAR_HEIGHT / 2)
        node = ("pin", net)
        self.shape[node] = bar
        self.owner[node] = net
        touched = []
        for other, slot in enumerate(self.columns):
            if slot.x + half_width(slot) > bar[0] and slot.x - half_width(slot) < bar[2]:
                key = ("m1", other, level)
                if self.owner.get(key) not in (None, net):
                    raise RoutingError("pin %s at slot %d level %d lands on %s" % (net, index, level, self.owner[key]))
                self.owner[key] = net
                touched.append(key)
        # keep Metal2 clear of the bar, so that a block's router can land a Via1 anywhere on it
        y = (bar[1] + bar[3]) / 2
        landing = (bar[0] - VIA1_M2[0], y - rules.Mn_a / 2, bar[2] + VIA1_M2[0], y + rules.Mn_a / 2)
        for index in range(len(self.columns)):
            for other in range(1, self.top):
                for key, shape in ((("m2", index, other), self.shape), (("v1", index, other), self.upper)):
                    if key in shape and _space(shape[key], landing) < rules.Mn_b - 1e-9:
                        self.forbidden.add(key)
        self.pins[net] = (bar, level, touched)

    def usable(self, node, net):
        if node in self.forbidden:
            return False
        owner = self.owner.get(node)
        if owner is not None and owner != net:
            return False
        if node[0] == "v1":
            return self.usable(("m1",) + node[1:], net)
        return True

    def neighbours(self, node):
        kind = node[0]
        if kind == "poly":
            index = node[1]
            for other in self.flags.get(index, []) + [index]:
                for level in self.columns[other].vias:
                    yield ("m1", other, level), 0.3
            return
        _, index, level = node
        slot = self.columns[index]
        if kind == "v1":
            yield ("m1", index, level), VIA1_COST / 2
            yield ("m2", index, level), VIA1_COST / 2
            return
        if kind == "m2":
            yield ("v1", index, level), VIA1_COST / 2
            for step in (-1, 1):
                other = index + step
                if 0 <= other < len(self.columns):
                    yield ("m2", other, level), METAL2_COST * abs(self.columns[other].x - slot.x)
            return
        for step in (-1, 1):
            other = index + step
            if 0 <= other < len(self.columns) and (0 < level < self.top or "bridge" in
                                                   (slot.kind, self.columns[other].kind)):
                if ("m1", other, level) in self.shape:
                    yield ("m1", other, level), abs(self.columns[other].x - slot.x)
            if 0 <= level + step <= self.top:
                if (level + step in (0, self.top)) and slot.kind not in ("contact", "bridge"):
                    continue
                yield ("m1", index, level + step), 1.5 * (rules.M1_a + rules.M1_b)
        if 0 < level < self.top:
            yield ("v1", index, level), VIA1_COST / 2
        if slot.kind != "contact" and level in slot.vias:
            yield ("poly", poly_index(index, slot)), 0.3

    def others(self, node, net, used):
        """Other nets on a node, or on nodes or fixed shapes that conflict with it."""
        found = [other for other in used.get(node, ()) if other != net]
        for near in self.near.get(node, ()):
            found += [other for other in used.get(near, ()) if other != net]
            owner = self.owner.get(near)
            if owner is not None and owner != net:
                found.append(owner)
        return found

    def crowded(self, used):
        found = set()
        for node, owners in used.items():
            if len(owners) > 1:
                found.add(node)
            for net in owners:
                if self.others(node, net, used):
                    found.add(node)
        return found

    def route_net(self, net, terminals, used):
        """Join a net's terminals, each a set of nodes, by cheapest paths grown from the first."""
        tree = set(terminals[0])
        edges = set()
        left = [set(group) for group in terminals[1:] if not set(group) & tree]
        while left:
            targets = set().union(*left)
            best = {node: 0.0 for node in tree}
            back = {}
            order = 0
            queue = []
            for node in sorted(tree, key=str):
                queue.append((0.0, order, node))
                order += 1
            heapq.heapify(queue)
            found = None
            while queue:
                cost, _, node = heapq.heappop(queue)
                if cost > best.get(node, math.inf):
                    continue
                if node in targets:
                    found = node
                    break
                for other, step in self.neighbours(node):
                    if other not in self.shape and other[0] != "poly":
                        continue
                    if not self.usable(other, net):
                        continue
                    crowd = len(self.others(other, net, used))
                    total = cost + step + self.history.get(other, 0) + self.present * crowd
                    if total < best.get(other, math.inf) - 1e-12:
                        best[other] = total
                        back[other] = node
                        heapq.heappush(queue, (total, order, other))
                        order += 1
            if found is None:
                raise RoutingError("net %s cannot reach its terminal" % net)
            node = found
            while node not in tree:
                previous = back[node]
                edges.add((previous, node))
                tree.add(node)
                node = previous
            left = [group for group in left if not group & tree]
        return tree, edges

    def route(self, nets):
        """Route every net until no two share or crowd a node; return each net's nodes and edges.

        After the first round only the nets on crowded nodes are ripped up and routed again. The
        error leaves the round with the fewest crowded nodes in self.last, for repair().
        """
        result = {}
        used = {}
        names = sorted(nets, key=lambda name: (-len(nets[name]), name))
        again = list(names)
        best = None
        for round_number in range(ROUNDS):
            self.present = min(PRESENT * GROWTH ** round_number, 1000.0)
            for net in again:
                if net in result:
                    for node in result[net][0]:
                        used[node].discard(net)
                tree, edges = self.route_net(net, nets[net], used)
                result[net] = (tree, edges)
                for node in tree:
                    used.setdefault(node, set()).add(net)
            crowded = self.crowded(used)
            self.last = (result, used, crowded)
            if not crowded:
                return result
            if best is None or len(crowded) < len(best[2]):
                best = ({net: route for net, route in result.items()},
                        {node: set(owners) for node, owners in used.items()}, set(crowded))
            for node in crowded:
                self.history[node] = self.history.get(node, 0) + HISTORY
            again = sorted({net for node in crowded for net in used.get(node, ())})
            random.Random(round_number + SEED).shuffle(again)
        result, used, crowded = best
        self.last = best
        raise UnsettledError("routing did not settle after %d rounds: %d crowded nodes, first %s"
                           % (ROUNDS, len(crowded), sorted(map(str, crowded))[:6]))


def route_graph(router):
    """Every node of the router and the nodes it joins, both ways."""
    graph = {}
    for node in list(router.shape) + sorted({("poly", i) for i, slot in enumerate(router.columns)
                                              if slot.kind in ("gate", "bridge")}):
        if node[0] == "pin":
            continue
        for other, _ in router.neighbours(node):
            if other in router.shape or other[0] == "poly":
                graph.setdefault(node, set()).add(other)
                graph.setdefault(other, set()).add(node)
    return graph


def repair(router, nets, result, crowded, reach=3, budget=200000, rounds=300):
    """Settle the crowded nodes of a near routing exactly, one window of slots at a time.

    Inside a window every net is routed again as a satisfiability problem, its parts outside the window
    kept; each part outside that touches the window, and each terminal inside, must be joined within
    the window. A window that has no answer grows by two slots a side, up to three times.
    """
    from pysat.solvers import Cadical153

    graph = route_graph(router)
    result = {net: (set(tree), set(edges)) for net, (tree, edges) in result.items()}
    spots = sorted({node[1] for node in crowded})
    clusters = []
    for spot in spots:
        if clusters and spot - clusters[-1][1] <= 2 * reach:
            clusters[-1][1] = spot
        else:
            clusters.append([spot, spot])
    for first, last in clusters:
        for grow in range(4):
            low, high = first - reach - 2 * grow, last + reach + 2 * grow
            routes = _window(router, nets, result, graph, low, high, budget, rounds, Cadical153)
            if routes is not None:
                for net, tree in routes.items():
                    outside = {node for node in result[net][0] if not low <= node[1] <= high}
                    keep = outside | tree
                    edges = {(a, b) for a in keep for b in graph.get(a, ()) if b in keep and str(a) < str(b)}
                    result[net] = (keep, edges)
                break
        else:
            raise RoutingError("no routing settles slots %d to %d" % (first, last))
    used = {}
    for net, (tree, _) in result.items():
        for node in tree:
            used.setdefault(node, set()).add(net)
    left = router.crowded(used)
    if left:
        raise RoutingError("repair left %d crowded nodes, first %s" % (len(left), sorted(map(str, left))[:4]))
    return result


def _window(router, nets, result, graph, low, high, budget, rounds, Solver):
    inside = {node for node in graph if low <= node[1] <= high}
    names = sorted(net for net, (tree, _) in result.items()
                   if any(node in inside for node in tree)
                   or any(node in inside for group in nets[net] for node in group))
    fixed = {}
    for net, (tree, _) in result.items():
        for node in tree:
            if node not in inside:
                fixed[node] = net
    variables = {}

    def var(net, node):
        key = (net, node)
        if key not in variables:
            variables[key] = len(variables) + 1
        return variables[key]

    users = {}
    for node in inside:
        if node in router.forbidden:
            continue
        owner = router.owner.get(node)
        for net in names:
            if owner is not None and owner != net:
                continue
            if node[0] == "poly" and router.columns[node[1]].kind == "gate" and owner != net:
                continue
            users.setdefault(node, []).append(net)
    clauses = []
    for node, owner in router.owner.items():
        if node in inside and owner in names:
            clauses.append([var(owner, node)])
    for node, owners in users.items():
        for i, a in enumerate(owners):
            for b in owners[i + 1:]:
                clauses.append([-var(a, node), -var(b, node)])
        for other in router.near.get(node, ()):
            for net in owners:
                if other in inside:
                    if str(node) < str(other):
                        for foe in users.get(other, ()):
                            if foe != net:
                                clauses.append([-var(net, node), -var(foe, other)])
                    owner = router.owner.get(other)
                    if owner is not None and owner != net and other not in users:
                        clauses.append([-var(net, node)])
                else:
                    foe = fixed.get(other) or router.owner.get(other)
                    if foe is not None and foe != net:
                        clauses.append([-var(net, node)])
    # the groups that each net must join inside the window
    groups = {}
    for net in names:
        found = []
        for group in nets[net]:
            part = frozenset(node for node in group if node in inside and node in users and net in users[node])
            if part and all(node in inside for node in group):
                found.append(part)
        outside = {node for node, owner in fixed.items() if owner == net}
        seen = set()
        for node in sorted(outside, key=str):
            if node in seen:
                continue
            part = _component(node, outside, graph)
            seen |= part
            touch = frozenset(other for piece in part for other in graph.get(piece, ())
                              if other in inside and other in users and net in users[other])
            if touch:
                found.append(("part", frozenset(part), touch))
        groups[net] = found
    terminal_nodes = {}
    for net in names:
        needed = set()
        for group in groups[net]:
            if isinstance(group, tuple):
                clauses.append([var(net, node) for node in group[2]])
            else:
                clauses.append([var(net, node) for node in group])
                needed |= group
        terminal_nodes[net] = needed
    for node, owners in users.items():
        for net in owners:
            around = [var(net, other) for other in graph.get(node, ()) if other in users and net in users[other]]
            outside_link = any(fixed.get(other) == net for other in graph.get(node, ()))
            if node in terminal_nodes[net] or outside_link or router.owner.get(node) == net:
                continue
            if len(around) < 2:
                clauses.append([-var(net, node)])
                continue
            clauses.append([-var(net, node)] + around)
            for index in range(len(around)):
                clauses.append([-var(net, node)] + around[:index] + around[index + 1:])
    solver = Solver(bootstrap_with=clauses)
    try:
        for attempt in range(rounds):
            solver.conf_budget(budget)
            answer = solver.solve_limited()
            if not answer:
                return None
            model = set(v for v in solver.get_model() if v > 0)
            taken = {net: {node for (owner, node), v in variables.items() if owner == net and v in model}
                     for net in names}
            cuts = 0
            for net in names:
                pieces = []
                for group in groups[net]:
                    if isinstance(group, tuple):
                        pieces.append(("part", group[1], group[2]))
                    else:
                        pieces.append(("node", group & taken[net], group))
                if len(pieces) < 2:
                    continue
                joined = taken[net] | {node for piece in pieces if piece[0] == "part" for node in piece[1]}
                first = pieces[0]
                start = next(iter(first[1]))
                reached = _component(start, joined, graph)
                for piece in pieces[1:]:
                    if piece[1] and next(iter(piece[1])) in reached:
                        continue
                    begin = next(iter(piece[1]))
                    part = _component(begin, joined, graph)
                    border = {other for node in part for other in graph.get(node, ())
                              if other not in part and other in users and net in users[other]}
                    solver.add_clause([var(net, other) for other in border])
                    cuts += 1
            if not cuts:
                routes = {}
                for net in names:
                    keep = set(taken[net])
                    needed = terminal_nodes[net] | {node for node in keep
                                                    if any(fixed.get(other) == net for other in graph.get(node, ()))}
                    needed |= {node for node in keep if router.owner.get(node) == net}
                    changed = True
                    while changed:
                        changed = False
                        for node in list(keep):
                            if node in needed:
                                continue
                            if sum(1 for other in graph.get(node, ()) if other in keep) <= 1:
                                keep.discard(node)
                                changed = True
                    routes[net] = keep
                return routes
        return None
    finally:
        solver.delete()


def _component(start, nodes, graph):
    found = {start}
    stack = [start]
    while stack:
        node = stack.pop()
        for other in graph.get(node, ()):
            if other in nodes and other not in found:
                found.add(other)
                stack.append(other)
    return found


def terminals(columns):
    """Each signal net's terminals: its contact rows and its gates' poly; a pin bar is added by the cell."""
    found = {}
    for index, slot in enumerate(columns):
        if slot.kind == "contact":
            for net, level in ((slot.n, 0), (slot.p, TRACKS + 1)):
                if net not in SUPPLIES:
                    found.setdefault(net, []).append({(index, level)})
        elif slot.kind == "gate":
            found.setdefault(slot.n, []).append({("poly", index)})
    for key in list(found):
        found[key] = [{("m1",) + node if node[0] != "poly" else node for node in group} for group in found[key]]
    return found


def draw_devices(sheet, placed):
    """Activ of both rows, the gates and the contact rows, with the supply contacts strapped to the rails."""
    for items in placed:
        if isinstance(items, Bridge):
            continue
        strip = [item for item, _ in items]
        for index, (item, (x0, x1)) in enumerate(items):
            if isinstance(item, Contact):
                widths = _contact_widths(strip, index)
                n_top, p_bottom = N_BOTTOM + _height(widths[0]), P_TOP - _height(widths[1])
                sheet.add(p.box("Activ", x0 - rules.Cnt_c, N_BOTTOM, x1 + rules.Cnt_c, n_top),
                          p.box("Activ", x0 - rules.Cnt_c, p_bottom, x1 + rules.Cnt_c, P_TOP))
                for net, (y0, y1) in ((item.n, (N_BOTTOM, n_top)), (item.p, (p_bottom, P_TOP))):
                    contacts, strap = p.contact_row(x0, y0, y1)
                    sheet.add(contacts)
                    if net == "VSS":
                        sheet.wire(net, x0, template.VSS_RAIL[1] - rules.M1_a, x1, strap[3])
                    elif net == "VDD":
                        sheet.wire(net, x0, strap[1], x1, template.VDD_RAIL[0] + rules.M1_a)
                    else:
                        sheet.wire(net, *strap)
                continue
            left = items[index - 1][1][1] if isinstance(strip[index - 1], Gate) else items[index - 1][1][0]
            right = items[index + 1][1][0] if isinstance(strip[index + 1], Gate) else items[index + 1][1][1]
            sheet.add(p.box("Activ", left, N_BOTTOM, right, N_BOTTOM + item.wn),
                      p.box("Activ", left, P_TOP - item.wp, right, P_TOP),
                      p.gate(x0, x1 - x0, N_BOTTOM - rules.Gat_c, P_TOP + rules.Gat_c))


def level_y(slot, level):
    if level == 0:
        return (N_BOTTOM + slot.n_top) / 2
    if level == TRACKS + 1:
        return (slot.p_bottom + P_TOP) / 2
    return track_y(level)


def _close(pieces, space, layer):
    """Merge a net's pieces of one layer and fill every gap and notch narrower than the layer's space.

    Shapes lie on the 5 nm grid, so a reach just under half the space fills a gap of one grid step less
    than the space and leaves a gap of the space open.
    """
    number, datatype = p.layer(layer)
    reach = space / 2 - rules.grid / 50
    merged = gdstk.boolean(pieces, [], "or", precision=1e-5, layer=number, datatype=datatype)
    grown = gdstk.offset(merged, reach, join="miter", precision=1e-5, layer=number, datatype=datatype)
    return gdstk.offset(grown, -reach, join="miter", precision=1e-5, layer=number, datatype=datatype)


def draw_routes(sheet, columns, routes):
    """Metal1, Via1 and Metal2 of every routed net, and a contact with its poly pad wherever a net
    enters a gate or a bridge.

    Each net's Metal2 and each gate's poly are merged with their gaps under the layer's space filled,
    and of two vias of one net closer than V1_b only the first is drawn, because their pads join anyway.
    """
    polys = {}
    for net, (tree, edges) in sorted(routes.items()):
        contacts = set()
        touching = {}
        for a, b in edges:
            if a[0] == "poly" or b[0] == "poly":
                poly, metal = (a, b) if a[0] == "poly" else (b, a)
                touching.setdefault(poly, set()).add(metal)
        links = {}
        for a, b in edges:
            if a[0] == "m1" and b[0] == "m1":
                links.setdefault(a, set()).add(b)
                links.setdefault(b, set()).add(a)
        for poly, metals in touching.items():
            left = set(metals)
            while left:
                start = min(left, key=lambda node: (node[2], node[1]))
                group = _component(start, {node for node in tree if node[0] == "m1"}, links)
                contacts.add(start)
                left -= group
        metal2 = []
        vias = []
        for node in sorted(tree, key=str):
            kind = node[0]
            if kind == "poly":
                continue
            _, index, level = node
            if kind == "m1" and level in (0, TRACKS + 1):
                continue
            x, y = columns[index].x, track_y(level)
            if kind == "m1":
                half = VIA_METAL if node in contacts else WIRE
                sheet.wire(net, x - half, y - WIRE, x + half, y + WIRE)
            elif kind == "v1":
                sheet.wire(net, x - VIA1_M1[0], y - VIA1_M1[1], x + VIA1_M1[0], y + VIA1_M1[1])
                metal2.append(p.box("Metal2", x - VIA1_M2[0], y - VIA1_M2[1], x + VIA1_M2[0], y + VIA1_M2[1]))
                cut = (x - rules.V1_a / 2, y - rules.V1_a / 2, x + rules.V1_a / 2, y + rules.V1_a / 2)
                if all(_space(cut, other) >= rules.V1_b - 1e-9 for other in vias):
                    vias.append(cut)
            else:
                metal2.append(p.box("Metal2", x - rules.Mn_a / 2, y - rules.Mn_a / 2, x + rules.Mn_a / 2, y + rules.Mn_a / 2))
        for cut in vias:
            sheet.add(p.box("Via1", *cut))
        for a, b in edges:
            if a[0] != b[0] or a[0] not in ("m1", "m2"):
                continue
            (_, i, la), (_, j, lb) = a, b
            xa, xb = columns[i].x, columns[j].x
            ya, yb = level_y(columns[i], la), level_y(columns[j], lb)
            if a[0] == "m1":
                sheet.wire(net, min(xa, xb) - WIRE, min(ya, yb) - (WIRE if la == lb else 0),
                           max(xa, xb) + WIRE, max(ya, yb) + (WIRE if la == lb else 0))
            else:
                metal2.append(p.box("Metal2", min(xa, xb), ya - VIA1_M2[1], max(xa, xb), ya + VIA1_M2[1]))
        if metal2:
            sheet.add(_close(metal2, rules.Mn_b, "Metal2"))
        for _, index, level in contacts:
            slot = columns[index]
            x, y = slot.x, track_y(level)
            owner = slot.poly if slot.kind == "flag" else index
            spans = slot.gates or [(x, x)]
            left = min(spans[0][0], x - VIA_POLY)
            right = max(spans[-1][1], x + VIA_POLY)
            polys.setdefault(owner, []).append(p.box("GatPoly", left, y - VIA_POLY, right, y + VIA_POLY))
            sheet.add(p.box("Cont", x - rules.Cnt_a / 2, y - rules.Cnt_a / 2, x + rules.Cnt_a / 2, y + rules.Cnt_a / 2))
    for index, pads in sorted(polys.items()):
        slot = columns[index]
        if slot.kind == "bridge":
            heights = [pad.bounding_box()[0][1] for pad in pads] + [pad.bounding_box()[1][1] for pad in pads]
            pads = pads + [p.box("GatPoly", slot.x - VIA_POLY, min(heights), slot.x + VIA_POLY, max(heights))]
        else:
            pads = pads + [p.gate(x0, x1 - x0, N_BOTTOM - rules.Gat_c, P_TOP + rules.Gat_c) for x0, x1 in slot.gates]
        sheet.add(_close(pads, rules.Gat_b, "GatPoly"))


def close_metal1(sheet):
    """Fill the gaps and notches narrower than M1_b within each net's Metal1."""
    for net, pieces in sheet.metal.items():
        sheet.metal[net] = _close(pieces, rules.M1_b, "Metal1")


def draw_pins(sheet, router):
    for net, (shape, level, _) in sorted(router.pins.items()):
        sheet.wire(net, *shape)
        sheet.add(p.pin(net, *shape))
