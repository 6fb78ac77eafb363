import copy
import json
from types import SimpleNamespace

import pytest

from conftest import CVSL, CVSL_GENERATOR, CVSL_NETLIST
from epsom import place, route, synth
from epsom.rules import Rules


def with_router(rules, **values):
    table = copy.deepcopy(rules.table)
    table["router"].update(values)
    return Rules(rules.path, table)


@pytest.fixture
def spacious(cvsl_placements, rules):
    """The best CVSL placement with one more site, so that it has room to move."""
    return synth.widened(cvsl_placements[0], 1, rules)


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
            return SimpleNamespace(name="routed")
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


@pytest.mark.parametrize("first, second, order", [(5, 3, [2, 1]), (3, 5, [1, 2]),
                                                  (None, 3, [2, 1]), (3, None, [1, 2])])
def test_widened_placements_follow_the_least_sharing_first(cvsl_placements, rules, first,
                                                           second, order):
    found = [p for p in cvsl_placements if p.sites == cvsl_placements[0].sites][:2]
    assert len(found) == 2
    failures = {number: route.Unroutable("shared", shared, [0], (False, "on li1"))
                for number, shared in ((1, first), (2, second)) if shared is not None}
    made = list(synth.attempts(found, rules, failures))
    assert [number for number, _, _ in made] == [1, 2] + order
    assert [p.sites for _, p, _ in made[2:]] == [found[0].sites + 1] * 2


def test_placements_of_one_site_more_come_before_the_widened_ones(cvsl_placements, rules):
    narrowest = [p for p in cvsl_placements if p.sites == cvsl_placements[0].sites][:2]
    found = narrowest + [synth.widened(narrowest[0], 1, rules),
                         synth.widened(narrowest[0], 2, rules)]
    made = list(synth.attempts(found, rules, {}))
    assert [number for number, _, _ in made] == [1, 2, 3, 1, 2, 4]
    assert [p.sites - found[0].sites for _, p, _ in made] == [0, 0, 1, 1, 1, 2]


@pytest.mark.parametrize("first, second, kept", [(5, 3, 2), (3, 5, 1)])
def test_only_the_closest_placements_are_widened_and_repaired(cvsl_placements, rules, first,
                                                                second, kept):
    found = [p for p in cvsl_placements if p.sites == cvsl_placements[0].sites][:2]
    failures = {1: route.Unroutable("shared", first, [0], (False, "on li1")),
                2: route.Unroutable("shared", second, [0], (False, "on li1"))}
    made = list(synth.attempts(found, with_router(rules, widened_repairs=1), failures))
    assert [number for number, _, _ in made] == [1, 2, kept]
    assert made[-1][2] is failures[kept]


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


# COUNT OF ROUTING RUNS

def test_runs_refuse_one_past_the_count(rules):
    runs = route.Runs(with_router(rules, routing_runs=2))
    runs.spend()
    runs.spend()
    with pytest.raises(route.RunLimit, match="count of 2 routing runs"):
        runs.spend()


def test_cell_that_reaches_the_count_is_a_miss_that_names_it(monkeypatch, tmp_path, rules):
    def never(placement, rules, runs=None, grids=route.GRIDS):
        for _ in grids:
            runs.spend()
        raise route.Unroutable("5 routing resources still shared", 5, [0], grids[-1])

    monkeypatch.setattr(synth.route, "route", never)
    with pytest.raises(synth.SynthesisError, match="reached the count of 4 routing runs"):
        synth.synthesise(CVSL_NETLIST, CVSL, tmp_path, CVSL_GENERATOR,
                         with_router(rules, routing_runs=4))
    assert [path.name for path in tmp_path.iterdir()] == [f"{CVSL}.json"]
    report = json.loads((tmp_path / f"{CVSL}.json").read_text())
    assert not report["routed"] and "count of 4 routing runs" in report["error"]
    assert report["closest"]["shared"] == 5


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
