import copy
import itertools

import pytest

from epsom import access, graph, route
from epsom.geometry import Box, Spacing
from epsom.rules import nm


def met1_row(rules, j):
    t = rules["tracks"]
    return nm(t["met1_y_offset"]) + j * nm(t["met1_y_pitch"])


def access_points(grid):
    return [grid.resources[name] for name in grid.resources if name[0] == "access"]


# LANDINGS

def test_landing_is_an_mcon_under_met1_wide_in_x(rules):
    mcon, met1 = access.landing(1000, 1190, rules)
    half = rules.rule_nm("ct.1") // 2
    assert (mcon.left, mcon.bottom, mcon.right, mcon.top) == (915, 1105, 1085, 1275)
    assert met1.left == 1000 - half - rules.rule_nm("met1.5")
    assert met1.top == 1190 + half + rules.rule_nm("met1.4")


@pytest.mark.parametrize("low, high, values", [
    (450, 1200, [510, 850, 1190]), (510, 510, [510]), (511, 849, []), (0, 170, [170])])
def test_grid_values_are_the_rows_between_two_heights(low, high, values):
    assert access.grid_values(low, high, 170, 340) == values


@pytest.mark.parametrize("gap, conflict", [(-5, True), (0, False)])
@pytest.mark.parametrize("order", ["landing first", "wire first"])
def test_landing_within_met1_2_of_another_wire_conflicts_in_both_orders(rules, gap, conflict,
                                                                         order):
    _, landing = access.landing(1000, 1190, rules)
    left = landing.right + rules.rule_nm("met1.2") + gap
    wire = Box("met1", left, 1120, left + 500, 1260)
    pair = (landing, wire) if order == "landing first" else (wire, landing)
    assert Spacing(rules).conflict(*pair) is conflict


# ACCESS POINTS OF THE GRID

def test_every_pin_has_access_points_on_met1_rows(routed_grid, cvsl_pins, rules):
    rows = set(route.met1_rows(rules))
    for pin in cvsl_pins:
        names = routed_grid.access[pin]
        assert names
        assert {name[3] for name in names} <= rows


def test_landings_keep_met1_2_from_the_rails_and_half_from_the_sides(routed_grid, rules):
    space = rules.rule_nm("met1.2")
    width = routed_grid.placement.width
    rails = [b for net in ("VGND", "VPWR") for b in routed_grid.fixed[net] if b.layer == "met1"]
    for resource in access_points(routed_grid):
        _, met1 = resource.shapes
        assert met1.left >= space // 2 and met1.right <= width - space // 2
        assert all(met1.distance(rail) >= space for rail in rails)


def test_landing_conflicts_with_the_other_nets_met1_near_it(routed_grid):
    usage_found = False
    for resource in access_points(routed_grid):
        near = [name for name in resource.conflicts if name[0] in ("met1", "met1h", "met1v", "via")]
        for name in near:
            assert resource.name in routed_grid.resources[name].conflicts
            pin = resource.name[1]
            other = "nokit"
            assert route._others(routed_grid, resource.name, pin, {name: {other}}) == 1
            assert route._others(routed_grid, name, other, {resource.name: {pin}}) == 1
            usage_found = True
    assert usage_found


def test_points_on_an_li1_track_cost_less_than_half_tracks_and_centres(cvsl_placements, rules):
    compared = 0
    for placement in cvsl_placements:
        grid = route.Grid(placement, rules, met1=False)
        costs = {}
        for resource in access_points(grid):
            costs.setdefault(grid.points[resource.name].kind, set()).add(resource.cost)
        order = [kind for kind in ("track row", "half-track row", "centre row") if kind in costs]
        for cheaper, dearer in zip(order, order[1:]):
            assert max(costs[cheaper]) < min(costs[dearer])
            compared += 1
    assert compared


@pytest.mark.parametrize("side", ["left", "right"])
def test_a_pin_asked_on_one_side_costs_more_away_from_it(routed, rules, side):
    placement, _, _ = routed
    grid = route.Grid(placement, rules, met1=False)
    pin = max(grid.access, key=lambda p: len({name[2] for name in grid.access[p]}))
    asked = copy.deepcopy(placement)
    asked.sides = {pin: side}
    grid = route.Grid(asked, rules, met1=False)
    points = [(name[2], grid.resources[name].cost) for name in grid.access[pin]
              if grid.points[name].kind == "centre row"]
    assert len({x for x, _ in points}) > 1
    for (x1, cost1), (x2, cost2) in itertools.combinations(points, 2):
        if x1 != x2:
            nearer = x1 < x2 if side == "left" else x1 > x2
            assert (cost1 < cost2) is nearer


def test_pin_without_an_access_point_is_a_routing_error_naming_it(routed, rules, monkeypatch):
    placement, _, _ = routed
    monkeypatch.setattr(graph, "met1_rows", lambda table: [])
    with pytest.raises(route.Unroutable, match="pin [A-Z_]+ has no access point"):
        route.Grid(placement, rules, met1=False)


def test_pin_with_nothing_in_the_cell_is_a_routing_error_naming_it(routed, rules):
    placement, _, _ = routed
    asked = copy.deepcopy(placement)
    asked.pins = placement.pins | {"nokit"}
    with pytest.raises(route.Unroutable, match="pin nokit has no contact or gate"):
        route.Grid(asked, rules, met1=False)
