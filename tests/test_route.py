import copy
import heapq
import itertools
from types import SimpleNamespace

import klayout.db as db
import pytest

from conftest import CVSL, CVSL_GENERATOR, CVSL_NETLIST, ROOT, with_router
from epsom import graph as graph_module, route, synth
from epsom.geometry import Box, Spacing, contact_shapes
from epsom.netlist import read
from epsom.synth import placements


def li1_pitch(rules):
    return rules.rule_nm("li.1") + rules.rule_nm("li.3")


# CONFLICTS

def close_pairs(grid, rules):
    """Neighbouring vertical tracks closer than the li1 pitch."""
    return [(a, b) for a, b in zip(grid.xs, grid.xs[1:]) if b - a < li1_pitch(rules)]


def test_tracks_closer_than_the_li1_pitch_conflict(routed, rules):
    _, _, grid = routed
    pairs = close_pairs(grid, rules)
    assert pairs
    for (a, b), y in itertools.product(pairs, grid.ys):
        assert ("li1", b, y) in grid.resources[("li1", a, y)].conflicts
        assert ("li1", a, y) in grid.resources[("li1", b, y)].conflicts


def test_tracks_a_pitch_apart_do_not_conflict(routed, rules):
    _, _, grid = routed
    y = grid.ys[0]
    for a, b in itertools.combinations(grid.xs, 2):
        if abs(a - b) >= li1_pitch(rules):
            assert ("li1", b, y) not in grid.resources[("li1", a, y)].conflicts


def test_no_two_nets_use_conflicting_resources(routed):
    _, routing, grid = routed
    owners = {}
    for net, names in routing.wires.items():
        for name in names:
            owners.setdefault(name, set()).add(net)
    for net, names in routing.wires.items():
        for name in names:
            resource = grid.resources[name]
            assert owners[name] == {net}, name
            assert resource.blocked <= {net}, name
            for other in resource.conflicts:
                assert owners.get(other, set()) <= {net}, (name, other)


# CONFLICT INDEX

def pairwise(resources, rules):
    """Conflicts by a test of every pair of shapes, as the index replaced."""
    spacing = Spacing(rules)
    found = {name: set() for name in resources}
    for a, b in itertools.combinations(resources.values(), 2):
        if any(spacing.conflict(first, second) for first in a.shapes for second in b.shapes):
            found[a.name].add(b.name)
            found[b.name].add(a.name)
    return {name: sorted(names) for name, names in found.items()}


def test_conflict_index_agrees_with_pairwise_tests(inverter_placement, rules):
    """An inverter's grid with met1 on every level, and two poly nodes beside one of its
    poly nodes: one just inside poly.2, the largest spacing, and one just past it."""
    placement = inverter_placement
    grid = route.Grid(placement, rules, met1="levels")
    space = rules.rule_nm("poly.2")
    assert space == max(Spacing(rules).values.values())
    resources = copy.deepcopy(grid.resources)
    node = next(r for r in resources.values() if r.name[0] == "poly")
    box = node.shapes[0]
    added = []
    for gap in (space - 1, space):
        shape = Box("poly", box.right + gap, box.bottom + 3, box.right + gap + 170, box.top + 3)
        added.append(("poly", box.right + gap + 85, box.bottom + 88))
        resources[added[-1]] = route.Resource(added[-1], [shape], 0.1)
    graph_module.ConflictIndex(rules).conflicts(resources, {}, placement.npc)
    expected = pairwise(resources, rules)
    assert {name: r.conflicts for name, r in resources.items()} == expected
    inside, past = added
    assert node.name in expected[inside] and node.name not in expected[past]


def test_blockages_agree_with_pairwise_tests(routed, rules):
    placement, _, grid = routed
    spacing = Spacing(rules)
    for name, resource in grid.resources.items():
        near = {net for net, boxes in grid.fixed.items() for box in boxes
                if any(spacing.conflict(shape, box) for shape in resource.shapes)}
        assert resource.blocked == near, name


# PATH SEARCH

