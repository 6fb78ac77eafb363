import copy
import itertools

import klayout.db as db
import pytest

from conftest import CVSL, CVSL_GENERATOR, CVSL_NETLIST, ROOT
from epsom import place, route, synth
from epsom.geometry import Box
from epsom.netlist import read
from epsom.rules import Rules, nm


@pytest.fixture(scope="module")
def routed(synthesised):
    """The placement, routing and routing grid that the synthesis of the CVSL NAND2 drew."""
    return synthesised.placement, synthesised.routing, synthesised.grid


def with_router(rules, **values):
    table = copy.deepcopy(rules.table)
    table["router"].update(values)
    return Rules(rules.path, table)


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


# UNROUTABLE CASES

def test_too_few_iterations_is_an_error(routed, rules, cvsl_pins):
    placement, routing, _ = routed
    assert routing.iterations > 1
    with pytest.raises(route.Unroutable):
        route.route(placement, with_router(rules, iterations=1))


def test_blocked_poly_contact_is_an_error(routed, rules, cvsl_pins):
    placement, _, _ = routed
    blocked = copy.deepcopy(placement)
    first, second = next((a, b) for a, b in zip(blocked.columns, blocked.columns[1:])
                         if a.net != b.net and a.pad_row == b.pad_row)
    # Moved half an li1 pitch from its neighbour, the contact's li1 overlaps the neighbour's.
    second.pad_x = first.pad_x + li1_pitch(rules) // 2
    with pytest.raises(route.Unroutable, match="blocked"):
        route.route(blocked, rules)


def test_synthesis_that_routes_nothing_fails_without_a_gds(monkeypatch, tmp_path, cvsl_placements):
    tried = []

    def unroutable(placement, rules):
        tried.append(placement.sites)
        raise route.Unroutable("no free track")

    monkeypatch.setattr(synth.route, "route", unroutable)
    with pytest.raises(synth.SynthesisError, match="no free track"):
        synth.synthesise(CVSL_NETLIST, CVSL, tmp_path, CVSL_GENERATOR)
    assert tried == [p.sites for p in cvsl_placements] + [cvsl_placements[0].sites + 1]
    assert list(tmp_path.iterdir()) == []


def test_placement_that_does_not_route_is_reported(monkeypatch, tmp_path, cvsl_placements,
                                                   synthesised):
    tried = []

    def first_fails(placement, rules):
        tried.append(placement)
        if len(tried) == 1:
            raise route.Unroutable("no free track")
        return synthesised.routing

    monkeypatch.setattr(synth.route, "route", first_fails)
    monkeypatch.setattr(synth.draw, "draw", lambda *arguments: None)
    report, _ = synth.synthesise(CVSL_NETLIST, CVSL, tmp_path, CVSL_GENERATOR)
    assert len(tried) == 2
    assert report["width_sites"] == tried[1].sites
    assert {"placement": 1, "sites": tried[0].sites,
            "cause": "not routed: no free track"} in report["widenings"]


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

def met1_near_landings(routing, landings, rules):
    """met1 pieces of the routed nets that come within met1.2 of a pin's access landing."""
    near = []
    for net, layers in routing.layers.items():
        if net in route.POWER_NETS:
            continue
        for landing in landings:
            box = db.Region(db.Box(landing.left, landing.bottom, landing.right, landing.top))
            if (layers["met1"].separation_check(box, rules.rule_nm("met1.2")).count()
                    or not layers["met1"].interacting(box).is_empty()):
                near.append((net, landing))
    return near


def test_met1_keeps_clear_of_reserved_access_landings(routed, rules):
    placement, routing, _ = routed
    assert routing.met1_area > 0
    landings = [point.met1 for point in placement.access.values()]
    assert met1_near_landings(routing, landings, rules) == []


def test_without_the_reservation_met1_comes_near_a_landing(routed, rules):
    placement, _, _ = routed
    landings = [point.met1 for point in placement.access.values()]
    bare = copy.deepcopy(placement)
    bare.access = {}
    assert met1_near_landings(route.route(bare, rules), landings, rules)


def test_li1_alone_routes_where_it_can(rules):
    nand2 = ROOT / "tests" / "cases" / "gates" / "nand2.cdl"
    placement = place.place(read(nand2, "nand2", rules), rules, ["A", "B", "Y"])[0]
    routing = route.route(placement, rules)
    assert not routing.met1_offered
    assert routing.met1_area == 0 and routing.met1_segments == 0
    route.measure(routing, rules)


def test_aoi22_that_the_own_check_refused_now_routes(rules):
    # Before the router measured each net's own wiring while it negotiated, this
    # case ended in the router's check with li1 narrower than li.1.
    aoi22 = ROOT / "tests" / "cases" / "gates" / "aoi22.cdl"
    pins = ["A1", "A2", "B1", "B2", "Y"]
    placements = place.place(read(aoi22, "aoi22", rules), rules, pins)
    routing = next(r for r in (try_route(p, rules) for p in placements) if r)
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


# PADS AT THE KIT'S GATE PITCH

@pytest.mark.parametrize("wide, fails", [(False, False), (True, True)])
def test_pad_with_li5_above_and_below_stands_at_the_kit_gate_pitch(rules, wide, fails):
    from epsom.geometry import pad_li1
    pitch = nm(rules["gaps"]["shared_contacted"])
    assert pitch == 420
    pads = {net: pad_li1(x, 1160, wide, True, rules) for net, x in (("A", 1000), ("B", 1000 + pitch))}
    routing = wiring(**{net: [("li1", p.left, p.bottom, p.right, p.top)] for net, p in pads.items()})
    if fails:
        with pytest.raises(route.RouteError, match=r"li\.3"):
            route.measure(routing, rules)
    else:
        route.measure(routing, rules)
