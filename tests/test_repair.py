import itertools
import json
from types import SimpleNamespace

import pytest

from conftest import CASES, CVSL, CVSL_GENERATOR, CVSL_NETLIST, with_router
from epsom import place, route, synth


@pytest.fixture
def spacious(cvsl_placements, rules):
    """The best CVSL placement with one more site, so that it has room to move."""
    return place.widened(cvsl_placements[0], 1, rules)


# SPARE ROOM

def test_room_moves_every_column_from_the_cut(spacious, rules):
    room = place.spare_room(spacious)
    assert room > 0
    for index in range(len(spacious.columns) + 1):
        moved = place.with_room(spacious, index, room, rules)
        assert moved.width == spacious.width
        assert place.spare_room(moved) == 0 or index == len(spacious.columns)
        for number, (before, after) in enumerate(zip(spacious.columns, moved.columns)):
            assert after.x - before.x == (room if number >= index else 0)


def test_room_at_the_first_column_moves_every_region(spacious, rules):
    room = place.spare_room(spacious)
    moved = place.with_room(spacious, 0, room, rules)
    for before, after in zip(spacious.regions, moved.regions):
        assert (after.left - before.left, after.right - before.right) == (room, room)


def test_room_lengthens_the_region_across_the_cut(spacious, rules):
    """The first cut between columns that a contacted region crosses."""
    room = place.spare_room(spacious)
    columns = spacious.columns
    cuts = [(index, (columns[index - 1].x + columns[index].x) // 2)
            for index in range(1, len(columns))]
    index, cut = next((index, cut) for index, cut in cuts
                      if any(r.contacted and r.left < cut < r.right for r in spacious.regions))
    moved = place.with_room(spacious, index, room, rules)
    lengthened = 0
    for before, after in zip(spacious.regions, moved.regions):
        if before.left < cut < before.right:
            lengthened += 1
            assert (after.left, after.right) == (before.left, before.right + room)
            assert after.left < after.contact_x < after.right if after.contacted else True
        else:
            assert after.right - after.left == before.right - before.left
    assert lengthened >= 1


def test_each_column_in_turn_is_one_layout(spacious, rules):
    layouts = list(place.room_layouts(spacious, rules))
    assert [index for index, _ in layouts] == list(range(len(spacious.columns) + 1))
    assert layouts[-1][1] is spacious


@pytest.mark.parametrize("index, extra", [(-1, 0), (99, 0), (0, 5)])
def test_room_outside_the_placement_is_an_error(spacious, rules, index, extra):
    with pytest.raises(place.PlaceError):
        place.with_room(spacious, index, place.spare_room(spacious) + extra, rules)


# SHARING COLUMN

def test_sharing_column_takes_the_larger_cluster_in_both_orders(spacious):
    xs = [column.x for column in spacious.columns]
    many = [xs[1] - 10, xs[1] - 20, xs[1] + 5]
    few = [xs[-1] + 10, xs[-1] + 20]
    assert synth.sharing_column(spacious, many + few) == (1, True)
    assert synth.sharing_column(spacious, few + many) == (1, True)
    few = [xs[-1] + 10, xs[-1] + 20, xs[-1] + 30, xs[-1] + 40]
    assert synth.sharing_column(spacious, many + few) == (len(xs) - 1, False)


def test_sharing_column_without_places_is_an_error(spacious):
    with pytest.raises(synth.SynthesisError, match="no place of sharing"):
        synth.sharing_column(spacious, [])


# REPAIR

def cured_by_room(placement, column, rules):
    """A router that routes only a placement whose gap before the given column is at
    least an li1 width wider than in the one given, and otherwise reports sharing
    just left of that column."""
    gap = placement.columns[column].x - placement.columns[column - 1].x
    growth = rules.rule_nm("li.1")

    def fake(placement, rules, runs=None, grids=route.GRIDS):
        columns = placement.columns
        if columns[column].x - columns[column - 1].x >= gap + growth:
            return SimpleNamespace(name="routed", iterations=1)
        raise route.Unroutable("3 routing resources still shared", 3,
                               [columns[column].x - 5] * 3, (False, "on li1"))

    return fake


def test_sharing_cured_by_the_spare_room_routes_after_the_repair(spacious, rules, monkeypatch):
    monkeypatch.setattr(synth.route, "route", cured_by_room(spacious, 2, rules))
    with pytest.raises(route.Unroutable) as failure:
        synth.route.route(spacious, rules)
    placement, routing, steps, _ = synth.repair(spacious, failure.value, rules, route.Runs(rules))
    assert routing is not None and routing.name == "routed"
    assert [step["result"] for step in steps] == ["routed"]
    assert steps[0]["column"] == 3 and steps[0]["side"] == "left"
    assert place.spare_room(placement) == 0


def test_no_routing_run_on_room_after_the_last_column(spacious, rules, monkeypatch):
    """Sharing right of the last column: the room goes before it, and room after it
    would leave the layout as it failed, so it is not routed."""
    routed = []

    def never(placement, rules, runs=None, grids=route.GRIDS):
        routed.append(placement)
        runs.spend()
        raise route.Unroutable("3 routing resources still shared", 3, [0], grids[0])

    monkeypatch.setattr(synth.route, "route", never)
    last = spacious.columns[-1].x
    failure = route.Unroutable("3 routing resources still shared", 3, [last + 20] * 3,
                               (False, "on li1"))
    runs = route.Runs(rules)
    placement, routing, steps, _ = synth.repair(spacious, failure, rules, runs)
    assert routing is None and placement is spacious
    assert [step["side"] for step in steps] == ["left"]
    assert runs.used == len(routed) == 1
    assert routed[0].columns[-1].x == last + place.spare_room(spacious)


@pytest.mark.parametrize("short, repaired", [(5, False), (0, True)])
def test_repair_needs_spare_room_of_the_li1_pitch(spacious, rules, monkeypatch, short, repaired):
    pitch = rules.rule_nm("li.1") + rules.rule_nm("li.3")
    left = place.with_room(spacious, 0, place.spare_room(spacious) - pitch + short, rules)
    assert place.spare_room(left) == pitch - short
    monkeypatch.setattr(synth.route, "route", cured_by_room(left, 2, rules))
    failure = route.Unroutable("3 routing resources still shared", 3,
                               [left.columns[2].x - 10], (False, "on li1"))
    _, _, steps, _ = synth.repair(left, failure, rules, route.Runs(rules))
    assert ("column" in steps[0]) is repaired
    assert steps[0]["result"].startswith("no repair") is not repaired


# WIDENING BY WIDTH

def failed(shared, layout=None):
    return layout, route.Unroutable("shared", shared, [0], (False, "on li1"))


def first(made, count):
    return [(number, sites) for number, sites, _ in itertools.islice(made, count)]


@pytest.mark.parametrize("shares, order", [((5, 3), [2, 1]), ((3, 5), [1, 2])])
def test_spread_placements_follow_the_least_sharing_first(cvsl_placements, shares, order):
    found = [p for p in cvsl_placements if p.sites == cvsl_placements[0].sites][:2]
    assert len(found) == 2
    least = found[0].sites
    failures = {number: failed(shared) for number, shared in zip((1, 2), shares)}
    made = first(synth.attempts(found, failures), 6)
    assert made == [(1, least), (2, least)] + [(number, least + 1) for number in order] + \
        [(number, least + 2) for number in order]


def test_placement_without_sharing_is_not_spread(cvsl_placements):
    found = [p for p in cvsl_placements if p.sites == cvsl_placements[0].sites][:2]
    least = found[0].sites
    made = first(synth.attempts(found, {2: failed(None), 1: failed(4)}), 4)
    assert made == [(1, least), (2, least), (1, least + 1), (1, least + 2)]


def test_narrower_placement_spread_comes_before_a_wider_one(cvsl_placements, rules):
    narrowest = [p for p in cvsl_placements if p.sites == cvsl_placements[0].sites][:2]
    found = narrowest + [place.widened(narrowest[0], 1, rules),
                         place.widened(narrowest[0], 2, rules)]
    least = found[0].sites
    failures = {1: failed(7), 2: failed(4), 3: failed(2)}
    made = first(synth.attempts(found, failures), 10)
    assert made == [(1, least), (2, least),
                    (3, least + 1), (2, least + 1), (1, least + 1),
                    (4, least + 2), (3, least + 2), (2, least + 2), (1, least + 2),
                    (3, least + 3)]


def test_widening_ends_past_the_widest_placement_when_nothing_is_left_to_spread(
        cvsl_placements):
    least = cvsl_placements[0].sites
    made = first(synth.attempts(cvsl_placements, {}), 100)
    assert made == [(number, p.sites) for number, p in enumerate(cvsl_placements, 1)]
    assert made[-1][1] > least


def routes_only(found, chosen, sites, tried):
    """A router that routes only placement chosen laid out at sites, and leaves
    sharing at the first column of every other layout."""

    def fake(layout, rules, runs=None, grids=route.GRIDS):
        runs.spend()
        number = next(n for n, p in enumerate(found, 1) if p.strips == layout.strips)
        tried.append((number, layout.sites))
        if (number, layout.sites) == (chosen, sites):
            return route.Routing({}, 1, 0, 0, {})
        raise route.Unroutable("2 routing resources still shared", 2 + number,
                               [layout.columns[0].x], grids[0])

    return fake


@pytest.mark.parametrize("chosen", [1, 2])
def test_layout_that_routes_is_kept_whichever_comes_first(monkeypatch, tmp_path,
                                                          cvsl_placements, chosen):
    least = cvsl_placements[0].sites
    narrowest = [n for n, p in enumerate(cvsl_placements, 1) if p.sites == least]
    assert len(narrowest) >= 2
    tried = []
    monkeypatch.setattr(synth.route, "route",
                        routes_only(cvsl_placements, chosen, least + 1, tried))
    monkeypatch.setattr(synth.draw, "draw", lambda *arguments: None)
    monkeypatch.setattr(synth.place, "spare_room", lambda placement: 0)
    report, _ = synth.synthesise(CVSL_NETLIST, CVSL, tmp_path, CVSL_GENERATOR)
    assert report["width_sites"] == least + 1
    assert report["search"]["chosen_placement"] == chosen
    assert tried[-1] == (chosen, least + 1)
    assert [w["sites"] for w in report["widenings"]] == [least + 1]
    assert report["widenings"][0]["cause"].startswith(f"no layout of {least} sites routed")


# LAYOUTS AT A WIDTH

@pytest.mark.parametrize("more", [0, 1, 3])
def test_layouts_at_a_width_fill_it_and_number_one_more_than_the_columns(
        cvsl_placements, rules, more):
    placement = cvsl_placements[0]
    sites = placement.sites + more
    layouts = list(place.layouts_at(placement, sites, rules))
    assert [index for index, _ in layouts] == list(range(len(placement.columns) + 1))
    for index, layout in layouts:
        assert layout.sites == sites and layout.width == placement.width + more * 460
        assert layout.used_width <= layout.width
        assert index == len(placement.columns) or place.spare_room(layout) == 0
        gaps = [b.x - a.x for a, b in zip(layout.columns, layout.columns[1:])]
        before = [b.x - a.x for a, b in zip(placement.columns, placement.columns[1:])]
        assert all(after >= was for after, was in zip(gaps, before))


def test_sites_added_are_spread_evenly_over_every_gap(cvsl_placements, rules):
    placement = cvsl_placements[0]
    last = len(placement.columns)
    layout = place.spread_at(placement, placement.sites + 2, last, rules)
    growth = {(b.x - a.x) - (d.x - c.x) for a, b, c, d in
              zip(layout.columns, layout.columns[1:], placement.columns, placement.columns[1:])}
    assert len(growth) == 1 and growth.pop() >= 920 // (last - 1) - rules.grid_nm


def test_layouts_at_a_width_only_lengthen_separations(pair_placement, rules):
    placement = pair_placement
    assert placement.separations and len(placement.columns) >= 2
    for sites in (placement.sites, placement.sites + 1, placement.sites + 3):
        for _, layout in place.layouts_at(placement, sites, rules):
            for (_, _, was, least), (_, _, found, _) in zip(placement.separations,
                                                             layout.separations):
                assert found >= was >= least


@pytest.mark.parametrize("sites, index", [(-1, 0), (0, -1), (0, 99)])
def test_layout_narrower_than_its_placement_or_off_its_columns_is_an_error(
        cvsl_placements, rules, sites, index):
    placement = cvsl_placements[0]
    with pytest.raises(place.PlaceError):
        place.spread_at(placement, placement.sites + sites, index, rules)


def test_no_spare_room_goes_on_to_the_next_placement_of_the_same_width(
        monkeypatch, tmp_path, cvsl_placements, synthesised, rules):
    least = cvsl_placements[0].sites
    narrowest = [p for p in cvsl_placements if p.sites == least]
    tried = []

    def fails_until_widened(placement, rules, runs=None, grids=route.GRIDS):
        tried.append(placement)
        if placement.sites == least:
            raise route.Unroutable("2 routing resources still shared", 2,
                                   [placement.columns[0].x], (False, "on li1"))
        return synthesised.routing

    monkeypatch.setattr(synth.route, "route", fails_until_widened)
    monkeypatch.setattr(synth.draw, "draw", lambda *arguments: None)
    room = place.spare_room
    monkeypatch.setattr(synth.place, "spare_room",
                        lambda placement: 0 if placement.sites == least else room(placement))
    report, _ = synth.synthesise(CVSL_NETLIST, CVSL, tmp_path, CVSL_GENERATOR)
    assert [p.sites for p in tried] == [least] * len(narrowest) + [least + 1]
    assert report["width_sites"] == least + 1
    refused = [r for r in report["repairs"] if r["sites"] == least]
    assert len(refused) == len(narrowest)
    assert all(r["result"].startswith("no repair: the spare room is under") for r in refused)


# COUNT OF ITERATIONS

def test_runs_refuse_one_past_the_count(rules):
    runs = route.Runs(with_router(rules, cell_iterations=2))
    runs.spend()
    runs.spend()
    with pytest.raises(route.RunLimit, match="count of 2 PathFinder iterations"):
        runs.spend()


def test_cell_that_reaches_the_count_is_a_miss_that_names_it(monkeypatch, tmp_path, rules):
    def never(placement, rules, runs=None, grids=route.GRIDS):
        for _ in grids:
            runs.spend()
        raise route.Unroutable("5 routing resources still shared", 5, [0], grids[-1])

    monkeypatch.setattr(synth.route, "route", never)
    with pytest.raises(synth.SynthesisError, match="reached the count of 4 PathFinder"):
        synth.synthesise(CVSL_NETLIST, CVSL, tmp_path, CVSL_GENERATOR,
                         with_router(rules, cell_iterations=4))
    assert [path.name for path in tmp_path.iterdir()] == [f"{CVSL}.json"]
    report = json.loads((tmp_path / f"{CVSL}.json").read_text())
    assert not report["routed"] and "count of 4 PathFinder iterations" in report["error"]
    assert report["closest"]["shared"] == 5 and report["search"]["iterations"] == 4


@pytest.fixture(scope="module")
def aoi21_used(tmp_path_factory, rules):
    report, _ = synth.synthesise(CASES / "aoi21.cdl", "aoi21", tmp_path_factory.mktemp("aoi21"),
                                 rules=rules)
    return report["search"]["iterations"]


def test_cell_just_under_its_count_routes(tmp_path, rules, aoi21_used):
    report, _ = synth.synthesise(CASES / "aoi21.cdl", "aoi21", tmp_path,
                                 rules=with_router(rules, cell_iterations=aoi21_used))
    assert report["routed"] and report["search"]["iterations"] == aoi21_used


def test_cell_one_past_its_count_is_a_miss(tmp_path, rules, aoi21_used):
    with pytest.raises(synth.SynthesisError,
                       match=f"reached the count of {aoi21_used - 1} PathFinder iterations"):
        synth.synthesise(CASES / "aoi21.cdl", "aoi21", tmp_path,
                         rules=with_router(rules, cell_iterations=aoi21_used - 1))
    assert not json.loads((tmp_path / "aoi21.json").read_text())["routed"]


# OWN-NET DEFECTS

def test_a_net_pays_for_its_own_defects_while_it_negotiates():
    """Two equal ways from a to b; the first is the net's own defect and costs it."""
    names = ["a", "first", "second", "b"]
    resources = {name: route.Resource(name, [], 1.0) for name in names}
    for middle in ("first", "second"):
        resources["a"].neighbours.append(middle)
        resources[middle].neighbours.append("b")
    grid = SimpleNamespace(resources=resources, usable=lambda name, net: True)
    history = {name: 0.0 for name in names}
    found = {}
    for defects in ((), ("first",), ("second",)):
        _, path = route._search(grid, "A", {"a"}, {"b": 0}, {}, history, 1.0, set(defects))
        found[defects] = path
    assert "second" in found[("first",)] and "first" not in found[("first",)]
    assert "first" in found[("second",)] and "second" not in found[("second",)]


# A CLOCKED INVERTER

# Its 3-site placement splits the clocked column. The router takes CLK on the kept row
# and CLK_N on the staggered level above it, so the cell routes at its compaction.
CLOCKED_INVERTER = """.SUBCKT clocked A CLK CLK_N Y VGND VNB VPB VPWR
MP0 p A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP1 Y CLK_N p VPB pfet_01v8_hvt w=0.42 l=0.15
MN1 Y CLK n VNB nfet_01v8 w=0.42 l=0.15
MN0 n A VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS clocked
"""


@pytest.fixture(scope="module")
def clocked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clocked")
    netlist = folder / "clocked.cdl"
    netlist.write_text(CLOCKED_INVERTER)
    (folder / "clocked.toml").write_text('cell = "clocked"\npins = ["A", "CLK", "CLK_N", "Y"]\n')
    report, _ = synth.synthesise(netlist, "clocked", folder / "out")
    return report


def test_split_column_contacted_one_above_the_other_routes(clocked):
    assert clocked["placement"]["split_columns"]
    for column in clocked["placement"]["split_columns"]:
        heights = {}
        for contact in clocked["poly_contacts"]:
            if abs(contact["x_um"] - column["x_um"]) < 0.1:
                heights[contact["net"]] = contact["y_um"]
        assert heights[column["lower"]] < heights[column["upper"]]


def test_clocked_inverter_routes_at_its_compaction_without_a_repair(clocked):
    assert clocked["width_sites"] == clocked["compacted_sites"] == 3
    assert clocked["repairs"] == [] and clocked["widenings"] == []
    heights = {c["net"]: c["y_um"] for c in clocked["poly_contacts"] if c["x_um"] == 0.89}
    assert heights == {"CLK": 1.16, "CLK_N": 1.7}