def search_by_names(grid, net, sources, targets, usage, history, present, defects=(), used=()):
    """The path search as it stood before it walked numbers: a queue of (cost, name)."""
    distance, previous, queue = {}, {}, []

    def step(name):
        crowd = route._others(grid, name, net, usage) + (name in defects)
        return grid.resources[name].cost * (1 + history[name]) * (1 + present * crowd)

    for name in sorted(sources):
        if grid.usable(name, net):
            distance[name] = 0.0 if name in used else step(name)
            heapq.heappush(queue, (distance[name], name))
    while queue:
        cost, name = heapq.heappop(queue)
        if cost > distance.get(name, float("inf")):
            continue
        if name in targets:
            reached, path = name, set()
            while name in previous:
                path.add(name)
                name = previous[name]
            path.add(name)
            return reached, path
        for other in grid.resources[name].neighbours:
            if not grid.usable(other, net):
                continue
            total = cost + step(other)
            if total < distance.get(other, float("inf")):
                distance[other] = total
                previous[other] = name
                heapq.heappush(queue, (total, other))
    return None, None


def graph(costs, links):
    resources = {name: route.Resource(name, [], cost) for name, cost in costs.items()}
    for a, b in links:
        resources[a].neighbours.append(b)
        resources[b].neighbours.append(a)
    return SimpleNamespace(resources=resources,
                           usable=lambda name, net: resources[name].blocked <= {net})


def both_searches(grid, sources, targets, usage=None, defects=()):
    history = {name: 0.0 for name in grid.resources}
    usage = usage or {}
    arguments = (grid, "A", set(sources), {name: 0 for name in targets}, usage, history, 1.0,
                 set(defects))
    return route._search(*arguments), search_by_names(*arguments)


@pytest.mark.parametrize("upper, lower", [(1.0, 2.0), (2.0, 1.0)], ids=["upper", "lower"])
def test_search_takes_the_cheaper_of_two_paths_as_before(upper, lower):
    grid = graph({"s": 0.1, "up": upper, "down": lower, "t": 0.1},
                 [("s", "up"), ("up", "t"), ("s", "down"), ("down", "t")])
    new, old = both_searches(grid, ["s"], ["t"])
    assert new == old
    assert new[1] == {"s", "t", "up" if upper < lower else "down"}


def test_search_breaks_a_tie_by_name_as_before():
    for first, second in (("a", "b"), ("b", "a")):
        grid = graph({"s": 0.1, first: 1.0, second: 1.0, "t": 0.1},
                     [("s", first), (first, "t"), ("s", second), (second, "t")])
        new, old = both_searches(grid, ["s"], ["t"])
        assert new == old == ("t", {"s", "a", "t"})


def test_search_over_a_lattice_of_equal_steps_as_before():
    """A 5 x 5 lattice of unit steps, many paths of equal cost, one node blocked for
    the net, one used by another net and one a defect of its own."""
    names = {(i, j): f"n{i}{j}" for i in range(5) for j in range(5)}
    links = [(names[i, j], names[i + di, j + dj]) for i in range(5) for j in range(5)
             for di, dj in ((1, 0), (0, 1)) if i + di < 5 and j + dj < 5]
    grid = graph({name: 1.0 for name in names.values()}, links)
    grid.resources["n22"].blocked = {"B"}
    for sources, targets in ((["n00"], ["n44"]), (["n04", "n40"], ["n22", "n44"]),
                             (["n13"], ["n31", "n30"])):
        for usage, defects in (({}, ()), ({"n11": {"B"}}, ("n33",))):
            new, old = both_searches(grid, sources, targets, usage, defects)
            assert new == old, (sources, targets, usage)


def by_names(usage):
    """Nets on each resource, by name, as the search by names reads them."""
    return {name: set(nets) for name, nets in usage.items()}


def test_search_on_a_real_grid_agrees_with_the_search_by_names(routed):
    """The CVSL NAND2's routing booked on its grid, history on every third resource and a
    defect on each net, searched from each net's first terminal to its second."""
    _, routing, grid = routed
    numbered = route.Numbered(grid)
    usage = route.Usage(grid, numbered)
    for net, names in sorted(routing.wires.items()):
        for name in names:
            usage.add(name, net)
    history = {name: (index % 3) * 0.5 for index, name in enumerate(numbered.names)}
    for net, groups in sorted(grid.terminals.items()):
        sources = set(groups[0][0])
        targets = {name: 0 for name in groups[1][0]}
        defects = {sorted(routing.wires[net])[0]}
        new = route._search(grid, net, sources, targets, usage, history, 2.0, defects,
                            numbered=numbered)
        old = search_by_names(grid, net, sources, targets, by_names(usage), history, 2.0,
                              defects)
        assert new == old, net
        assert new[0] is not None


def test_usage_counts_agree_with_a_count_by_names_as_nets_come_and_go(routed):
    _, routing, grid = routed
    usage = route.Usage(grid)
    booked = sorted((net, name) for net, names in routing.wires.items() for name in names)
    for net, name in booked:
        usage.add(name, net)
    for net, name in booked[::2]:
        usage.remove(name, net)
    counted = by_names(usage)
    for name in sorted(grid.resources):
        for net in sorted(routing.wires):
            assert (usage.others(usage.numbered.number[name], net)
                    == route._others(grid, name, net, counted)), (name, net)


# UNROUTABLE CASES

def test_too_few_iterations_is_an_error(routed, rules, cvsl_pins):
    placement, routing, _ = routed
    assert routing.iterations > 1
    with pytest.raises(route.Unroutable):
        route.route(placement, with_router(rules, iterations=1))


def test_synthesis_that_routes_nothing_fails_without_a_gds(monkeypatch, tmp_path, cvsl_placements,
                                                           rules):
    tried = []

    def unroutable(placement, rules, runs=None, grids=route.GRIDS):
        tried.append(placement.sites)
        raise route.Unroutable("no free track")

    monkeypatch.setattr(synth.route, "route", unroutable)
    with pytest.raises(synth.SynthesisError, match="no free track"):
        synth.synthesise(CVSL_NETLIST, CVSL, tmp_path, CVSL_GENERATOR)
    # A failure without sharing leaves nothing to spread, so each placement is routed
    # once, at its own width.
    assert tried == [p.sites for p in cvsl_placements]
    assert [path.name for path in tmp_path.iterdir()] == [f"{CVSL}.json"]


def test_placements_wider_than_the_least_are_offered_met1_at_once(monkeypatch, tmp_path,
                                                                 cvsl_placements):
    offered = []

    def unroutable(placement, rules, runs=None, grids=route.GRIDS):
        offered.append((placement.sites, [met1 for met1, _ in grids]))
        raise route.Unroutable("no free track")

    monkeypatch.setattr(synth.route, "route", unroutable)
    with pytest.raises(synth.SynthesisError):
        synth.synthesise(CVSL_NETLIST, CVSL, tmp_path, CVSL_GENERATOR)
    least = cvsl_placements[0].sites
    assert {sites for sites, _ in offered} > {least}
    for sites, grids in offered:
        assert grids == ([False, "rows", "levels"] if sites == least else ["rows", "levels"])


def test_placement_that_does_not_route_is_reported(monkeypatch, tmp_path, cvsl_placements,
                                                   synthesised):
    tried = []

    def first_fails(placement, rules, runs=None, grids=route.GRIDS):
        tried.append(placement)
        if len(tried) == 1:
            raise route.Unroutable("no free track")
        return synthesised.routing

    monkeypatch.setattr(synth.route, "route", first_fails)
    monkeypatch.setattr(synth.draw, "draw", lambda *arguments: None)
    report, _ = synth.synthesise(CVSL_NETLIST, CVSL, tmp_path, CVSL_GENERATOR)
    assert len(tried) == 2
    assert report["width_sites"] == tried[1].sites
    assert report["attempts"][0]["placement"] == 1
    assert report["search"]["chosen_placement"] == 2


# OWN CHECK

def wiring(**nets):
    """A routing of the given nets, each a list of (layer, left, bottom, right, top) in nm."""
    layers = {net: {layer: db.Region() for layer in ("li1", "mcon", "met1")} for net in nets}
    for net, boxes in nets.items():
        for layer, *box in boxes:
            layers[net][layer].insert(db.Box(*box))
    return route.Routing(layers, 1, 0, 0, {})


def li1_pair(rules, space):
    width = rules.rule_nm("li.1")
    return wiring(A=[("li1", 0, 0, width, 1000)],
                  B=[("li1", width + space, 0, 2 * width + space, 1000)])


def test_check_passes_li1_at_the_spacing(rules):
    route.measure(li1_pair(rules, rules.rule_nm("li.3")), rules)


def test_check_fails_li1_under_the_spacing(rules):
    with pytest.raises(route.RouteError, match=r"li\.3"):
        route.measure(li1_pair(rules, rules.rule_nm("li.3") - 2 * rules.grid_nm), rules)


def test_check_fails_a_short(rules):
    width = rules.rule_nm("li.1")
    shorted = wiring(A=[("li1", 0, 0, width, 1000)], B=[("li1", width // 2, 0, width * 2, 1000)])
    with pytest.raises(route.RouteError, match="short on li1 between A and B"):
        route.measure(shorted, rules)


def met1_piece(rules, steps):
    """A met1 wire of met1.1 width, as short as met1.6 allows on the grid, plus some grid steps."""
    width, grid = rules.rule_nm("met1.1"), rules.grid_nm
    area = round(rules.rule("met1.6") * 1e6)
    length = (-(-area // (width * grid)) + steps) * grid
    return wiring(A=[("met1", 0, 0, length, width)])


def test_check_passes_met1_of_the_least_area(rules):
    route.measure(met1_piece(rules, 0), rules)


def test_check_fails_met1_under_the_least_area(rules):
    with pytest.raises(route.RouteError, match=r"met1\.6"):
        route.measure(met1_piece(rules, -1), rules)


def test_check_fails_met1_under_the_spacing(rules):
    width, space = rules.rule_nm("met1.1"), rules.rule_nm("met1.2") - rules.grid_nm
    long = 2000
    close = wiring(A=[("met1", 0, 0, long, width)], B=[("met1", 0, width + space, long, 2 * width + space)])
    with pytest.raises(route.RouteError, match=r"met1\.2"):
        route.measure(close, rules)


@pytest.mark.parametrize("shift", [0, 1, 17], ids=["touching", "overlapping", "half over"])
def test_check_fails_two_mcons_of_one_net_that_meet(rules, shift):
    size, grid = rules.rule_nm("ct.1"), rules.grid_nm
    second = size - shift * grid
    pads = [("li1", -200, -200, 2 * size + 200, size + 200),
            ("met1", -200, -200, 2 * size + 200, size + 200),
            ("mcon", 0, 0, size, size), ("mcon", second, 0, second + size, size)]
    with pytest.raises(route.RouteError, match=r"ct\.1: mcon of"):
        route.measure(wiring(A=pads), rules)


@pytest.mark.parametrize("longer, fails", [(0, False), (1, True)])
def test_check_of_one_mcon_against_ct_1(rules, longer, fails):
    size, grid = rules.rule_nm("ct.1"), rules.grid_nm
    pads = [("li1", -200, -200, size + 200, size + 200),
            ("met1", -200, -200, size + 200, size + 200),
            ("mcon", 0, 0, size + longer * grid, size)]
    if fails:
        with pytest.raises(route.RouteError, match=r"ct\.1: mcon of"):
            route.measure(wiring(A=pads), rules)
    else:
        route.measure(wiring(A=pads), rules)


def test_check_fails_li1_under_the_width(rules):
    narrow = wiring(A=[("li1", 0, 0, rules.rule_nm("li.1") - rules.grid_nm, 1000)])
    with pytest.raises(route.RouteError, match=r"li\.1"):
        route.measure(narrow, rules)


@pytest.mark.parametrize("space, fails", [(0, False), (-1, True)])
def test_check_of_mcon_spacing(rules, space, fails):
    size, grid = rules.rule_nm("ct.1"), rules.grid_nm
    gap = rules.rule_nm("ct.2") + space * grid
    pads = [("li1", -200, -200, 2 * size + gap + 200, size + 200),
            ("met1", -200, -200, 2 * size + gap + 200, size + 200),
            ("mcon", 0, 0, size, size), ("mcon", size + gap, 0, 2 * size + gap, size)]
    if fails:
        with pytest.raises(route.RouteError, match=r"ct\.2"):
            route.measure(wiring(A=pads), rules)
    else:
        route.measure(wiring(A=pads), rules)


def test_check_passes_the_real_routing(routed, rules):
    _, routing, _ = routed
    route.measure(routing, rules)


# STATISTICS

def test_statistics_by_hand():
    wires = {
        "A": [("li1", 230, 510), ("li1h", 230, 690, 510), ("via", 690, 510),
              ("met1h", 690, 1150, 510), ("met1v", 1150, 510, 850)],
        "B": [("li1v", 1610, 1530, 1870), ("li1v", 1610, 1870, 2210)],
    }
    # li1 460, met1 460 and 340, li1 340 and 340; met1 in two segments
    assert route.statistics(wires) == (2, 460 + 460 + 340 + 340 + 340)


# PIN ACCESS AND MET1

def met1_near_landings(routing, rules):
    """met1 of every net that comes within met1.2 of another pin's chosen access landing."""
    near = []
    for pin, point in routing.access.items():
        box = db.Region(db.Box(point.met1.left, point.met1.bottom, point.met1.right, point.met1.top))
        for net, layers in routing.layers.items():
            if net in route.POWER_NETS or net == pin:
                continue
            if (layers["met1"].separation_check(box, rules.rule_nm("met1.2")).count()
                    or not layers["met1"].interacting(box).is_empty()):
                near.append((net, pin))
    return near


def test_every_pin_has_a_chosen_access_point_clear_of_other_met1(routed, rules, cvsl_pins):
    _, routing, _ = routed
    assert sorted(routing.access) == sorted(cvsl_pins)
    assert met1_near_landings(routing, rules) == []


def test_landings_are_never_drawn(routed):
    # A pin whose access point carries no via of its own shows whether the landing was drawn.
    _, routing, _ = routed
    bare = [pin for pin, point in routing.access.items()
            if ("via", point.x, point.y) not in routing.wires[pin]]
    assert bare
    for pin in bare:
        point = routing.access[pin]
        landing = db.Region(db.Box(point.met1.left, point.met1.bottom, point.met1.right,
                                   point.met1.top))
        assert (landing - routing.layers[pin]["met1"]).area() > 0


def test_met1_and_mcon_keep_half_their_spacing_from_the_cell_sides(routed, rules):
    _, _, grid = routed
    width = grid.placement.width
    half = {"met1": rules.rule_nm("met1.2") // 2, "mcon": rules.rule_nm("ct.2") // 2}
    offered = [(name, box) for name, resource in grid.resources.items() if name[0] != "access"
               for box in resource.shapes if box.layer in half]
    assert offered
    for name, box in offered:
        assert box.left >= half[box.layer] and box.right <= width - half[box.layer], name


def test_li1_alone_routes_where_it_can(rules):
    nand2 = ROOT / "tests" / "cases" / "gates" / "nand2.cdl"
    placement = placements(read(nand2, "nand2", rules), rules, ["A", "B", "Y"])[0]
    routing = route.route(placement, rules)
    assert not routing.met1_offered
    assert routing.met1_area == 0 and routing.met1_segments == 0
    route.measure(routing, rules)


def test_aoi22_that_the_own_check_refused_now_routes(rules):
    # Before the router measured each net's own wiring while it negotiated, this
    # case ended in the router's check with li1 narrower than li.1.
    aoi22 = ROOT / "tests" / "cases" / "gates" / "aoi22.cdl"
    pins = ["A1", "A2", "B1", "B2", "Y"]
    found = placements(read(aoi22, "aoi22", rules), rules, pins)
    routing = next(r for r in (try_route(p, rules) for p in found) if r)
    route.measure(routing, rules)


def try_route(placement, rules):
    try:
        return route.route(placement, rules)
    except route.Unroutable:
        return None


# OWN WIRING

class Wiring:
    """A routing graph of two li1 pieces of net A, for the net's own defects."""

    def __init__(self, rules, second):
        self.rules = rules
        self.fixed = {}
        self.npc = {}
        self.placement = SimpleNamespace(npc=(975, 1345))
        self.resources = {
            "first": route.Resource("first", [Box("li1", 0, 0, 170, 1000)], 1.0),
            "second": route.Resource("second", [Box("li1", *second)], 1.0)}


@pytest.mark.parametrize("second, defective", [
    ((270, 0, 440, 1000), True),
    ((340, 0, 510, 1000), False),
    ((0, 900, 440, 1070), False),
    ((100, 950, 440, 1120), True),
    ((250, 1080, 420, 1250), True),
], ids=["side by side under li.3", "at li.3", "joined widely", "joined by a neck",
        "corner under li.3"])
def test_own_wiring_with_a_notch_or_neck_is_a_defect(rules, second, defective):
    grid = Wiring(rules, second)
    found = route._defects(grid, "A", ["first", "second"])
    assert bool(found) is defective


# POLY CONTACTS

@pytest.mark.parametrize("step, conflict", [(540, False), (535, True)])
def test_two_contacts_stacked_in_one_column_at_the_least_legal_distance(rules, step, conflict):
    lower = contact_shapes(1000, 1020, rules)
    upper = contact_shapes(1000, 1020 + step, rules)
    spacing = Spacing(rules)
    found = any(spacing.conflict(a, b) for a in lower for b in upper)
    assert found is conflict
    assert any(spacing.conflict(b, a) for a in lower for b in upper) is conflict


def test_no_contact_is_offered_within_licon_14_of_diffusion(routed, rules):
    _, _, grid = routed
    space = rules.rule_nm("licon.14")
    offered = {(name[1], name[2]) for name in grid.resources if name[0] == "contact"}
    assert offered
    refused = 0
    for x, y in grid.poly_nodes:
        licon = contact_shapes(x, y, rules)[0]
        close = any(licon.distance(d) < space for d in grid.diffusion)
        if close:
            assert (x, y) not in offered
            refused += 1
    assert refused


def test_every_offered_contact_keeps_its_rules(routed, rules):
    _, _, grid = routed
    r = rules.rule_nm
    for name in grid.resources:
        if name[0] != "contact":
            continue
        licon, pad, _, npc = contact_shapes(name[1], name[2], rules)
        assert all(pad.distance(d) >= r("poly.4") for d in grid.diffusion)
        assert all(npc.distance(g) >= r("npc.4") for g in grid.gates)
        assert all(npc.distance(c) >= r("licon.4") for c in grid.licons)


class Stub:
    def __init__(self, width, npc, contacts):
        self.width = width
        self.npc = npc
        self.contacts = contacts


def drawn_npc(rules, width, contacts):
    from epsom import draw, pcells
    pcells.register()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nokit")
    stub = Stub(width, (975, 1345), contacts)
    draw._contacts(top, layout, rules, stub, stub)
    layout.cleanup()
    return db.Region(top.begin_shapes_rec(layout.find_layer(*rules.layer("npc")))).merged()


# The npc of a contact at 1.19 stands 0.03 um out of the strip, one at 1.80 stands
# npc.2 clear above it, one at 1.795 just under npc.2. Near the sides the cases
# put the npc's edge at npc.2 and a grid step under it from either side.
@pytest.mark.parametrize("x, y", [
    (185, 1700), (600, 1700), (600, 2050),
    (185 + 265, 1190), (185 + 270, 1190), (2300 - 185 - 265, 1190), (2300 - 185 - 270, 1190),
    (1150, 1345 + 270 + 185), (1150, 1345 + 265 + 185)])
def test_contact_npc_merges_with_the_strip_or_keeps_npc_2(rules, x, y):
    npc = drawn_npc(rules, 2300, [("A", x, y, False)])
    space = rules.rule_nm("npc.2")
    assert npc.space_check(space).is_empty()
    assert npc.bbox().left >= 0 and npc.bbox().right <= 2300
    # The cell beside itself, as placed and mirrored, meets its neighbour's npc cleanly.
    for mirrored in (False, True):
        other = npc.transformed(db.Trans(db.Trans.M90, 4600, 0) if mirrored else db.Trans(2300, 0))
        assert (npc + other).merged().space_check(space).is_empty(), mirrored


def test_own_contacts_closer_than_licon_2_are_a_defect(rules):
    # Pads 0.30 um apart merge, so only their licons, 0.13 um apart, are too close;
    # a third contact stands well clear of both.
    grid = Wiring(rules, (0, 0, 170, 1000))
    names = [("contact", 3000, y) for y in (1160, 1460, 2460)]
    for name in names:
        grid.resources[name] = route.Resource(name, list(contact_shapes(3000, name[2], rules)), 1.0)
        grid.npc[name] = contact_shapes(3000, name[2], rules)[3]
    found = route._defects(grid, "A", names)
    assert found == set(names[:2])


@pytest.mark.parametrize("apart, defective", [(0, False), (-1, True), (1, False)],
                         ids=["at ct.2", "a grid step under", "a grid step over"])
def test_own_vias_closer_than_ct_2_are_a_defect(rules, apart, defective):
    """Three mcons of one net on one level: the first two overlap, the third stands
    ct.2, a grid step less or a grid step more from the second."""
    size, space, step = rules.rule_nm("ct.1"), rules.rule_nm("ct.2"), rules.grid_nm
    grid = Wiring(rules, (0, 0, 170, 1000))
    xs = [3000, 3000 + size - 55, 3000 + 2 * size - 55 + space + apart * step]
    names = [("via", x, 2210) for x in xs]
    for name in names:
        mcon = Box.around("mcon", name[1], name[2], size // 2, size // 2)
        grid.resources[name] = route.Resource(name, [mcon], 0.6)
    found = route._defects(grid, "A", names)
    assert found == (set(names) if defective else set(names[:2]))


def test_every_poly_jog_of_the_grid_is_drawn_clean(routed, rules):
    _, _, grid = routed
    jogs = [name for name in grid.resources if name[0] == "polyh"]
    assert jogs
    for name in jogs:
        _, x1, x2, y = name
        region = route._region(grid.resources[name].shapes + grid.resources[("poly", x1, y)].shapes
                               + grid.resources[("poly", x2, y)].shapes, "poly")
        narrow, close = route._narrow_and_close(region, "poly", rules)
        assert narrow.is_empty() and close.is_empty(), name


# THE KIT'S AOI21 AT ITS OWN WIDTH

@pytest.fixture(scope="module")
def kit_a21oi_1(tmp_path_factory, rules):
    from epsom import width
    folder = tmp_path_factory.mktemp("kit_a21oi_1")
    kit_cdl, _ = width.kit_files()
    body = width.kit_subcircuit(kit_cdl.read_text(), "a21oi_1")
    netlist = folder / "kit_a21oi_1.cdl"
    netlist.write_text(body.replace(f"{width.KIT}__a21oi_1", "kit_a21oi_1", 2) + "\n")
    generator = width.generator_for(netlist, "kit_a21oi_1", rules)
    report, _ = synth.synthesise(netlist, "kit_a21oi_1", folder / "out", generator, rules)
    return report


def test_kit_a21oi_1_circuit_routes_at_the_kits_four_sites(kit_a21oi_1):
    assert kit_a21oi_1["width_sites"] == 4


# A listed miss: at 4 sites every gate's contact stands on its own column at the one
# height the band holds, 0.25 um apart in li1, and no place kept for a contact lies
# poly.2 clear of the next column, so Y crosses on met1.
@pytest.mark.xfail(reason="Y crosses between the rows on met1, not in li1", strict=False)
def test_kit_a21oi_1_takes_y_across_the_rows_in_li1(kit_a21oi_1):
    assert kit_a21oi_1["router"]["met1_area_um2"] == 0


@pytest.mark.parametrize("side_gap, reaches_side", [(270, False), (265, True)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_npc_out_of_the_strip_runs_to_a_side_under_npc_2(rules, side_gap, reaches_side, side):
    npc = contact_shapes(1150, 1190, rules)[3]
    half = (npc.right - npc.left) // 2
    x = side_gap + half if side == "left" else 2300 - side_gap - half
    drawn = route.npc_drawn(contact_shapes(x, 1190, rules)[3], (975, 1345), 2300, rules)
    edge = drawn.left if side == "left" else 2300 - drawn.right
    assert (edge == 0) is reaches_side


@pytest.mark.parametrize("gap, filled", [(270, False), (265, True)])
def test_npc_under_npc_2_above_the_strip_is_filled_to_it(rules, gap, filled):
    npc = contact_shapes(1150, 0, rules)[3]
    y = 1345 + gap + npc.top
    drawn = route.npc_drawn(contact_shapes(1150, y, rules)[3], (975, 1345), 2300, rules)
    assert (drawn.bottom == 1345) is filled


def test_npc_island_near_a_side_cannot_be_drawn(rules):
    npc = contact_shapes(0, 0, rules)[3]
    y = 1345 + 270 + npc.top
    assert route.npc_drawn(contact_shapes(npc.top + 100, y, rules)[3], (975, 1345), 2300,
                           rules) is None


def npc_pairs(rules, first, second):
    return route.npc_clashes({"a": first, "b": second}, (975, 1345), rules)


# Boxes 370 nm square above the npc strip; the second stands beside the first, 110 nm
# clear in x, lifted by the given height, or across its corner.
@pytest.mark.parametrize("lift, gap, clash", [
    (0, 110, False), (100, 110, False), (105, 110, True), (370 + 100, 110, True),
    (370 + 270, 0, False), (100, 270, False)],
    ids=["level", "overlap of npc.1", "overlap under npc.1", "across a corner",
         "npc.2 above", "npc.2 beside"])
def test_npc_that_would_close_into_a_narrow_piece_clashes(rules, lift, gap, clash):
    first = Box("npc", 0, 1700, 370, 2070)
    second = Box("npc", 370 + gap, 1700 + lift, 740 + gap, 2070 + lift)
    assert bool(npc_pairs(rules, first, second)) == clash
    assert bool(npc_pairs(rules, second, first)) == clash


def test_npc_joined_to_the_strip_never_clashes(rules):
    first = Box("npc", 0, 1000, 370, 1370)
    second = Box("npc", 480, 1200, 850, 1570)
    assert npc_pairs(rules, first, second) == []


# TERMINALS THAT OTHER NETS NEED

@pytest.mark.parametrize("crowded, start", [("first", "second"), ("second", "first")])
def test_a_terminal_node_that_another_net_uses_costs_the_net(crowded, start):
    """Two nodes of one terminal, each a step from b; another net uses one of them."""
    names = ["first", "second", "b"]
    resources = {name: route.Resource(name, [], 1.0) for name in names}
    for node in ("first", "second"):
        resources[node].neighbours.append("b")
    grid = SimpleNamespace(resources=resources, usable=lambda name, net: True)
    history = {name: 0.0 for name in names}
    usage = {crowded: {"B"}}
    _, path = route._search(grid, "A", {"first", "second"}, {"b": 0}, usage, history, 1.0)
    assert path == {start, "b"}
    _, used = route._search(grid, "A", {"first", "second"}, {"b": 0}, usage, history, 1.0,
                            used={crowded})
    assert used == {crowded, "b"}
